import math

import numpy as np
import pytest

from ostmix import spectrum
from ostmix.spectrum import MeasurementError, amplitude_of_dbm, main, worst_of

PERIOD = 2e-9
USB, LSB, P2LO = 60e9, 58e9, 59e9
LOAD = 100.0
HEADER = " time v(rf_p) v(rf_n)"


def time_grid(stop, seed=11):
    """Uneven steps of 0.1 to 0.5 ps, as ngspice takes them, ending exactly at stop."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.1e-12, 0.5e-12, int(stop / 0.1e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop - 0.1e-12]
    return np.append(time, stop)


def write_record(path, tones, stop=4 * PERIOD, seed=11):
    """tones: (frequency, dBm at t = 0, relative amplitude growth per period)."""
    time = time_grid(stop, seed)
    differential = np.zeros_like(time)
    for frequency, dbm, growth in tones:
        amplitude = amplitude_of_dbm(dbm, LOAD) * (1.0 + growth * time / PERIOD)
        differential += amplitude * np.cos(2 * np.pi * frequency * time + 0.3)

    # common mode and an even split, as on the real outputs
    rows = np.column_stack((time, 1.8 + differential / 2, 1.8 - differential / 2))
    np.savetxt(path, rows, fmt="%.12e", header=HEADER.strip(), comments=" ")


def write_stimulus(directory, levels, floor=None):
    lines = ["period 2e-9", "f_if 1e9", "f_lo 29.5e9", f"load_ohm {LOAD:g}"]
    lines += [f"if_dbm_{k} {level:g}" for k, level in enumerate(levels)]
    if floor is not None:
        lines.append(f"floor_dbm {floor:g}")
    (directory / "stimulus.txt").write_text("\n".join(lines) + "\n")


def figures(capsys, argv):
    assert main(argv) == 0, capsys.readouterr().err
    output = capsys.readouterr().out
    return {line.split("=")[0].strip(): float(line.split("=")[1])
            for line in output.splitlines() if "=" in line}


def fails(capsys, argv, message):
    assert main(argv) == 1
    error = capsys.readouterr().err
    assert message in error, error


# gain and sideband

def test_record_matches_ngspice_layout(tmp_path):
    write_record(tmp_path / "rf_0.txt", [(USB, -25.0, 0.0)])
    lines = (tmp_path / "rf_0.txt").read_text().splitlines()
    assert lines[0] == HEADER
    time = np.loadtxt(tmp_path / "rf_0.txt", skiprows=1)[:, 0]
    steps = np.diff(time)
    assert time[-1] == 8e-9
    assert steps.max() <= 0.5e-12 and steps.min() < 0.5 * steps.max()


def test_known_usb_amplitude_gives_gain(tmp_path, capsys):
    write_stimulus(tmp_path, [-30.0])
    write_record(tmp_path / "rf_0.txt", [(USB, -25.0, 0.0), (P2LO, -50.0, 0.0)])
    result = figures(capsys, ["conversion", str(tmp_path)])
    assert result["gain_db"] == pytest.approx(5.0, abs=0.01)
    assert result["pout_dbm"] == pytest.approx(-25.0, abs=0.01)
    assert result["p2lo_dbm"] == pytest.approx(-50.0, abs=0.01)


def test_lsb_tone_is_not_read_as_gain(tmp_path, capsys):
    write_stimulus(tmp_path, [-30.0])
    write_record(tmp_path / "rf_0.txt", [(LSB, -25.0, 0.0), (USB, -55.0, 0.0)])
    result = figures(capsys, ["conversion", str(tmp_path)])
    assert result["gain_db"] == pytest.approx(-25.0, abs=0.05)
    assert result["lsb_db"] == pytest.approx(5.0, abs=0.01)


# record length and settling

def test_truncated_record_fails(tmp_path, capsys):
    write_stimulus(tmp_path, [-30.0])
    write_record(tmp_path / "rf_0.txt", [(USB, -25.0, 0.0)], stop=2 * PERIOD)
    fails(capsys, ["conversion", str(tmp_path)], "truncated")


def test_partial_period_fails(tmp_path, capsys):
    write_stimulus(tmp_path, [-30.0])
    write_record(tmp_path / "rf_0.txt", [(USB, -25.0, 0.0)], stop=7e-9)
    fails(capsys, ["conversion", str(tmp_path)], "not a whole number")


def test_growing_tone_fails(tmp_path, capsys):
    write_stimulus(tmp_path, [-30.0])
    write_record(tmp_path / "rf_0.txt", [(USB, -25.0, 0.02)])
    fails(capsys, ["conversion", str(tmp_path)], "unsettled")


def test_tone_settled_within_limit_passes(tmp_path, capsys):
    # 0.003 per period moves the tone by about 0.02 dB between the measured periods
    write_stimulus(tmp_path, [-30.0])
    write_record(tmp_path / "rf_0.txt", [(USB, -25.0, 0.003)])
    assert figures(capsys, ["conversion", str(tmp_path)])["gain_db"] == pytest.approx(
        5.0 + 20 * math.log10(1.009), abs=0.01)


# missing and garbled input

def test_missing_rf_file_fails(tmp_path, capsys):
    write_stimulus(tmp_path, [-30.0])
    fails(capsys, ["conversion", str(tmp_path)], "rf_0.txt")


def test_missing_stimulus_fails(tmp_path, capsys):
    write_record(tmp_path / "rf_0.txt", [(USB, -25.0, 0.0)])
    fails(capsys, ["conversion", str(tmp_path)], "stimulus.txt")


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:100] + ["1.0e-10 1.8 abc"] + lines[100:], "not a number"),
    (lambda lines: lines[:100] + ["1.0e-10 1.8"] + lines[100:], "columns"),
    (lambda lines: [" time v(out_p) v(out_n)"] + lines[1:], "header"),
])
def test_garbled_record_fails(tmp_path, capsys, damage, message):
    write_stimulus(tmp_path, [-30.0])
    write_record(tmp_path / "rf_0.txt", [(USB, -25.0, 0.0)])
    path = tmp_path / "rf_0.txt"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    fails(capsys, ["conversion", str(tmp_path)], message)


def test_garbled_stimulus_fails(tmp_path, capsys):
    write_record(tmp_path / "rf_0.txt", [(USB, -25.0, 0.0)])
    (tmp_path / "stimulus.txt").write_text("period 2e-9\nf_if one\n")
    fails(capsys, ["conversion", str(tmp_path)], "not a number")


# leakage with the IF off

def floor_amplitude_change(dbm, growth):
    """Change of the 59 GHz amplitude between the two measured periods."""
    amplitude = amplitude_of_dbm(dbm, LOAD)
    return amplitude * growth, 0.01 * amplitude_of_dbm(-35.0, LOAD)


def test_residue_under_floor_passes(tmp_path, capsys):
    # -70 dBm growing 0.2 per period: 1.1 dB between the periods, 0.36% of the floor amplitude
    change, limit = floor_amplitude_change(-70.0, 0.2)
    assert change < limit
    write_stimulus(tmp_path, [], floor=-35.0)
    write_record(tmp_path / "rf_0.txt", [(P2LO, -70.0, 0.2)])
    result = figures(capsys, ["leakage", str(tmp_path)])
    assert result["p2lo_dbm"] == pytest.approx(-70.0 + 20 * math.log10(1.6), abs=0.05)


def test_unsettled_tone_under_floor_fails(tmp_path, capsys):
    # -45 dBm growing 0.1 per period: under the floor, but 3% of the floor amplitude
    change, limit = floor_amplitude_change(-45.0, 0.1)
    assert change > limit
    write_stimulus(tmp_path, [], floor=-35.0)
    write_record(tmp_path / "rf_0.txt", [(P2LO, -45.0, 0.1)])
    fails(capsys, ["leakage", str(tmp_path)], "floor")


# compression

@pytest.mark.parametrize("second_dbm", [-18.0, -12.0])
def test_gain_change_is_positive_either_way(tmp_path, capsys, second_dbm):
    # IF -30 dBm gives 5 dB of gain, IF -20 dBm gives 2 dB, then 8 dB
    write_stimulus(tmp_path, [-30.0, -20.0])
    write_record(tmp_path / "rf_0.txt", [(USB, -25.0, 0.0)])
    write_record(tmp_path / "rf_1.txt", [(USB, second_dbm, 0.0)], seed=12)
    result = figures(capsys, ["compression", str(tmp_path)])
    assert result["gain_delta_db"] == pytest.approx(3.0, abs=0.01)


# P1dB

def write_sweep(directory, gains):
    levels = [-30.0, -18.0, -12.0, -6.0, 0.0]
    write_stimulus(directory, levels)
    for run, (level, gain) in enumerate(zip(levels, gains)):
        write_record(directory / f"rf_{run}.txt", [(USB, level + gain, 0.0)], seed=20 + run)


def test_p1db_is_interpolated(tmp_path, capsys):
    # 1 dB falls between -12 dBm (0.4 dB down) and -6 dBm (1.5 dB down)
    write_sweep(tmp_path, [5.0, 4.9, 4.6, 3.5, 1.0])
    fraction = (1.0 - 0.4) / (1.5 - 0.4)
    expected = -7.4 + fraction * (-2.5 + 7.4)
    assert figures(capsys, ["p1db", str(tmp_path)])["op1db_dbm"] == pytest.approx(
        expected, abs=0.05)


def test_p1db_without_compression_fails(tmp_path, capsys):
    write_sweep(tmp_path, [5.0, 4.95, 4.9, 4.8, 4.6])
    fails(capsys, ["p1db", str(tmp_path)], "no 1 dB compression")


def test_output_p1db_of_exact_curve():
    runs = [(-30.0, -25.0, 5.0), (-12.0, -7.4, 4.6), (-6.0, -2.5, 3.5)]
    op1db, ip1db = spectrum.output_p1db(runs)
    assert op1db == pytest.approx(-7.4 + 0.6 / 1.1 * 4.9, abs=1e-9)
    assert ip1db == pytest.approx(-12.0 + 0.6 / 1.1 * 6.0, abs=1e-9)


# worst case

@pytest.mark.parametrize("values", [{"xa": 1.2, "xb": 1.5}, {"xb": 1.5, "xa": 1.2}])
def test_worst_of_either_order(values):
    assert worst_of(values, "max") == ("xb", 1.5)
    assert worst_of(values, "min") == ("xa", 1.2)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_worst_of_rejects_non_finite(bad):
    with pytest.raises(MeasurementError):
        worst_of({"xa": 1.2, "xb": bad}, "max")
    with pytest.raises(MeasurementError):
        worst_of({"xb": bad, "xa": 1.2}, "min")


def test_worst_of_rejects_empty():
    with pytest.raises(MeasurementError):
        worst_of({}, "max")
