"""The model bench: block runs at one corner, the fitted model, and its figures against the transistors."""

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ostmix import model_blocks as blocks
from ostmix import model_fit as fit
from ostmix import model_sim, spectrum

OSDI = blocks.ROOT / "build" / "model" / "ostmix.osdi"
TYPICAL = "tt"
PA_OHM = 50.0
PA_FARAD = 20e-15
BLOCK_WORKERS = 4


# block records to parameters

def at_rest(folder):
    """Input networks, quad drives and load from the AC of the whole mixer at rest."""
    frequency, (lo, lo_current, drive_i, drive_q) = blocks.complex_columns(
        folder / "lo_ac.txt", "frequency",
        [("lo_re", "lo_im"), ("ilo_re", "ilo_im"), ("di_re", "di_im"), ("dq_re", "dq_im")])
    drives = fit.fit_drives(frequency, drive_i / lo, drive_q / lo)
    lo_impedance = blocks.at_frequency(frequency, lo / lo_current, blocks.F_LO)
    r_lo, c_lo = fit.shunt(blocks.F_LO, 1 / lo_impedance, "lo")

    frequency_rf, (rf,) = blocks.complex_columns(folder / "load_ac.txt", "frequency", [("rf_re", "rf_im")])
    # 0.5 A leaves out_p and enters out_n, so each side's impedance is -V(rf_p, rf_n) per ampere
    side = -rf
    tank = fit.fit_tank(frequency_rf, side, PA_OHM, PA_FARAD)

    frequency_if, (port, port_current, base) = blocks.complex_columns(
        folder / "if_ac.txt", "frequency", [("if_re", "if_im"), ("iif_re", "iif_im"), ("ifb_re", "ifb_im")])
    if_impedance = blocks.at_frequency(frequency_if, port / port_current, blocks.F_IF)
    r_if, c_if = fit.shunt(blocks.F_IF, 1 / if_impedance, "if")
    a_if = abs(blocks.at_frequency(frequency_if, base / port, blocks.F_IF))

    # The model's inputs are shunt R and C, so an inductive input keeps its conductance alone.
    for name, value in (("c_lo", c_lo), ("c_if", c_if)):
        if value < 0:
            print(f"ostmix.model_bench: {name} fitted as {value:.3g} F, inductive, so the model takes 0", file=sys.stderr)
    c_lo, c_if = max(c_lo, 0.0), max(c_if, 0.0)
    return {
        "params": {"r_lo": r_lo, "c_lo": c_lo, "r_if": r_if, "c_if": c_if, "a_if": a_if,
                   "r_o": tank["r_o"], "f_o": tank["f_o"], "q_o": tank["q_o"]},
        "sections": {name: drives[name] for name in ("a_i", "f_i", "q_i", "a_q", "f_q", "q_q")},
        "side": (frequency_rf, side),
        "fit_db": {"lo_i_fit_db": drives["i_fit_db"], "lo_q_fit_db": drives["q_fit_db"],
                   "lo_phase_fit_deg": drives["phase_fit_deg"], "load_fit_db": tank["rms_db"]},
    }


def if_pair(folder):
    """Steered transconductance at the IF and at the switching runs' IF, and the compression voltage."""
    frequency, (current, base) = blocks.complex_columns(folder / "if_ac.txt", "frequency",
                                                        [("id_re", "id_im"), ("vb_re", "vb_im")])
    gm_if = abs(blocks.at_frequency(frequency, current / base, blocks.F_IF))
    # source-referred, since the switching runs are driven from the same IF source
    steered = {f_if: abs(blocks.at_frequency(frequency, current, f_if)) for f_if in blocks.if_switching()}

    amplitudes, fundamentals = [], []
    for k in range(len(blocks.IF_LEVELS_DBM)):
        time, current_k, base_k = blocks.read_columns(folder / f"compression_{k}.txt", ["time", "id", "vb"])
        last = time >= time[-1] - 1e-9 + 1e-15
        amplitudes.append(abs(fit.tone(time[last], base_k[last], blocks.F_IF)))
        fundamentals.append(abs(fit.tone(time[last], current_k[last], blocks.F_IF)))
    compression = fit.fit_compression(amplitudes, fundamentals, gm_if)
    return {"gm_if": gm_if, "v_c": compression["v_c"], "steered": steered, "compression_fit_db": compression["rms_db"]}


