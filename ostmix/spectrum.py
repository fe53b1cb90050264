"""Tone powers, gain, compression and P1dB from the benches' RF records."""

import math
import os
import sys

import numpy as np

SAMPLES_PER_PERIOD = 4096
SAMPLES_PER_CYCLE = 32
SETTLING_DB = 0.1
FLOOR_FRACTION = 0.01
COMPRESSION_DB = 1.0


class MeasurementError(Exception):
    pass


# input files

def read_pairs(path):
    """The 'key value' lines of a small text file, as numbers; '*' and '#' lines are comments."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")

    pairs = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith(("*", "#")):
            continue
        if len(words) != 2:
            raise MeasurementError(f"{path}:{number}: expected 'key value', got {line.strip()!r}")
        key, text = words
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {key} is not a number: {text!r}")
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {key} is not finite")
        if key in pairs:
            raise MeasurementError(f"{path}:{number}: {key} given twice")
        pairs[key] = value
    return pairs


def read_stimulus(directory):
    return read_pairs(os.path.join(directory, "stimulus.txt"))


def stimulus_value(stimulus, key):
    if key not in stimulus:
        raise MeasurementError(f"stimulus.txt has no {key}")
    return stimulus[key]


def read_columns(path, names):
    """The named columns of a wrdata file, matched to its header without regard to case."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")

    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header = [name.lower() for name in lines[0].split()]
    for name in names:
        if name not in header:
            raise MeasurementError(f"{path}: header has no {name} column: {lines[0].strip()!r}")
    columns = [header.index(name) for name in names]

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(words)} columns, the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}")
    if len(rows) < 4:
        raise MeasurementError(f"{path}: only {len(rows)} rows")

    data = np.array(rows)[:, columns]
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise MeasurementError(f"{path}:{row + 2}: NaN or infinite value")
    return [data[:, k] for k in range(len(names))]


def read_record(path):
    """Return time and the differential output v(rf_p) - v(rf_n) of one wrdata file."""
    time, positive, negative = read_columns(path, ("time", "v(rf_p)", "v(rf_n)"))
    if np.any(np.diff(time) <= 0):
        row = int(np.flatnonzero(np.diff(time) <= 0)[0])
        raise MeasurementError(f"{path}:{row + 3}: time does not increase")
    return time, positive - negative


# resampling and bins

def resample(time, values, targets):
    """Cubic Lagrange interpolation through the four nearest samples of a nonuniform record."""
    index = np.clip(np.searchsorted(time, targets) - 2, 0, len(time) - 4)
    nodes = np.stack([time[index + k] for k in range(4)])
    samples = np.stack([values[index + k] for k in range(4)])
    result = np.zeros_like(targets)
    for k in range(4):
        weight = np.ones_like(targets)
        for m in range(4):
            if m != k:
                weight *= (targets - nodes[m]) / (nodes[k] - nodes[m])
        result += weight * samples[k]
    return result


def measured_periods(time, values, period, highest_tone):
    """Resample the last two whole periods of a record, each uniformly."""
    length = time[-1] - time[0]
    count = round(length / period)
    tolerance = 0.01 * float(np.median(np.diff(time)))
    if abs(length - count * period) > tolerance:
        raise MeasurementError(
            f"record is {length / period:.4f} periods long, not a whole number of {period:g} s")
    if count < 3:
        raise MeasurementError(
            f"record truncated: {count} periods, at least 3 needed (settling plus two measured)")

    points = max(SAMPLES_PER_PERIOD, SAMPLES_PER_CYCLE * math.ceil(highest_tone * period))
    result = []
    for start in (time[-1] - 2 * period, time[-1] - period):
        targets = start + period * np.arange(points) / points
        result.append((targets, resample(time, values, targets)))
    return result


def tone_amplitude(targets, samples, frequency):
    return 2.0 / len(samples) * np.sum(samples * np.exp(-2j * np.pi * frequency * targets))


def power_dbm(amplitude, load_ohm):
    """Power of a differential peak amplitude into a differential load."""
    power = abs(amplitude) ** 2 / (2.0 * load_ohm)
    if power <= 0.0:
        return -math.inf
    return 10.0 * math.log10(power / 1e-3)


def amplitude_of_dbm(dbm, load_ohm):
    return math.sqrt(2.0 * load_ohm * 1e-3 * 10.0 ** (dbm / 10.0))


def check_settled(label, first, second, floor_amplitude=None):
    """Fail unless a tone is the same in both measured periods."""
    first, second = abs(first), abs(second)
    if floor_amplitude is not None and max(first, second) < floor_amplitude:
        if abs(second - first) > FLOOR_FRACTION * floor_amplitude:
            raise MeasurementError(
                f"{label} unsettled: {first:.4g} V then {second:.4g} V, more than "
                f"{FLOOR_FRACTION:.0%} of the {floor_amplitude:.4g} V floor")
        return
    if min(first, second) <= 0.0:
        raise MeasurementError(f"{label} unsettled: amplitude is zero in one period")
    change = 20.0 * math.log10(second / first)
    if abs(change) > SETTLING_DB:
        raise MeasurementError(
            f"{label} unsettled: {change:+.3f} dB between the two measured periods")


# one run

def tone_frequencies(stimulus):
    period = stimulus_value(stimulus, "period")
    f_if = stimulus_value(stimulus, "f_if")
    f_lo = stimulus_value(stimulus, "f_lo")
    if period <= 0.0:
        raise MeasurementError("period must be positive")
    tones = {"usb": 2 * f_lo + f_if, "lsb": 2 * f_lo - f_if, "p2lo": 2 * f_lo}
    for name, frequency in [("f_if", f_if), ("f_lo", f_lo)] + list(tones.items()):
        cycles = frequency * period
        if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise MeasurementError(
                f"{name} = {frequency:g} Hz is not a whole number of cycles in {period:g} s")
    return tones


