"""Block testbenches of the model fit: decks, ngspice runs and their records."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from ostmix import spectrum

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "ostmix.sp"

LO_SPAN = (28e9, 32e9, 17)
RF_SPAN = (57e9, 64e9, 29)
F_IF = 1e9
F_LO = 29.5e9
F_IF_SWITCHING = F_LO / 10

# log lines that void a run, as the sign-off reads them
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|Unable to open|"
                   r"is not a valid .* line, ignored|^Undefined parameter|failed to converge|"
                   r"Message: .*(failed to|cannot open|mismatched)|Too (few|many) parameters|"
                   r"^Warning from checkvalid", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class BlockError(Exception):
    pass


def top_instances(path=TOP):
    """The instance lines of the ostmix subcircuit, gnd tied to node 0 and en to the supply."""
    lines, inside = [], False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == "ostmix":
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return lines
        elif inside and words[0].lower().startswith("x"):
            ties = {"gnd": "0", "en": "vsup"}
            lines.append(" ".join(ties.get(word, word) for word in words))
    raise BlockError(f"{path}: no complete subcircuit ostmix")


def instances(names, renames=None):
    """The chosen top-level instances, with some of their nodes renamed."""
    renames = renames or {}
    chosen = {}
    for line in top_instances():
        name = line.split()[0]
        if name in names:
            words = line.split()
            for index, word in enumerate(words[1:], 1):
                key = (name, word)
                if key in renames:
                    words[index] = renames[key]
            chosen[name] = " ".join(words)
    missing = [name for name in names if name not in chosen]
    if missing:
        raise BlockError(f"{TOP}: no instance {', '.join(missing)}")
    return "\n".join(chosen[name] for name in names)


def head(title, header, netlist):
    """Title, models, cells, and the benches' own supply and PA-driver load."""
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"',
                      f'.include "{ROOT / "benches" / "supply.sp"}"',
                      f'.include "{ROOT / "benches" / "pa_driver.sp"}"'])


# whole top level at rest: LO path, load and IF input

def deck_ac(header, netlist):
    lo_start, lo_stop, lo_points = LO_SPAN
    rf_start, rf_stop, rf_points = RF_SPAN
    return f"""{head("ostmix model block: LO path, load and IF input, AC at rest", header, netlist)}
{instances(["xlad", "xifin", "xhyb", "xbufi", "xbufq", "xcore", "xload", "xen"])}
vifp ifs_p 0 dc 0 ac 0
vifn ifs_n 0 dc 0 ac 0
rifp ifs_p if_p 50
rifn ifs_n if_n 50
vlo los 0 dc 0 ac 0
rlo los lo 50
xpa rf_p rf_n 0 pa_driver

* differential collector current, 0.5 A out of out_p and into out_n
iload out_p out_n dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let supply_a = -i(vsup)
let iref_v = v(iref)
print supply_a iref_v

alter @vlo[acmag] = 1
ac lin {lo_points} {lo_start:g} {lo_stop:g}
let lo_re = real(v(lo))
let lo_im = imag(v(lo))
let ilo_re = real((v(los) - v(lo))/50)
let ilo_im = imag((v(los) - v(lo))/50)
let di_re = real(v(ilo_p) - v(ilo_n))
let di_im = imag(v(ilo_p) - v(ilo_n))
let dq_re = real(v(qlo_p) - v(qlo_n))
let dq_im = imag(v(qlo_p) - v(qlo_n))
wrdata lo_ac.txt lo_re lo_im ilo_re ilo_im di_re di_im dq_re dq_im
alter @vlo[acmag] = 0

alter @iload[acmag] = 0.5
ac lin {rf_points} {rf_start:g} {rf_stop:g}
let rf_re = real(v(rf_p) - v(rf_n))
let rf_im = imag(v(rf_p) - v(rf_n))
wrdata load_ac.txt rf_re rf_im
alter @iload[acmag] = 0

alter @vifp[acmag] = 0.5
alter @vifn[acmag] = -0.5
ac lin 5 {0.98 * F_IF:g} {1.02 * F_IF:g}
let if_re = real(v(if_p) - v(if_n))
let if_im = imag(v(if_p) - v(if_n))
let iif_re = real((v(ifs_p) - v(if_p))/50)
let iif_im = imag((v(ifs_p) - v(if_p))/50)
let ifb_re = real(v(ifb_p) - v(ifb_n))
let ifb_im = imag(v(ifb_p) - v(ifb_n))
wrdata if_ac.txt if_re if_im iif_re iif_im ifb_re ifb_im
.endc
.end
"""


