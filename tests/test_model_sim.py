import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ostmix import model_blocks, model_sim
from ostmix.model_sim import ModelError, gain_ripple_db, lo_1db_dbm, model_card
from ostmix.spectrum import amplitude_of_dbm, read_record

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "model"
HARD_SWITCHING = json.loads((CASES / "hard_switching.json").read_text())


# model card

def test_card_sets_every_parameter_of_the_model():
    declared = re.findall(r"parameter real (\w+)", (ROOT / "model" / "ostmix.va").read_text())
    assert sorted(declared) == sorted(model_sim.PARAMETERS)

    card = model_card(HARD_SWITCHING)
    assert card.startswith(".model ostmix_fit ostmix_va(")
    for name in model_sim.PARAMETERS:
        assert len(re.findall(rf"\b{name}=", card)) == 1, name


def test_offsets_may_be_negative():
    card = model_card(HARD_SWITCHING | {"v_os": -2e-3, "i_sw_os": -1e-5})
    assert "v_os=-0.002" in card and "i_sw_os=-1e-05" in card


@pytest.mark.parametrize("change, message", [
    ({"r_o": None}, "missing model parameters: r_o"),
    ({"r_out": 150.0}, "unknown model parameters: r_out"),
    ({"gm_if": math.nan}, "gm_if is not finite"),
    ({"f_o": math.inf}, "f_o is not finite"),
    ({"v_sw": -0.2}, "v_sw must be positive"),
    ({"q_o": 0.0}, "q_o must be positive"),
    ({"c_lo": -1e-15}, "c_lo must not be negative"),
    ({"g_sw": "0.7"}, "g_sw is not a number"),
])
def test_card_rejects_bad_parameters(change, message):
    params = dict(HARD_SWITCHING)
    for name, value in change.items():
        if value is None:
            del params[name]
        else:
            params[name] = value
    with pytest.raises(ModelError, match=message):
        model_card(params)


# sweep figures

def test_ripple_is_highest_less_lowest_gain():
    band = [(57.0, 5.0), (58.0, 6.2), (60.0, 6.8), (62.0, 6.5), (64.0, 4.9)]
    assert gain_ripple_db(band) == pytest.approx(1.9)
    assert gain_ripple_db(list(reversed(band))) == pytest.approx(1.9)


def test_lo_power_for_1db_is_interpolated():
    # peak 6.2 dB at -1 dBm, so the 5.2 dB threshold is 0.8 of the way from -4 to -3 dBm
    sweep = [(-6.0, 0.0), (-5.0, 2.0), (-4.0, 4.0), (-3.0, 5.5), (-2.0, 6.0), (-1.0, 6.2), (0.0, 6.0)]
    assert lo_1db_dbm(sweep) == pytest.approx(-3.2)


def test_hard_switching_limit_of_the_model():
    # already hard at v_sw = 3 mV, so the limit is the gain itself; at 1 V the switches are soft
    # and the limit lies above it by the ratio of their 2fLO coefficients
    assert model_sim.switching_limit(HARD_SWITCHING, 4.04) == pytest.approx(4.04, abs=0.02)
    soft = HARD_SWITCHING | {"v_sw": 1.0}
    assert model_sim.switching_limit(soft, 4.04) > 4.04 + 10.0


def test_lo_power_for_1db_against_the_hard_switching_limit():
    # still rising at the sweep's end, so the peak is the limit of 6.5 dB, and 5.5 dB is met at -3.375 dBm
    sweep = [(-6.0, 0.0), (-5.0, 3.0), (-4.0, 5.0), (-3.0, 5.8), (-2.0, 6.1)]
    assert lo_1db_dbm(sweep, limit=6.5) == pytest.approx(-3.375)
    assert lo_1db_dbm(sweep, limit=5.0) == pytest.approx(-4.0 + 0.1 / 0.8)


@pytest.mark.parametrize("sweep, message", [
    ([(-6.0, 0.0), (-5.0, 3.0), (-4.0, 5.0), (-3.0, 5.8), (-2.0, 6.1)], "still rises at LO -2 dBm"),
    ([(-6.0, 5.5), (-5.0, 6.0), (-4.0, 6.2), (-3.0, 6.1)], "already within 1 dB"),
    ([(-6.0, 0.0), (-4.0, 5.0), (-5.0, 6.0), (-3.0, 5.8)], "not rising"),
    ([(-6.0, 0.0)], "at least two points"),
])
def test_lo_power_for_1db_fails_when_undecided(sweep, message):
    with pytest.raises(ModelError, match=message):
        lo_1db_dbm(sweep)


def test_two_tone_products_are_read_at_their_own_bins(tmp_path):
    period = model_sim.TWO_TONE_PERIOD
    tones = [(59.99e9, -20.0), (60.01e9, -21.0), (59.97e9, -60.0), (60.03e9, -66.0)]
    rng = np.random.default_rng(5)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5e-12, 1.0e-12, int(3 * period / 0.5e-12)))))
    time = np.append(time[time < 3 * period - 0.5e-12], 3 * period)
    differential = sum(amplitude_of_dbm(dbm, 100.0) * np.cos(2 * np.pi * frequency * time + 0.7)
                       for frequency, dbm in tones)
    rows = np.column_stack((time, 1.2 + differential / 2, 1.2 - differential / 2))
    np.savetxt(tmp_path / "rf_0.txt", rows, fmt="%.12e", header="time v(rf_p) v(rf_n)", comments=" ")
    (tmp_path / "stimulus.txt").write_text(model_sim.stimulus_text(29.5e9, -30.0, two_tone=True))

    powers = model_sim.two_tone_powers(tmp_path)
    assert powers["tone_low_dbm"] == pytest.approx(-20.0, abs=0.02)
    assert powers["tone_high_dbm"] == pytest.approx(-21.0, abs=0.02)
    assert powers["im3_low_dbm"] == pytest.approx(-60.0, abs=0.05)
    assert powers["im3_high_dbm"] == pytest.approx(-66.0, abs=0.05)
    assert powers["if_dbm"] == -30.0


