"""The Verilog-A model of ostmix in ngspice: one point, the datasheet sweeps and their figures."""

import argparse
import json
import math
import os
import re
import sys
import time

from ostmix import model_blocks as blocks
from ostmix import model_fit as fit
from ostmix import spectrum
from ostmix.spectrum import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = os.path.join(ROOT, "benches", "sources.sp")

PARAMETERS = (
    "r_if", "c_if", "a_if", "gm_if", "v_c", "v_os", "i_sw_os",
    "r_lo", "c_lo", "a_i", "f_i", "q_i", "a_q", "f_q", "q_q", "l_i", "l_q",
    "v_sw", "g_sw", "r_o", "f_o", "q_o", "i_vcc", "i_off", "r_iref",
)
SIGNED = {"v_os", "i_sw_os"}
NON_NEGATIVE = {"c_if", "c_lo"}

VDD = 3.3
F_IF = 1e9
TWO_TONE_IF = (0.99e9, 1.01e9)
PERIOD = 2e-9
TWO_TONE_PERIOD = 100e-9
PERIODS = 3
MAX_STEP = 0.5e-12
LOAD_OHM = 100.0

BAND_LO_HZ = [28.0e9 + 0.5e9 * k for k in range(8)]
LO_SWEEP_DBM = list(range(-12, 11))
TWO_TONE_IF_DBM = list(range(-40, -9, 5))

# warnings that void a model run, beside the log lines that void every run
MODEL_WARNINGS = re.compile(r"unrecognized parameter|Unknown model type|Transient op finished")


class ModelError(Exception):
    pass


# model card

