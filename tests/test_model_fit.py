import math

import numpy as np
import pytest

from ostmix import model_blocks, model_fit
from ostmix.model_fit import FitError
from ostmix.spectrum import MeasurementError

LO_BAND = np.linspace(28e9, 32e9, 17)
RF_BAND = np.linspace(57e9, 64e9, 29)


# LO path sections

def test_drives_give_back_both_sections():
    drive_i = model_fit.bandpass(LO_BAND, 2.27, 23.6e9, 2.3)
    drive_q = model_fit.bandpass(LO_BAND, 2.37, 36.9e9, 1.9)
    result = model_fit.fit_drives(LO_BAND, drive_i, drive_q)
    for name, value in (("a_i", 2.27), ("f_i", 23.6e9), ("q_i", 2.3), ("a_q", 2.37), ("f_q", 36.9e9), ("q_q", 1.9)):
        assert result[name] == pytest.approx(value, rel=1e-3), name
    assert result["phase_fit_deg"] < 0.01


def test_drives_fit_the_size_of_the_angle_between_them():
    drive_i = model_fit.bandpass(LO_BAND, 2.27, 23.6e9, 2.3)
    drive_q = model_fit.bandpass(LO_BAND, 2.37, 36.9e9, 1.9)
    swapped = model_fit.fit_drives(LO_BAND, np.conj(drive_i), np.conj(drive_q))
    assert swapped["i_fit_db"] < 0.01 and swapped["phase_fit_deg"] < 0.1


def test_section_is_exact_at_its_centre():
    assert abs(model_fit.bandpass(np.array([30e9]), 2.0, 30e9, 3.0)[0]) == pytest.approx(2.0)
    assert np.angle(model_fit.bandpass(np.array([30e9]), 2.0, 30e9, 3.0)[0]) == pytest.approx(0)


def test_drives_need_points_and_a_response():
    drive = model_fit.bandpass(LO_BAND, 1.0, 30e9, 2.0)
    with pytest.raises(FitError):
        model_fit.fit_drives(LO_BAND[:2], drive[:2], drive[:2])
    broken = drive.copy()
    broken[4] = 0
    with pytest.raises(FitError):
        model_fit.fit_drives(LO_BAND, broken, drive)


# drives while the quads convert

def test_limited_drive_is_linear_below_and_flat_above_its_limit():
    assert model_fit.limited_drive(0.01, 0.5) == pytest.approx(0.01, rel=1e-3)
    assert model_fit.limited_drive(50.0, 0.5) == pytest.approx(4 / math.pi * 0.5, rel=1e-3)
    assert model_fit.unlimited_drive(model_fit.limited_drive(0.8, 0.5), 0.5) == pytest.approx(0.8, rel=1e-6)


def test_unlimited_drive_fails_at_the_limiters_ceiling():
    with pytest.raises(FitError, match="not below the limiter"):
        model_fit.unlimited_drive(4 / math.pi * 0.5, 0.5)
    with pytest.raises(FitError):
        model_fit.unlimited_drive(-0.1, 0.5)


def test_limiter_fit_gives_back_gain_and_limit():
    port = np.array([0.16, 0.22, 0.45])
    drive = [model_fit.limited_drive(1.6 * v, 0.7) for v in port]
    result = model_fit.fit_limiter(port, drive)
    assert result["gain"] == pytest.approx(1.6, rel=1e-3)
    assert result["limit"] == pytest.approx(0.7, rel=1e-3)
    # a doubled drive doubles the gain and the limit, which a fit of the level alone would miss
    doubled = model_fit.fit_limiter(port, 2 * np.array(drive))
    assert doubled["gain"] == pytest.approx(3.2, rel=1e-3)
    assert doubled["limit"] == pytest.approx(1.4, rel=1e-3)


def test_limiter_fit_needs_rising_levels_and_positive_drives():
    with pytest.raises(FitError, match="at least 3"):
        model_fit.fit_limiter([0.1, 0.2], [0.1, 0.2])
    with pytest.raises(FitError, match="not rising"):
        model_fit.fit_limiter([0.3, 0.2, 0.4], [0.1, 0.2, 0.3])
    with pytest.raises(FitError, match="not positive"):
        model_fit.fit_limiter([0.1, 0.2, 0.4], [0.1, 0.0, 0.3])