# the model in ngspice

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    path = tmp_path_factory.mktemp("model") / "ostmix.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "ostmix.va"), "-o", str(path)], check=True,
                   capture_output=True)
    return path


def test_hard_switching_gain_by_hand(osdi, tmp_path):
    # The IF port is 10 Mohm, so the pair sees the source's open-circuit 2 aif, and v_c = 100 V
    # keeps it linear. The drive sections sit at 29.5 GHz / 1.1805 and 29.5 GHz x 1.1805 with
    # q = 3, so at fLO they are 45 degrees either side and the drives are in quadrature. The
    # 0.22 V of LO drive over v_sw = 3 mV makes tanh(v_i/v_sw) tanh(v_q/v_sw)
    # a +-1 square wave at 2 fLO, whose fundamental is 4/pi. The USB current is then
    # g_sw gm_if (2 aif) (4/pi)/2, and half of it in each side's 25 ohm (the tank's 50 ohm beside
    # the PA driver's 50 ohm, with 100 fF and 20 fF resonating at 60 GHz) makes V_usb = i_usb 25 ohm
    # differential. Against the available aif^2/200 the gain is (4/pi g_sw gm_if 25 ohm)^2, 4.04 dB.
    params = HARD_SWITCHING
    c_tank = params["q_o"] / (2 * math.pi * params["f_o"] * params["r_o"])
    l_tank = params["r_o"] / (2 * math.pi * params["f_o"] * params["q_o"])
    assert 1 / (2 * math.pi * math.sqrt(l_tank * (c_tank + 20e-15))) == pytest.approx(60e9, rel=1e-4)

    expected = 20 * math.log10(4 / math.pi * params["g_sw"] * params["gm_if"] * params["a_if"] * 25.0)
    result = model_sim.run_point(tmp_path, params, osdi)
    assert result["gain_db"] == pytest.approx(expected, abs=0.1)
    assert expected == pytest.approx(4.04, abs=0.01)


def test_broken_model_fails_the_run(tmp_path):
    broken = tmp_path / "broken.osdi"
    broken.write_text("not a library\n")
    with pytest.raises(ModelError, match="ngspice failed"):
        model_sim.run_point(tmp_path / "run", HARD_SWITCHING, broken)


# enable

def supply_and_output(osdi, folder, en):
    """Supply current and largest differential output of the hard-switching model with en on a node."""
    deck = model_sim.deck_text(HARD_SWITCHING, str(osdi), 29.5e9, 0, -30, False)
    assert "iref vcc ostmix_fit" in deck
    deck = deck.replace("iref vcc ostmix_fit", f"iref {en} ostmix_fit")
    deck = deck.replace(".save v(rf_p) v(rf_n)", ".save v(rf_p) v(rf_n) i(vsup)")
    deck = deck.replace("wrdata rf_0.txt v(rf_p) v(rf_n)",
                        "wrdata rf_0.txt v(rf_p) v(rf_n)\nmeas tran isup avg i(vsup) from=4n to=6n\nprint isup")
    values = model_blocks.run(folder, "model", deck)
    time, output = read_record(folder / "rf_0.txt")
    return -values["isup"], float(np.max(np.abs(output[time > 2e-9])))


def test_enable_low_stops_conversion_and_draws_the_standby_current(osdi, tmp_path):
    on_current, on_output = supply_and_output(osdi, tmp_path / "on", "vcc")
    off_current, off_output = supply_and_output(osdi, tmp_path / "off", "0")
    assert on_output > 0.01
    assert off_output < 1e-6
    assert on_current - off_current == pytest.approx(HARD_SWITCHING["i_vcc"] - HARD_SWITCHING["i_off"], rel=1e-4)
    # the rest of the supply current is the bench's 100 uA reference and its 1 Mohm shunt
    reference = off_current - HARD_SWITCHING["i_off"]
    assert 100e-6 < reference < 105e-6


def test_enable_switches_at_half_the_supply(osdi, tmp_path):
    params = HARD_SWITCHING
    deck = model_sim.deck_text(params, str(osdi), 29.5e9, 0, -30, False)
    half = model_sim.VDD / 2
    currents = []
    for name, level in (("below", half - 0.2), ("above", half + 0.2)):
        text = deck.replace("iref vcc ostmix_fit", f"iref en_level ostmix_fit\nvlevel en_level 0 {level:g}")
        text = text.replace(".save v(rf_p) v(rf_n)", ".save v(rf_p) v(rf_n) i(vsup)")
        text = text.replace("wrdata rf_0.txt v(rf_p) v(rf_n)",
                            "wrdata rf_0.txt v(rf_p) v(rf_n)\nmeas tran isup avg i(vsup) from=4n to=6n\nprint isup")
        currents.append(-model_blocks.run(tmp_path / name, "model", text)["isup"])
    assert currents[0] < 1e-3
    assert currents[1] > params["i_vcc"]