def in_place(folder, flo):
    """The USB and both quad drives at fLO, as complex amplitudes over the settled record."""
    time, output, drive_i, drive_q = blocks.read_columns(folder / "in_place.txt", ["time", "vd", "di", "dq"])
    window = 20 / flo
    return {"usb": fit.settled_tone(time, output, 2.1 * flo, window),
            "drive_i": fit.settled_tone(time, drive_i, flo, window),
            "drive_q": fit.settled_tone(time, drive_q, flo, window)}


def drives(rest, records, pair):
    """The LO sections, their limiters and the quads' switching, from the mixer in place.

    The drives at rest leave out the buffers' drive limit and the quads' loading while they
    switch, so everything here comes from the drives that the quads see while converting: the
    gain ahead of each limiter and its limit from three LO levels at 29.5 GHz, the switching
    from the conversion at those levels, and the sections across the band from the drives at
    LO 0 dBm at the band edges and at 29.5 GHz (between the levels there).
    """
    params = rest["params"]
    levels = blocks.LO_LEVELS_DBM
    port = [model_sim.port_amplitude(params, blocks.F_LO, level) for level in levels]
    limiters = {name: fit.fit_limiter(port, [abs(records[blocks.F_LO, level][f"drive_{name}"]) for level in levels])
                for name in ("i", "q")}
    limit_i, limit_q = limiters["i"]["limit"], limiters["q"]["limit"]

    def ahead(record, name):
        return fit.unlimited_drive(abs(record[f"drive_{name}"]), limiters[name]["limit"])

    # every run in place, the band edges at LO 0 dBm too, so that the switching holds at the level of the band
    at_levels = [records[blocks.F_LO, level] for level in levels]
    quads = fit.fit_switching([ahead(records[key], "i") for key in blocks.IN_PLACE],
                              [ahead(records[key], "q") for key in blocks.IN_PLACE],
                              [conversion_ratio(records[key], rest, pair, key[0]) for key in blocks.IN_PLACE],
                              [angle_between(records[key]) for key in blocks.IN_PLACE], limit_i, limit_q)

    frequencies = sorted({flo for flo, _ in blocks.IN_PLACE})
    gain_i, gain_q, angles, ports = [], [], [], []
    for flo in frequencies:
        ports.append(model_sim.port_amplitude(params, flo, 0))
        if flo == blocks.F_LO:
            gain_i.append(limiters["i"]["gain"])
            gain_q.append(limiters["q"]["gain"])
            angles.append(float(np.interp(0, levels, [angle_between(record) for record in at_levels])))
        else:
            gain_i.append(ahead(records[flo, 0], "i") / ports[-1])
            gain_q.append(ahead(records[flo, 0], "q") / ports[-1])
            angles.append(angle_between(records[flo, 0]))
    sections = fit.fit_converting_drives(frequencies, gain_i, gain_q, angles, ports, limit_i, limit_q,
                                         quads["v_sw"], start=rest["sections"])
    return {"sections": {name: sections[name] for name in ("a_i", "f_i", "q_i", "a_q", "f_q", "q_q")},
            "l_i": limit_i, "l_q": limit_q, "v_sw": quads["v_sw"], "g_sw": quads["g_sw"],
            "fit_db": {"limit_i_fit_db": limiters["i"]["rms_db"], "limit_q_fit_db": limiters["q"]["rms_db"],
                       "drive_i_fit_db": sections["i_fit_db"], "drive_q_fit_db": sections["q_fit_db"],
                       "drive_phase_fit_deg": sections["phase_fit_deg"],
                       "drive_coefficient_fit_db": sections["coefficient_fit_db"],
                       "switching_fit_db": quads["rms_db"]}}


def angle_between(record):
    return float(abs(np.angle(record["drive_i"] / record["drive_q"], deg=True)))


def conversion_ratio(record, rest, pair, flo):
    """Steered IF current to the USB current at the collectors, of one run in place."""
    usb = 2.1 * flo
    side = fit.tank_impedance(usb, rest["params"]["r_o"], rest["params"]["f_o"], rest["params"]["q_o"],
                              PA_OHM, PA_FARAD)
    current = abs(record["usb"]) / abs(side)
    # the USB carries half of the switching function's 2fLO term times the steered current
    return 2 * current / (pair["steered"][flo / 10] * blocks.source_amplitude(-30))