def test_limiter_squares_the_switching_drive():
    # a drive that the limiter squares switches harder than a sine of the same amplitude ahead of it
    soft = model_fit.switching_coefficient(2.0, 2.0)
    assert model_fit.switching_coefficient(2.0, 2.0, limit_i=1e3, limit_q=1e3) == pytest.approx(soft, rel=1e-6)
    assert model_fit.switching_coefficient(2.0, 2.0, limit_i=0.5, limit_q=0.5) < soft


def test_switching_fit_through_limiters_with_an_angle_a_level():
    drive_i = np.array([0.25, 0.35, 0.7, 0.5, 0.45])
    drive_q = np.array([0.27, 0.36, 0.6, 0.43, 0.47])
    angles = np.array([92.0, 94.0, 99.0, 96.0, 107.0])
    ratio = [0.9 * model_fit.switching_coefficient(a / 0.18, b / 0.18, c, 2.0 / 0.18, 0.7 / 0.18)
             for a, b, c in zip(drive_i, drive_q, angles)]
    result = model_fit.fit_switching(drive_i, drive_q, ratio, angles, 2.0, 0.7)
    assert result["v_sw"] == pytest.approx(0.18, rel=1e-3)
    assert result["g_sw"] == pytest.approx(0.9, rel=1e-3)
    with pytest.raises(FitError, match="one drive of each quad a level"):
        model_fit.fit_switching(drive_i[:4], drive_q, ratio, angles, 2.0, 0.7)


CONVERTING = np.array([28.0e9, 29.5e9, 31.5e9])


def converting_drives(frequency, sections, port):
    drive_i = model_fit.bandpass(frequency, sections["a_i"], sections["f_i"], sections["q_i"])
    drive_q = model_fit.bandpass(frequency, sections["a_q"], sections["f_q"], sections["q_q"])
    return np.abs(drive_i), np.abs(drive_q), np.abs(np.angle(drive_i / drive_q, deg=True))


def test_converting_drives_give_back_sections_that_fit():
    sections = {"a_i": 2.4, "f_i": 24.0e9, "q_i": 2.5, "a_q": 2.5, "f_q": 36.0e9, "q_q": 1.8}
    port = np.array([0.21, 0.2, 0.19])
    drive_i, drive_q, angle = converting_drives(CONVERTING, sections, port)
    result = model_fit.fit_converting_drives(CONVERTING, drive_i, drive_q, angle, port, 2.0, 0.7, 0.18)
    assert result["i_fit_db"] < 0.01 and result["q_fit_db"] < 0.01
    assert result["phase_fit_deg"] < 0.1 and result["coefficient_fit_db"] < 0.01
    fitted = {name: result[name] for name in sections}
    for frequency in (28.5e9, 30.5e9):
        assert model_fit.drives_at(fitted, frequency)[0] == pytest.approx(model_fit.drives_at(sections, frequency)[0], rel=0.02)


def test_converting_drives_hold_the_switching_coefficient_first():
    # A Q drive that peaks in the band with hardly any phase turn is no second-order section,
    # so the fit gives up some drive and angle to keep the product of the switches.
    port = np.array([0.21, 0.2, 0.19])
    drive_i = np.array([2.55, 2.45, 2.2])
    drive_q = np.array([2.0, 2.45, 2.1])
    angle = np.array([96.0, 97.0, 107.0])
    result = model_fit.fit_converting_drives(CONVERTING, drive_i, drive_q, angle, port, 2.0, 0.7, 0.18)
    assert result["coefficient_fit_db"] < 0.05
    assert result["q_fit_db"] > 0.1


def test_converting_drives_need_three_frequencies_and_whole_inputs():
    port = np.array([0.21, 0.2, 0.19])
    drive = np.array([2.5, 2.4, 2.2])
    angle = np.array([96.0, 97.0, 107.0])
    with pytest.raises(FitError, match="at least 3 frequencies"):
        model_fit.fit_converting_drives(CONVERTING[:2], drive[:2], drive[:2], angle[:2], port[:2], 2.0, 0.7, 0.18)
    with pytest.raises(FitError, match="a port amplitude a frequency"):
        model_fit.fit_converting_drives(CONVERTING, drive, drive, angle, port[:2], 2.0, 0.7, 0.18)
    with pytest.raises(FitError, match="not positive"):
        model_fit.fit_converting_drives(CONVERTING, drive, -drive, angle, port, 2.0, 0.7, 0.18)