# whole top level in standby: the supply current with en low

def deck_standby(header, netlist):
    return f"""{head("ostmix model block: standby supply current, en low", header, netlist)}
{instances(["xlad", "xifin", "xhyb", "xbufi", "xbufq", "xcore", "xload", "xen"], {("xen", "vsup"): "0"})}
vifp ifs_p 0 dc 0
vifn ifs_n 0 dc 0
rifp ifs_p if_p 50
rifn ifs_n if_n 50
vlo los 0 dc 0
rlo los lo 50
xpa rf_p rf_n 0 pa_driver

.control
op
let standby_a = lbond#branch
print standby_a
.endc
.end
"""


# the IF pair and both quads, with the quads steered by sources in series with their bias feeds

IF_LEVELS_DBM = (-30, -15, -10, -5)


def source_amplitude(dbm):
    """Peak open-circuit voltage of the 100 ohm differential IF source at an available power."""
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (dbm / 10))


def lo_source_amplitude(dbm):
    """Peak open-circuit voltage of the 50 ohm LO source at an available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def core_top(drive_i, drive_q, if_source):
    """Ladder, IF input and core, with out_p and out_n held at vcc through ammeters.

    drive_i and drive_q are the source values added to each quad base's bias, as (p, n)
    texts, and if_source is the (p, n) texts of the IF source, 50 ohm a side.
    """
    renames = {("xcore", "out_p"): "col_p", ("xcore", "out_n"): "col_n",
               ("xcore", "ilo_p"): "di_p", ("xcore", "ilo_n"): "di_n",
               ("xcore", "qlo_p"): "dq_p", ("xcore", "qlo_n"): "dq_n"}
    return f"""{instances(["xlad", "xifin", "xcore", "xen"], renames)}
vifp ifs_p 0 {if_source[0]}
vifn ifs_n 0 {if_source[1]}
rifp ifs_p if_p 50
rifn ifs_n if_n 50

* collector currents into an AC short at vcc
vcol_p vcc col_p dc 0
vcol_n vcc col_n dc 0

* quad bases fed from the ladder as in the mixer, with the drive in series
vdi_p di_p ilo_p {drive_i[0]}
vdi_n di_n ilo_n {drive_i[1]}
vdq_p dq_p qlo_p {drive_q[0]}
vdq_n dq_n qlo_n {drive_q[1]}
"""


def if_switching():
    """The IF of each run in place, a tenth of its fLO."""
    return sorted({flo / 10 for flo, _ in IN_PLACE})


def if_points(step=50e6):
    """Points of a linear AC sweep from the IF up to the highest switching IF, each on the grid."""
    return int(round((max(if_switching()) - F_IF) / step)) + 1


def deck_if_pair(header, netlist, steer=0.4):
    """IF pair with both quads steered one way: AC transfer, then 1 GHz compression."""
    drive = (f"dc {steer / 2:g}", f"dc {-steer / 2:g}")
    source = ("dc 0 ac 0.5 sin(0 0 1g)", "dc 0 ac -0.5 sin(0 0 1g)")
    levels = "\n".join(
        f"alter @vifp[sin] = [ 0 {source_amplitude(dbm) / 2:.6g} 1g ]\n"
        f"alter @vifn[sin] = [ 0 {-source_amplitude(dbm) / 2:.6g} 1g ]\n"
        f"tran 5p 2.5n 0 5p\nlinearize\nlet id = i(vcol_p) - i(vcol_n)\n"
        f"let vb = v(ifb_p) - v(ifb_n)\nwrdata compression_{k}.txt id vb"
        for k, dbm in enumerate(IF_LEVELS_DBM))
    return f"""{head("ostmix model block: IF pair with the quads steered", header, netlist)}
{core_top(drive, drive, source)}
.control
set wr_singlescale
set wr_vecnames
op
ac lin {if_points()} {F_IF:g} {max(if_switching()):g}
let id_re = real(i(vcol_p) - i(vcol_n))
let id_im = imag(i(vcol_p) - i(vcol_n))
let vb_re = real(v(ifb_p) - v(ifb_n))
let vb_im = imag(v(ifb_p) - v(ifb_n))
wrdata if_ac.txt id_re id_im vb_re vb_im
{levels}
.endc
.end
"""


# the whole mixer in place at one LO power and frequency, IF small at a tenth of fLO

LO_LEVELS_DBM = (-6, -3, 3)
BAND_EDGES_HZ = (28.0e9, 31.5e9)
IN_PLACE = tuple((F_LO, level) for level in LO_LEVELS_DBM) + tuple((flo, 0) for flo in BAND_EDGES_HZ)


def in_place_name(flo, plo_dbm):
    return f"in_place_{flo / 1e9:.1f}ghz_{plo_dbm:+d}dbm"


def deck_in_place(header, netlist, plo_dbm, flo=F_LO, settle=2.5e-9, periods=20, samples=64):
    """The mixer between the bench sources and the PA-driver load, as the harness connects it.

    The quads see their own buffers and couplings here, which the ideal drives of the core
    alone do not give them, and the record keeps both quad drives beside the output.
    """
    # samples a period on the linearized grid, so that the window holds whole periods of it
    step = 1 / (samples * flo)
    stop = step * round((settle + periods / flo) / step)
    return f"""* ostmix model block: the mixer in place at LO {plo_dbm:g} dBm, {flo / 1e9:g} GHz