def band_edge_error_db(params, records, rest, pair):
    """The model's conversion against the transistors' at each band edge, the larger error in dB."""
    errors = []
    for flo in blocks.BAND_EDGES_HZ:
        drive_i, drive_q, angle = fit.drives_at(params, flo)
        port = model_sim.port_amplitude(params, flo, 0)
        v_sw = params["v_sw"]
        coefficient = fit.switching_coefficient(drive_i * port / v_sw, drive_q * port / v_sw, angle,
                                                params["l_i"] / v_sw, params["l_q"] / v_sw)
        model = params["g_sw"] * coefficient
        errors.append(20 * math.log10(model / conversion_ratio(records[flo, 0], rest, pair, flo)))
    return max(errors, key=abs)


# the bench

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise fit.FitError(f"{name} is not set; the model bench runs under signoff")
    return value


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    if not OSDI.is_file():
        raise fit.FitError(f"no compiled model at {OSDI}; run make model")

    # The block runs share no state, so they go four at a time, each on one thread, longest
    # first. The conversion bench is the transistor side of the agreement row, which holds at
    # typical alone, so it runs there and nowhere else.
    runs = [(folder / blocks.in_place_name(flo, level), "in_place", blocks.deck_in_place(header, netlist, level, flo))
            for flo, level in blocks.IN_PLACE]
    runs += [(folder / "at_rest", "ac", blocks.deck_ac(header, netlist)),
             (folder / "if_pair", "if_pair", blocks.deck_if_pair(header, netlist)),
             (folder / "standby", "standby", blocks.deck_standby(header, netlist))]
    if corner == TYPICAL:
        runs.insert(0, (folder / "conversion", "conversion", blocks.deck_conversion(header, netlist)))
    with ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
        started = {run[0].name: pool.submit(blocks.run, *run) for run in runs}
    printed = {name: result.result() for name, result in started.items()}
    values = printed["at_rest"]
    standby = printed["standby"]["standby_a"]
    if standby < 0:
        raise fit.FitError(f"the mixer with en low returns {-standby:.3g} A to the supply")

    rest = at_rest(folder / "at_rest")
    pair = if_pair(folder / "if_pair")
    records = {(flo, level): in_place(folder / blocks.in_place_name(flo, level), flo) for flo, level in blocks.IN_PLACE}
    lo = drives(rest, records, pair)
    params = dict(rest["params"], **lo["sections"], l_i=lo["l_i"], l_q=lo["l_q"], v_sw=lo["v_sw"], g_sw=lo["g_sw"],
                  gm_if=pair["gm_if"], v_c=pair["v_c"], v_os=0.0, i_sw_os=0.0, i_off=standby,
                  i_vcc=values["supply_a"], r_iref=values["iref_v"] / 100e-6)
    (folder / "model_params.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")

    runs = model_sim.RunFolders(str(folder / "model"))
    osdi = str(OSDI)
    gain = model_sim.run_point(runs.next(), params, osdi)["gain_db"]
    band = model_sim.band(runs, params, osdi)
    sweep = model_sim.lo_sweep(runs, params, osdi)
    figures = {"gain_db": gain, "gain_ripple_db": model_sim.gain_ripple_db(band)}
    # An LO sweep with no peak to judge leaves the stretch row unmeasured, not the others.
    try:
        figures["lo_1db_dbm"] = model_sim.lo_1db_dbm(sweep, model_sim.switching_limit(params, gain))
    except model_sim.ModelError as error:
        print(f"ostmix.model_bench: lo_1db_dbm not measured: {error}", file=sys.stderr)
    figures |= rest["fit_db"] | lo["fit_db"] | {"compression_fit_db": pair["compression_fit_db"],
                                                "band_edge_fit_db": band_edge_error_db(params, records, rest, pair)}

    if corner == TYPICAL:
        transistor = spectrum.conversion(str(folder / "conversion"))["gain_db"]
        figures |= {"transistor_gain_db": transistor, "agreement_db": abs(gain - transistor)}

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name in ("i_off", "gm_if", "v_c", "v_sw", "g_sw", "l_i", "l_q", "f_o", "q_o", "r_o"):
        print(f"param_{name} = {params[name]:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, fit.FitError, model_sim.ModelError, spectrum.MeasurementError) as error:
        print(f"ostmix.model_bench: {error}", file=sys.stderr)
        sys.exit(1)