def model_card(params):
    missing = [name for name in PARAMETERS if name not in params]
    unknown = sorted(name for name in params if name not in PARAMETERS)
    if missing:
        raise ModelError(f"missing model parameters: {', '.join(missing)}")
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(unknown)}")

    words = []
    for name in PARAMETERS:
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"{name} is not a number: {value!r}")
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite: {value}")
        if name in NON_NEGATIVE and value < 0.0:
            raise ModelError(f"{name} must not be negative, not {value:g}")
        if name not in SIGNED | NON_NEGATIVE and value <= 0.0:
            raise ModelError(f"{name} must be positive, not {value:g}")
        words.append(f"{name}={value!r}")

    lines = [".model ostmix_fit ostmix_va("]
    lines += ["+ " + " ".join(words[k:k + 6]) for k in range(0, len(words), 6)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def read_params(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON: {error}")
    if not isinstance(params, dict):
        raise ModelError(f"{path}: expected one flat object of parameters")
    model_card(params)
    return params


# one run

def deck_text(params, osdi, flo, plo_dbm, pif_dbm, two_tone):
    if two_tone:
        tones = f".param fif={TWO_TONE_IF[0]:.12g} fif2={TWO_TONE_IF[1]:.12g} if2on=1"
        period = TWO_TONE_PERIOD
    else:
        tones = f".param fif={F_IF:.12g} if2on=0"
        period = PERIOD
    return "\n".join([
        "* ostmix Verilog-A model between the bench sources and the PA-driver load",
        f".include {SOURCES}",
        "",
        model_card(params).rstrip("\n"),
        "nmix vcc 0 if_p if_n lo rf_p rf_n iref vcc ostmix_fit",
        "",
        f".param vdd={VDD:g} flo={flo:.12g} plo_dbm={plo_dbm:.12g} pif_dbm={pif_dbm:.12g}",
        tones,
        "* Trapezoidal steps, since gear damps the 60 GHz tank by 0.05 dB at 0.5 ps. The",
        "* tolerances sit far below their defaults because the IM3 products are near 1 uV.",
        ".option method=trap reltol=1e-4 abstol=1e-15 vntol=1e-9",
        ".save v(rf_p) v(rf_n)",
        "",
        ".control",
        f"pre_osdi {os.path.abspath(osdi)}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {MAX_STEP:g} {PERIODS * period:.12g} 0 {MAX_STEP:g}",
        "wrdata rf_0.txt v(rf_p) v(rf_n)",
        ".endc",
        ".end",
        "",
    ])


def stimulus_text(flo, pif_dbm, two_tone):
    if two_tone:
        lines = [f"period {TWO_TONE_PERIOD:.12g}", f"f_if {TWO_TONE_IF[0]:.12g}", f"f_if2 {TWO_TONE_IF[1]:.12g}"]
    else:
        lines = [f"period {PERIOD:.12g}", f"f_if {F_IF:.12g}"]
    lines += [f"f_lo {flo:.12g}", f"load_ohm {LOAD_OHM:g}", f"if_dbm_0 {pif_dbm:.12g}"]
    return "\n".join(lines) + "\n"


def simulate(folder, deck):
    record = os.path.join(folder, "rf_0.txt")
    if os.path.exists(record):
        os.remove(record)
    try:
        blocks.run(folder, "model", deck, also=MODEL_WARNINGS)
    except blocks.BlockError as error:
        raise ModelError(f"ngspice failed in {folder}: {error}")
    if not os.path.exists(record):
        raise ModelError(f"ngspice wrote no rf_0.txt in {folder}, see model.log")


def run_point(folder, params, osdi, flo=29.5e9, plo_dbm=0, pif_dbm=-30, two_tone=False):
    """Simulate the model at one point; conversion figures, or the two-tone powers."""
    if not os.path.isfile(osdi):
        raise ModelError(f"no compiled model at {osdi}")
    os.makedirs(folder, exist_ok=True)
    deck = deck_text(params, osdi, flo, plo_dbm, pif_dbm, two_tone)
    with open(os.path.join(folder, "stimulus.txt"), "w") as handle:
        handle.write(stimulus_text(flo, pif_dbm, two_tone))
    simulate(folder, deck)
    if two_tone:
        return two_tone_powers(folder)
    return spectrum.conversion(folder)


def two_tone_powers(folder):
    """Output power of both tones after the LO and of the IM3 product beside each."""
    stimulus = spectrum.read_stimulus(folder)
    period = spectrum.stimulus_value(stimulus, "period")
    low = spectrum.stimulus_value(stimulus, "f_if")
    high = spectrum.stimulus_value(stimulus, "f_if2")
    carrier = 2 * spectrum.stimulus_value(stimulus, "f_lo")
    load_ohm = spectrum.stimulus_value(stimulus, "load_ohm")
    tones = {
        "tone_low_dbm": carrier + low,
        "tone_high_dbm": carrier + high,
        "im3_low_dbm": carrier + 2 * low - high,
        "im3_high_dbm": carrier + 2 * high - low,
    }
    for name, frequency in tones.items():
        cycles = frequency * period
        if abs(cycles - round(cycles)) > 1e-6 * cycles:
            raise MeasurementError(f"{name} at {frequency:g} Hz is not a whole number of cycles in {period:g} s")

    time_points, values = spectrum.read_record(os.path.join(folder, "rf_0.txt"))
    periods = spectrum.measured_periods(time_points, values, period, max(tones.values()))

    powers = {}
    for name, frequency in tones.items():
        first, second = (spectrum.tone_amplitude(targets, samples, frequency) for targets, samples in periods)
        label = f"rf_0.txt {frequency / 1e9:g} GHz"
        if name.startswith("tone"):
            spectrum.check_settled(label, first, second)
        else:
            # A product far below its tone is held to a floor 60 dB under that tone.
            tone = powers["tone_low_dbm" if name == "im3_low_dbm" else "tone_high_dbm"]
            spectrum.check_settled(label, first, second, spectrum.amplitude_of_dbm(tone - 60.0, load_ohm))
        powers[name] = spectrum.power_dbm((first + second) / 2.0, load_ohm)
    powers["if_dbm"] = spectrum.stimulus_value(stimulus, "if_dbm_0")
    return powers


# sweeps

class RunFolders:
    """Numbered run folders under one directory, one for each simulation."""

    def __init__(self, directory):
        self.directory = directory
        self.count = 0

    def next(self):
        folder = os.path.join(self.directory, f"{self.count:03d}")
        self.count += 1
        os.makedirs(folder, exist_ok=True)
        return folder


def band(runs, params, osdi):
    """(rf_ghz, gain_db) of the USB from 57 to 64 GHz, LO 0 dBm, IF -30 dBm."""
    rows = []
    for flo in BAND_LO_HZ:
        result = run_point(runs.next(), params, osdi, flo=flo, plo_dbm=0, pif_dbm=-30)
        rows.append(((2 * flo + F_IF) / 1e9, result["gain_db"]))
    return rows


def lo_sweep(runs, params, osdi):
    """(lo_dbm, gain_db) at 29.5 GHz from LO -12 to +10 dBm."""
    rows = []
    for lo_dbm in LO_SWEEP_DBM:
        result = run_point(runs.next(), params, osdi, flo=29.5e9, plo_dbm=lo_dbm, pif_dbm=-30)
        rows.append((float(lo_dbm), result["gain_db"]))
    return rows


def two_tone(runs, params, osdi):
    """(if_dbm, fund_dbm, im3_dbm) for each tone level: the mean tone and the larger product."""
    rows = []
    for if_dbm in TWO_TONE_IF_DBM:
        powers = run_point(runs.next(), params, osdi, flo=29.5e9, plo_dbm=0, pif_dbm=if_dbm, two_tone=True)
        fund = (powers["tone_low_dbm"] + powers["tone_high_dbm"]) / 2.0
        im3 = max(powers["im3_low_dbm"], powers["im3_high_dbm"])
        rows.append((float(if_dbm), fund, im3))
    return rows


def port_amplitude(params, flo, plo_dbm):
    """Peak voltage at the model's lo port from the 50 ohm LO source of sources.sp."""
    omega = 2 * math.pi * flo
    port = 1 / (1 / params["r_lo"] + 1j * omega * params["c_lo"])
    return blocks.lo_source_amplitude(plo_dbm) * abs(port / (port + 50.0))


def switching_limit(params, gain_db, flo=29.5e9, plo_dbm=0.0):
    """The gain with hard-switching quads, from the gain at the same point and LO power.

    The USB scales with the 2fLO coefficient of the two switches and nothing else, so the
    limit is worked out from the model's own drives rather than simulated; a run with
    switches this sharp would leave pulses of a step or two where the drives are far from
    quadrature.
    """
    amplitude = port_amplitude(params, flo, plo_dbm)
    drive_i, drive_q, angle = fit.drives_at(params, flo)
    v_sw = params["v_sw"]
    soft = fit.switching_coefficient(drive_i * amplitude / v_sw, drive_q * amplitude / v_sw, angle,
                                     params["l_i"] / v_sw, params["l_q"] / v_sw)
    hard = fit.switching_coefficient(1e4, 1e4, angle)
    if soft <= 0 or hard <= 0:
        raise ModelError(f"the drives are in phase at {flo:g} Hz, so the switches give no 2fLO term")
    return gain_db + 20 * math.log10(hard / soft)


# figures

def gain_ripple_db(rows):
    if not rows:
        raise ModelError("no band points")
    gains = [gain for _, gain in rows]
    return max(gains) - min(gains)


def lo_1db_dbm(rows, limit=None):
    """Lowest LO power at which the gain comes within 1 dB of its peak, interpolated.

    The peak is the sweep's highest gain, or the hard-switching limit where the gain only
    saturates; without a limit, a sweep whose gain still rises at its end can't be decided.
    """
    if len(rows) < 2:
        raise ModelError("an LO sweep needs at least two points")
    levels = [level for level, _ in rows]
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise ModelError(f"LO levels are not rising: {levels}")
    gains = [gain for _, gain in rows]
    peak = max(gains)
    if limit is not None:
        peak = max(peak, limit)
    elif gains.index(peak) == len(gains) - 1:
        raise ModelError(f"the gain still rises at LO {levels[-1]:g} dBm, so its peak is not in the sweep")
    threshold = peak - 1.0
    if gains[0] >= threshold:
        raise ModelError(f"the gain is already within 1 dB of its peak at LO {levels[0]:g} dBm, the sweep's lowest")

    for (level_low, gain_low), (level_high, gain_high) in zip(rows, rows[1:]):
        if gain_high >= threshold:
            fraction = (threshold - gain_low) / (gain_high - gain_low)
            return level_low + fraction * (level_high - level_low)
    raise ModelError(f"the gain stays more than 1 dB under its peak up to LO {levels[-1]:g} dBm")


# command line

def write_table(path, command, header, rows):
    with open(path, "w") as handle:
        handle.write(f"# written by: {command}\n")
        handle.write(header + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.4f}" for value in row) + "\n")


def sweeps(arguments, command):
    """Run the three sweeps and write their tables; the figures, and the ones that failed."""
    params = read_params(arguments.params)
    os.makedirs(arguments.out, exist_ok=True)
    runs = RunFolders(arguments.out)

    tables = {}
    for name, sweep, header in [("band", band, "rf_ghz,gain_db"), ("lo", lo_sweep, "lo_dbm,gain_db"),
                                ("two_tone", two_tone, "if_dbm,fund_dbm,im3_dbm")]:
        start = time.monotonic()
        tables[name] = sweep(runs, params, arguments.osdi)
        write_table(os.path.join(arguments.out, f"{name}.csv"), command, header, tables[name])
        print(f"{name}: {len(tables[name])} runs in {time.monotonic() - start:.1f} s", file=sys.stderr)

    figures, failures = {}, []
    for name, figure in [("gain_ripple_db", lambda: gain_ripple_db(tables["band"])),
                         ("lo_1db_dbm", lambda: lo_1db_dbm(tables["lo"], switching_limit(params, centre_gain(tables["band"])))),
                         ("gain_db", lambda: centre_gain(tables["band"]))]:
        try:
            figures[name] = figure()
        except ModelError as error:
            failures.append(f"{name}: {error}")
    with open(os.path.join(arguments.out, "figures.txt"), "w") as handle:
        handle.write(f"# written by: {command}\n")
        handle.writelines(f"{name} {value:.4f}\n" for name, value in figures.items())
    return figures, failures


def centre_gain(rows):
    gains = [gain for rf_ghz, gain in rows if abs(rf_ghz - 60.0) < 1e-6]
    if len(gains) != 1:
        raise ModelError("the band sweep has no 60 GHz point")
    return gains[0]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m ostmix.model_sim")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("sweeps", help="band, LO and two-tone sweeps of the model")
    command.add_argument("--params", required=True, help="flat JSON object of the model parameters")
    command.add_argument("--osdi", required=True, help="the compiled model")
    command.add_argument("--out", required=True, help="folder for the tables and the numbered runs")
    arguments = parser.parse_args(argv)

    try:
        figures, failures = sweeps(arguments, "python3 -m ostmix.model_sim " + " ".join(argv))
    except (ModelError, MeasurementError) as error:
        print(f"ostmix.model_sim: {error}", file=sys.stderr)
        return 1

    # A figure that failed is reported after the others, and fails the command.
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for failure in failures:
        print(f"ostmix.model_sim: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