def measure_run(directory, stimulus, run, judged):
    """Output power in dBm of each tone of run k, with settling judged on one tone."""
    tones = tone_frequencies(stimulus)
    period = stimulus["period"]
    load_ohm = stimulus_value(stimulus, "load_ohm")
    if load_ohm <= 0.0:
        raise MeasurementError("load_ohm must be positive")
    floor = None
    if "floor_dbm" in stimulus:
        floor = amplitude_of_dbm(stimulus["floor_dbm"], load_ohm)

    time, values = read_record(os.path.join(directory, f"rf_{run}.txt"))
    periods = measured_periods(time, values, period, max(tones.values()))

    powers = {}
    for name, frequency in tones.items():
        first, second = (tone_amplitude(targets, samples, frequency)
                         for targets, samples in periods)
        if name == judged:
            label = f"rf_{run}.txt {frequency / 1e9:g} GHz"
            check_settled(label, first, second, floor)
        powers[name] = power_dbm((first + second) / 2.0, load_ohm)
    return powers


def run_gain(directory, stimulus, run):
    powers = measure_run(directory, stimulus, run, "usb")
    if_dbm = stimulus_value(stimulus, f"if_dbm_{run}")
    return powers["usb"] - if_dbm, powers, if_dbm


# bench figures

def conversion(directory):
    stimulus = read_stimulus(directory)
    gain, powers, if_dbm = run_gain(directory, stimulus, 0)
    return {"gain_db": gain, "lsb_db": powers["lsb"] - if_dbm,
            "p2lo_dbm": powers["p2lo"], "pout_dbm": powers["usb"]}


def compression(directory):
    stimulus = read_stimulus(directory)
    gain_0 = run_gain(directory, stimulus, 0)[0]
    gain_1 = run_gain(directory, stimulus, 1)[0]
    return {"gain_delta_db": abs(gain_1 - gain_0), "gain_0_db": gain_0, "gain_1_db": gain_1}


def leakage(directory):
    stimulus = read_stimulus(directory)
    powers = measure_run(directory, stimulus, 0, "p2lo")
    return {"p2lo_dbm": powers["p2lo"]}


def p1db_runs(directory):
    """Input level, output power and gain of every run of a P1dB sweep."""
    stimulus = read_stimulus(directory)
    count = 0
    while f"if_dbm_{count}" in stimulus:
        count += 1
    extra = [key for key in stimulus
             if key.startswith("if_dbm_") and key not in {f"if_dbm_{k}" for k in range(count)}]
    if extra:
        raise MeasurementError(f"stimulus.txt levels are not numbered 0..N-1: {', '.join(extra)}")
    if count < 2:
        raise MeasurementError(f"a P1dB sweep needs at least two levels, stimulus.txt has {count}")
    levels = [stimulus[f"if_dbm_{k}"] for k in range(count)]
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise MeasurementError(f"IF levels are not rising: {levels}")

    runs = []
    for run in range(count):
        gain, powers, if_dbm = run_gain(directory, stimulus, run)
        runs.append((if_dbm, powers["usb"], gain))
    return runs


def output_p1db(runs):
    """Output power 1 dB below the small-signal gain of the first run, interpolated in dB."""
    small_signal = runs[0][2]
    for (if_low, pout_low, gain_low), (if_high, pout_high, gain_high) in zip(runs, runs[1:]):
        low = small_signal - gain_low
        high = small_signal - gain_high
        if high >= COMPRESSION_DB:
            fraction = (COMPRESSION_DB - low) / (high - low)
            return (pout_low + fraction * (pout_high - pout_low),
                    if_low + fraction * (if_high - if_low))
    raise MeasurementError(
        f"no 1 dB compression up to IF {runs[-1][0]:g} dBm "
        f"(largest {small_signal - min(run[2] for run in runs):.3f} dB)")


def p1db(directory):
    runs = p1db_runs(directory)
    op1db, ip1db = output_p1db(runs)
    notes = [f"run {k}: IF {level:.2f} dBm, output {pout:.3f} dBm, gain {gain:.3f} dB"
             for k, (level, pout, gain) in enumerate(runs)]
    notes.append(f"input P1dB {ip1db:.3f} dBm")
    return {"op1db_dbm": op1db}, notes


# worst case

def worst_of(values, pick):
    """Name and value of the largest (pick "max") or smallest (pick "min") of named values."""
    if pick not in ("max", "min"):
        raise ValueError(f"pick must be 'max' or 'min', not {pick!r}")
    items = list(values.items())
    if not items:
        raise MeasurementError("no values to pick the worst from")
    for name, value in items:
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not a finite number")
    choose = max if pick == "max" else min
    return choose(items, key=lambda item: item[1])


# command line

KINDS = {"conversion": conversion, "compression": compression, "leakage": leakage}
USAGE = "usage: python3 -m ostmix.spectrum conversion|compression|leakage|p1db [DIR]"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if not 1 <= len(argv) <= 2 or argv[0] not in list(KINDS) + ["p1db"]:
            raise MeasurementError(USAGE)
        kind = argv[0]
        directory = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise MeasurementError("no DIR given and SIGNOFF_DIR is not set")

        if kind == "p1db":
            figures, notes = p1db(directory)
        else:
            figures, notes = KINDS[kind](directory), []
    except MeasurementError as error:
        print(f"ostmix.spectrum: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"ostmix.spectrum: {name} is {value}, no tone found", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
