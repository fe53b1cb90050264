# ostmix: build the generated files, run the unit tests and the sign-off
PYTHON ?= python3
PYTHON_EXE ?= python3
CELLS := $(filter-out circuits/ostmix.sp,$(wildcard circuits/*.sp))

.PHONY: help tables probes layout layout-png model build unit signoff check datasheet conversion lo-swing lo-ac leakage-64 leakage-nominal netcap stress-lo lo-range settle-16ns crossings rtot rc-check band-check clean

help:
	@echo "make build             remake and compare the fT tables and stress probes, draw the core, compile the model"
	@echo "make model             compile the Verilog-A model with OpenVAF"
	@echo "make unit              unit tests of the measurement code"
	@echo "make signoff           signoff run on both configurations"
	@echo "make check             build, unit and signoff: what CI runs"
	@echo "make conversion        the conversion bench at typical"
	@echo "make lo-swing          quad drive, gain and headroom at LO -3, 0, +3 and +5 dBm"
	@echo "make lo-ac             LO-path loop impedance, supply impedance and load band at three corners"
	@echo "make rtot              emitter resistance of one IF side, on the schematic"
	@echo "make rc-check          conversion with the core extracted with wire resistance, against capacitance only"
	@echo "make band-check        model beside the extracted transistors at 57 to 64 GHz RF, into doc/band_check.csv"
	@echo "make crossings         the shortest benches at the crossings, as a table"
	@echo "make leakage-64        the leakage bench over 64 mismatch samples (PLO_DBM=3 for LO +3 dBm)"
	@echo "make leakage-nominal   2fLO output of the extracted core with no mismatch"
	@echo "make netcap            capacitance of the matched nets of the extracted core"
	@echo "make stress-lo         stress at LO +3 and +5 dBm, 3.6 V, three corners"
	@echo "make lo-range          gain, compression, stress and 2fLO at LO -3, 0 and +3 dBm, three corners, into doc/lo_range.csv"
	@echo "make settle-16ns       one 16 ns conversion run for the bias drift"
	@echo "make layout-png        remake the layout picture in doc/"
	@echo "make datasheet         model sweeps, plots and results table of the last signoff run, into doc/"
	@echo "make clean             remove build/"

# generated files, remade from source and compared with the committed copies
tables:
	$(PYTHON) -m ostmix.ft_table --out build/tables
	diff -r -x '.*' tables build/tables

probes:
	mkdir -p build
	$(PYTHON) -m ostmix.stress probes circuits/ostmix.sp $(CELLS) > build/stress_probes.inc
	diff benches/stress_probes.inc build/stress_probes.inc

# the drawn core, from the kit's PCells (needs the klayout module)
layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/ostmix_core.py build/gds/ostmix_core.gds

# the committed picture of the drawn core
layout-png: layout
	$(PYTHON_EXE) layout/render.py build/gds/ostmix_core.gds doc/ostmix_core_layout.png

# the Verilog-A model, compiled for ngspice
model:
	mkdir -p build/model
	openvaf model/ostmix.va -o build/model/ostmix.osdi

build: tables probes layout model

unit:
	$(PYTHON) -m pytest -q tests

# both configurations at once, since the whole mixer's run ends on a few long P1dB runs;
# the core's report is printed after the mixer's, and either failing fails the target
signoff: layout model
	mkdir -p build
	signoff run signoff/ostmix_core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	status=0; \
	signoff run signoff/ostmix.toml || status=1; \
	wait $$core || status=1; \
	cat build/signoff_core.log; \
	exit $$status

# the test command of the README
check: build unit signoff

# The datasheet's generated parts, from the last signoff run of both configurations: the model
# sweeps at each corner from that run's fitted parameters, then the plots and the results table.
# The LO plot also carries the transistor points of the committed doc/lo_range.csv (make lo-range).
DATASHEET_CORNERS := tt slow_cold fast_hot
DATASHEET_VALUES := build/signoff/ostmix/spec/values.csv build/signoff/ostmix_core/spec/values.csv
DATASHEET_PARAMS := $(foreach corner,$(DATASHEET_CORNERS),build/signoff/ostmix/spec/model/$(corner)/model_params.json)
datasheet: model
	@for file in $(DATASHEET_VALUES) $(DATASHEET_PARAMS); do \
	  test -f $$file || { echo "datasheet: $$file is missing, run make signoff first" >&2; exit 1; }; \
	done
	@test -f doc/lo_range.csv || { echo "datasheet: doc/lo_range.csv is missing, run make lo-range first" >&2; exit 1; }
	for corner in $(DATASHEET_CORNERS); do \
	  $(PYTHON) -m ostmix.model_sim sweeps --params build/signoff/ostmix/spec/model/$$corner/model_params.json \
	    --osdi build/model/ostmix.osdi --out build/datasheet/$$corner || exit 1; \
	done
	commit=$$(git describe --always --dirty --abbrev=7) && \
	written=$$(date -u -r build/signoff/ostmix/spec/values.csv +%Y-%m-%d) && \
	written_core=$$(date -u -r build/signoff/ostmix_core/spec/values.csv +%Y-%m-%d) && \
	run="commit $$commit, values written $$written (ostmix) and $$written_core (ostmix_core)" && \
	$(PYTHON) -m ostmix.datasheet plots build/datasheet --run "$$run" --out doc --lo-points doc/lo_range.csv --band-check doc/band_check.csv && \
	$(PYTHON) -m ostmix.datasheet table signoff/ostmix.toml signoff/ostmix_core.toml --run "$$run" \
	  --out doc/datasheet_table.rst

# the main job: the conversion bench at typical
conversion: layout
	signoff sim signoff/ostmix.toml conversion --corner tt

# quad drive, gain and headroom from LO -3 to +5 dBm at tt and slow_cold (design review DR3, DR28)
lo-swing: layout
	signoff sim signoff/ostmix.toml conversion --corner tt,slow_cold --at plo_dbm=-3,0,3,5 -j 4 --out build/signoff/lo-swing

# LO-path loop impedance and supply impedance at the three corners (design review DR17, DR20)
lo-ac: layout
	signoff sim signoff/ostmix.toml lo_ac --corner tt,slow_cold,fast_hot -j 3

# a longer mismatch run of the leakage bench, outside CI (design review DR1, DR23, DR29),
# at LO 0 dBm unless PLO_DBM is given (make leakage-64 PLO_DBM=3)
PLO_DBM ?= 0
leakage-64: layout
	signoff sim signoff/ostmix.toml leakage --corner tt --samples 64 --at plo_dbm=$(PLO_DBM) \
	  --out build/signoff/leakage-64-lo$(PLO_DBM)

# 2fLO output of the extracted core with no mismatch, the layout's own imbalance
leakage-nominal: layout
	signoff sim signoff/ostmix.toml leakage --corner tt --samples 0 --out build/signoff/leakage-nominal

# capacitance of each matched pair of inner nets in the extracted core, and the I-quad diagonals
NETCAP_PAIRS := out_p/out_n,m_p/m_n,c_p/c_n,e_p/e_n,d_p/d_n,ilo_p/ilo_n,qlo_p/qlo_n,ifb_p/ifb_n
NETCAP_DIAGONALS := ilo_p:m_p/ilo_n:m_p,ilo_n:m_n/ilo_p:m_n,out_p:ilo_p/out_n:ilo_n,out_p:ilo_n/out_n:ilo_p
netcap: layout
	signoff extract signoff/ostmix_core.toml ostmix_core
	$(PYTHON) -m ostmix.netcap build/extracted/ostmix_core.spice --pairs $(NETCAP_PAIRS) --diagonals $(NETCAP_DIAGONALS)

# stress of every npn at LO +3 and +5 dBm and 3.6 V at the three corners, outside CI (design review DR15, DR26, DR28)
stress-lo: layout
	signoff sim signoff/ostmix.toml stress --corner tt,slow_cold,fast_hot --at vdd=3.6 --at plo_dbm=3,5 -j 4 --out build/signoff/stress-lo

# conversion, compression, stress at 3.6 V and 2fLO with no mismatch at LO -3, 0 and +3 dBm at the
# three corners, outside CI (design review DR26, DR28, DR29), written to doc/lo_range.csv for the
# datasheet's LO plot; a failed run, a missing figure or a missed limit fails the target once the
# table is printed, and the CSV is written unless a figure is missing
LO_RANGE_CORNERS := tt,slow_cold,fast_hot
LO_RANGE_LEVELS := -3,0,3
LO_RANGE_COLUMNS := conversion.gain_db:conversion_gain,compression.gain_delta_db:compression,stress.vce_peak_v@vdd=3.6:vce_peak,leakage.p2lo_dbm:lo_leakage,conversion.swing_i_mv,conversion.swing_q_mv,conversion.vcb_min_q_v
lo-range: layout
	mkdir -p build
	commit=$$(git describe --always --dirty --abbrev=7); \
	status=0; \
	signoff sim benches/design.toml conversion compression leakage --corner $(LO_RANGE_CORNERS) --samples 0 \
	  --at plo_dbm=$(LO_RANGE_LEVELS) -j 3 --out build/signoff/lo-range > build/lo_range.log \
	  || { status=1; echo "lo-range: signoff sim failed, see build/lo_range.log" >&2; }; \
	signoff sim signoff/ostmix.toml stress --corner $(LO_RANGE_CORNERS) --at vdd=3.6 --at plo_dbm=$(LO_RANGE_LEVELS) \
	  -j 3 --out build/signoff/lo-range.stress > build/lo_range_stress.log \
	  || { status=1; echo "lo-range: signoff sim failed, see build/lo_range_stress.log" >&2; }; \
	$(PYTHON) -m ostmix.lo_range build/lo_range.log build/lo_range_stress.log --columns $(LO_RANGE_COLUMNS) \
	  --limits signoff/ostmix.limits.toml --corners $(LO_RANGE_CORNERS) --at plo_dbm=$(LO_RANGE_LEVELS) \
	  --csv doc/lo_range.csv --generated "make lo-range at commit $$commit, whole mixer with the core extracted" \
	  || status=1; \
	exit $$status

# one 16 ns conversion run at slow_cold for the bias drift of the quad bases, outside CI (design review DR16)
settle-16ns: layout
	signoff sim signoff/ostmix.toml conversion --corner slow_cold --at tstop=16e-9

# emitter resistance of one IF side at the three corners, on the schematic (design review DR2)
rtot: layout
	signoff sim benches/design.toml rtot --corner tt,slow_cold,fast_hot --schematic -j 3 --out build/signoff/rtot

# the shortest benches at the crossings of process, passives, supply and temperature;
# a missed row fails the target once the table is printed
CROSSINGS := slow_cold,fast_hot_3v0,fast_wcs_hot_3v0,slow_bcs_cold_3v6,slow_hot_3v0
CROSSING_COLUMNS := conversion.gain_db,conversion.gain_db@plo_dbm=-3,conversion.supply_mw,conversion.swing_i_mv,conversion.swing_q_mv,conversion.vce_min_q_v,conversion.vcb_min_q_v,conversion.sink_vds_min_v,stability.ring_mv,stress.vce_peak_v,stress.vce_peak_v@plo_dbm=5
crossings: layout
	mkdir -p build
	status=0; \
	signoff sim benches/design.toml conversion stability --corner $(CROSSINGS) -j 4 --out build/signoff/crossings > build/crossings.log || status=1; \
	signoff sim benches/design.toml stress --corner slow_bcs_cold_3v6 --out build/signoff/crossings.stress > build/crossings_stress.log || status=1; \
	$(PYTHON) -m ostmix.crossings build/crossings.log build/crossings_stress.log --columns $(CROSSING_COLUMNS) || status=1; \
	exit $$status

# conversion with the core extracted with its wire resistance beside the capacitance-only
# extraction of sign-off, at tt and fast_hot; a gain difference over 0.5 dB or a missing
# figure fails the target once the table is printed
RC_CORNERS := tt,fast_hot
rc-check: layout
	mkdir -p build
	status=0; \
	signoff sim benches/rc.toml conversion --corner $(RC_CORNERS) -j 2 --out build/signoff/rc-check > build/rc_check.log || status=1; \
	signoff sim signoff/ostmix.toml conversion --corner $(RC_CORNERS) -j 2 --out build/signoff/rc-check-c > build/rc_check_c.log || status=1; \
	$(PYTHON) -m ostmix.rc_check build/rc_check_c.log build/rc_check.log --corners $(RC_CORNERS) --limit 0.5 || status=1; \
	exit $$status

# The model beside the extracted transistors across the RF band at the three corners (design
# review DR25, DR33, DR41): the conversion bench at each fLO, then the model bench at both
# corners in the same run for the model's parameters. 58 and 62 GHz are points that no fit
# uses. A missing figure or a model error over 0.5 dB fails the target once the table is
# printed, and doc/band_check.csv, which the datasheet's band plot reads, is written whenever
# every figure is there. The model run's exit status is not used, because signoff judges
# model_agreement at fast_hot too, where the bench runs no transistors; ostmix.band_check
# fails instead unless the bench printed its figures at each corner.
BAND_CORNERS := tt,slow_cold,fast_hot
BAND_FLO := 28e9,28.5e9,29.5e9,30.5e9,31.5e9
band-check: layout model
	mkdir -p build
	status=0; \
	signoff sim signoff/ostmix.toml conversion --corner $(BAND_CORNERS) --at flo=$(BAND_FLO) -j 3 \
	  --out build/signoff/band-check > build/band_check.log || status=1; \
	signoff sim signoff/ostmix.toml model --corner $(BAND_CORNERS) -j 1 \
	  --out build/signoff/band-check-model > build/band_check_model.log; \
	$(PYTHON) -m ostmix.band_check build/band_check.log --model-log build/band_check_model.log \
	  --params build/signoff/band-check-model/spec/model \
	  --osdi build/model/ostmix.osdi --runs build/band_check_model_runs --corners $(BAND_CORNERS) \
	  --flo $(BAND_FLO) --limit 0.5 --csv doc/band_check.csv \
	  --commit $$(git describe --always --dirty --abbrev=7) || status=1; \
	exit $$status

clean:
	rm -rf build