# load tank

def side_impedance(frequency, resistance, centre, quality, load_ohm=50.0, load_farad=20e-15):
    omega = 2 * np.pi * frequency
    capacitance = quality / (2 * np.pi * centre * resistance)
    inductance = resistance / (2 * np.pi * centre * quality)
    admittance = 1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    return 1 / (admittance + 1 / load_ohm + 1j * omega * load_farad)


def test_tank_gives_back_its_resistance_centre_and_quality():
    result = model_fit.fit_tank(RF_BAND, side_impedance(RF_BAND, 83.0, 62.6e9, 7.8))
    assert result["r_o"] == pytest.approx(83.0, rel=1e-4)
    assert result["f_o"] == pytest.approx(62.6e9, rel=1e-5)
    assert result["q_o"] == pytest.approx(7.8, rel=1e-4)


def test_tank_impedance_is_the_model_tank_beside_the_load():
    for frequency in (57e9, 60e9, 64e9):
        expected = side_impedance(np.array([frequency]), 83.0, 62.6e9, 7.8)[0]
        assert model_fit.tank_impedance(frequency, 83.0, 62.6e9, 7.8) == pytest.approx(expected, rel=1e-9)
    # at its centre the tank is its resistance alone beside the 50 ohm and 20 fF of the load
    centre = model_fit.tank_impedance(62.6e9, 83.0, 62.6e9, 7.8, load_farad=0.0)
    assert centre == pytest.approx(83.0 * 50.0 / 133.0, rel=1e-9)


def test_tank_moves_with_its_centre():
    low = model_fit.fit_tank(RF_BAND, side_impedance(RF_BAND, 83.0, 55.0e9, 7.8))
    assert low["f_o"] == pytest.approx(55.0e9, rel=1e-5)


def test_tank_rejects_a_response_that_is_no_tank():
    with pytest.raises(FitError):
        model_fit.fit_tank(RF_BAND, -side_impedance(RF_BAND, 83.0, 62.6e9, 7.8))


# input shunts

def test_shunt_of_an_admittance():
    resistance, capacitance = model_fit.shunt(1e9, 1 / 100 + 2j * math.pi * 1e9 * 0.3e-12, "if")
    assert resistance == pytest.approx(100)
    assert capacitance == pytest.approx(0.3e-12)
    with pytest.raises(FitError):
        model_fit.shunt(1e9, -0.01 + 0j, "if")


# switching

def test_hard_switching_coefficient_is_four_over_pi():
    assert model_fit.switching_coefficient(1e4, 1e4) == pytest.approx(4 / math.pi, rel=1e-2)
    assert model_fit.switching_coefficient(1e-3, 1e-3) == pytest.approx(0.5e-6, rel=1e-3)


def test_switching_fit_gives_back_v_sw_and_g_sw():
    drive_i = np.array([0.25, 0.35, 0.7])
    drive_q = 1.08 * drive_i
    ratio = [0.9 * model_fit.switching_coefficient(a / 0.3, b / 0.3) for a, b in zip(drive_i, drive_q)]
    result = model_fit.fit_switching(drive_i, drive_q, ratio)
    assert result["v_sw"] == pytest.approx(0.3, rel=1e-3)
    assert result["g_sw"] == pytest.approx(0.9, rel=1e-3)


def test_switching_fit_needs_three_positive_levels():
    with pytest.raises(FitError):
        model_fit.fit_switching([0.2, 0.4], [0.2, 0.4], [0.5, 0.8])
    with pytest.raises(FitError):
        model_fit.fit_switching([0.2, 0.3, 0.4], [0.2, 0.3, 0.4], [0.5, 0.0, 0.8])


def test_compression_fit_gives_back_v_c():
    amplitude = np.array([0.01, 0.05, 0.1, 0.2])
    fundamental = [0.11 * 0.14 * model_fit.describing_function(a / 0.14) for a in amplitude]
    assert model_fit.fit_compression(amplitude, fundamental, 0.11)["v_c"] == pytest.approx(0.14, rel=1e-4)
    with pytest.raises(FitError):
        model_fit.fit_compression([0.01], [0.001], 0.11)