.include "{header}"
.include "{netlist}"
.include "{ROOT / "benches" / "harness.sp"}"
.param plo_dbm={plo_dbm:g} pif_dbm=-30 flo={flo:.12g} fif={flo / 10:.12g}
.option method=gear reltol=1e-4
.save v(rf_p) v(rf_n) v(xdut.ilo_p) v(xdut.ilo_n) v(xdut.qlo_p) v(xdut.qlo_n)
.control
set wr_singlescale
set wr_vecnames
tran {step:.9g} {stop:.9g} 0 0.5p
linearize
let vd = v(rf_p) - v(rf_n)
let di = v(xdut.ilo_p) - v(xdut.ilo_n)
let dq = v(xdut.qlo_p) - v(xdut.qlo_n)
wrdata in_place.txt vd di dq
.endc
.end
"""


def deck_conversion(header, netlist):
    """The conversion bench itself, for the transistor gain at the operating point."""
    return f"""* ostmix model block: transistor conversion at the operating point
.include "{header}"
.include "{netlist}"
.include "{ROOT / "benches" / "conversion.sp"}"
.end
"""


# runs and records

def run(folder, name, text, also=None):
    """Run one deck in batch mode in its own folder; its printed values, or BlockError.

    also is a pattern of further log lines that void this run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BlockError(f"cannot start ngspice: {error}")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    for pattern in (ERROR, also):
        found = pattern.search(log) if pattern else None
        if found:
            line = log[found.start():].splitlines()[0]
            raise BlockError(f"{deck}: {line.strip()}")
    if done.returncode != 0:
        raise BlockError(f"{deck}: ngspice exit {done.returncode}, see {name}.log")
    values = {}
    for key, text in VALUE.findall(log):
        try:
            values[key.lower()] = float(text)
        except ValueError:
            continue
    return values


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    return spectrum.read_columns(path, [name.lower() for name in names])


def complex_columns(path, scale, pairs):
    """The scale column and complex columns made of (re, im) name pairs."""
    names = [scale] + [name for pair in pairs for name in pair]
    columns = read_columns(path, names)
    values = [columns[1 + 2 * k] + 1j * columns[2 + 2 * k] for k in range(len(pairs))]
    return columns[0], values


def at_frequency(frequency, values, target):
    index = int(np.argmin(abs(frequency - target)))
    if not math.isclose(frequency[index], target, rel_tol=1e-6):
        raise BlockError(f"no AC point at {target:g} Hz")
    return values[index]