def test_drives_at_their_centres():
    drives = {"a_i": 2.0, "f_i": 25e9, "q_i": 3.0, "a_q": 1.5, "f_q": 35e9, "q_q": 3.0}
    drive_i, drive_q, _ = model_fit.drives_at(drives, 25e9)
    assert drive_i == pytest.approx(2.0)
    assert model_fit.drives_at(drives, 35e9)[1] == pytest.approx(1.5)


def test_describing_function_of_tanh():
    assert model_fit.describing_function(1e-3) == pytest.approx(1e-3, rel=1e-5)
    assert model_fit.describing_function(1e4) == pytest.approx(4 / math.pi, rel=1e-3)


# tones of a record

def uniform_record(stop, step=0.25e-12):
    return np.arange(0.0, stop + step / 2, step)


def test_tone_amplitude_and_phase():
    time = uniform_record(1e-9)[:-1]
    values = 0.3 * np.cos(2 * np.pi * 59e9 * time + 0.4) + 0.1 * np.cos(2 * np.pi * 30e9 * time)
    amplitude = model_fit.tone(time, values, 59e9)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-6)
    assert np.angle(amplitude) == pytest.approx(0.4, abs=1e-6)


def test_tone_rejects_a_part_cycle_and_uneven_steps():
    time = uniform_record(1e-9)[:-1]
    with pytest.raises(FitError):
        model_fit.tone(time, np.cos(2 * np.pi * 59.5e9 * time), 59.25e9)
    uneven = time.copy()
    uneven[10] += 0.1e-12
    with pytest.raises(FitError):
        model_fit.tone(uneven, np.cos(2 * np.pi * 59e9 * uneven), 59e9)


def test_settled_tone_catches_growth_and_truncation():
    window = 20 / 29.5e9
    time = uniform_record(0.5e-9 + window)
    steady = 0.2 * np.cos(2 * np.pi * 61.95e9 * time)
    assert abs(model_fit.settled_tone(time, steady, 61.95e9, window)) == pytest.approx(0.2, rel=1e-3)
    growing = steady * (1 + 0.05 * time / window)
    with pytest.raises(FitError, match="unsettled"):
        model_fit.settled_tone(time, growing, 61.95e9, window)
    with pytest.raises(FitError, match="truncated"):
        model_fit.settled_tone(time[: len(time) // 3], steady[: len(time) // 3], 61.95e9, window)


# block records

def test_missing_and_garbled_records_fail(tmp_path):
    rows = "".join(f" {k}e-12 1.0\n" for k in range(4))
    with pytest.raises(MeasurementError, match="cannot read"):
        model_blocks.read_columns(tmp_path / "none.txt", ["time", "id"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time id\n" + rows + " 5e-12 x\n")
    with pytest.raises(MeasurementError, match="not a number"):
        model_blocks.read_columns(garbled, ["time", "id"])
    short = tmp_path / "short.txt"
    short.write_text(" time id\n" + rows + " 5e-12\n")
    with pytest.raises(MeasurementError, match="columns"):
        model_blocks.read_columns(short, ["time", "id"])
    missing = tmp_path / "missing.txt"
    missing.write_text(" time vd\n" + rows)
    with pytest.raises(MeasurementError, match="no id column"):
        model_blocks.read_columns(missing, ["time", "id"])
    truncated = tmp_path / "truncated.txt"
    truncated.write_text(" time id\n 0.0 1.0\n")
    with pytest.raises(MeasurementError, match="only 1 rows"):
        model_blocks.read_columns(truncated, ["time", "id"])


def test_top_instances_tie_gnd_to_ground():
    lines = model_blocks.top_instances()
    assert any(line.startswith("xcore ") for line in lines)
    assert all(" gnd" not in f" {line} " for line in lines)


def test_top_instances_hold_enable_high():
    lines = model_blocks.top_instances()
    enable = [line for line in lines if line.startswith("xen ")]
    assert len(enable) == 1
    assert enable[0].split()[3] == "vsup"
    assert all(" en " not in f" {line} " for line in lines)
