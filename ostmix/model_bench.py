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


def lo_port_amplitude(port_impedance, plo_dbm):
    """Peak voltage at the lo port from the 50 ohm LO source of sources.sp."""
    return blocks.lo_source_amplitude(plo_dbm) * abs(port_impedance / (port_impedance + 50.0))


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
                   **{name: drives[name] for name in ("a_i", "f_i", "q_i", "a_q", "f_q", "q_q")},
                   "r_o": tank["r_o"], "f_o": tank["f_o"], "q_o": tank["q_o"]},
        "lo_impedance": lo_impedance,
        # the model's own drives at fLO, so that the model converts as the switching fit assumed
        "drives": fit.drives_at(drives, blocks.F_LO),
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
    steered = abs(blocks.at_frequency(frequency, current, blocks.F_IF_SWITCHING))

    amplitudes, fundamentals = [], []
    for k in range(len(blocks.IF_LEVELS_DBM)):
        time, current_k, base_k = blocks.read_columns(folder / f"compression_{k}.txt", ["time", "id", "vb"])
        last = time >= time[-1] - 1e-9 + 1e-15
        amplitudes.append(abs(fit.tone(time[last], base_k[last], blocks.F_IF)))
        fundamentals.append(abs(fit.tone(time[last], current_k[last], blocks.F_IF)))
    compression = fit.fit_compression(amplitudes, fundamentals, gm_if)
    return {"gm_if": gm_if, "v_c": compression["v_c"], "steered": steered, "compression_fit_db": compression["rms_db"]}


def switching(folder_of, rest, pair):
    """v_sw and g_sw from the mixer in place at each LO level."""
    frequency_rf, side = rest["side"]
    usb = 2 * blocks.F_LO + blocks.F_IF_SWITCHING
    side_usb = np.interp(usb, frequency_rf, np.abs(side))
    source = blocks.source_amplitude(-30)
    window = 10 / blocks.F_LO

    drive_i, drive_q, angle = rest["drives"]
    drives_i, drives_q, ratios = [], [], []
    for plo_dbm in blocks.LO_LEVELS_DBM:
        time, output = blocks.read_columns(folder_of(plo_dbm) / "in_place.txt", ["time", "vd"])
        amplitude = abs(fit.settled_tone(time, output, usb, 2 * window))
        current = amplitude / side_usb
        # the USB carries half of the switching function's 2fLO term times the steered current
        ratios.append(2 * current / (pair["steered"] * source))
        port = lo_port_amplitude(rest["lo_impedance"], plo_dbm)
        drives_i.append(drive_i * port)
        drives_q.append(drive_q * port)
    result = fit.fit_switching(drives_i, drives_q, ratios, angle)
    return {"v_sw": result["v_sw"], "g_sw": result["g_sw"], "switching_fit_db": result["rms_db"]}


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

    def folder_of(plo_dbm):
        return folder / f"in_place_{plo_dbm:+d}dbm"

    # The block runs share no state, so they go four at a time, each on one thread, longest
    # first. The conversion bench is the transistor side of the agreement row, which holds at
    # typical alone, so it runs there and nowhere else.
    runs = [(folder_of(plo_dbm), "in_place", blocks.deck_in_place(header, netlist, plo_dbm))
            for plo_dbm in blocks.LO_LEVELS_DBM]
    runs += [(folder / "at_rest", "ac", blocks.deck_ac(header, netlist)),
             (folder / "if_pair", "if_pair", blocks.deck_if_pair(header, netlist))]
    if corner == TYPICAL:
        runs.insert(0, (folder / "conversion", "conversion", blocks.deck_conversion(header, netlist)))
    with ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
        started = {run[0].name: pool.submit(blocks.run, *run) for run in runs}
    printed = {name: result.result() for name, result in started.items()}
    values = printed["at_rest"]

    rest = at_rest(folder / "at_rest")
    pair = if_pair(folder / "if_pair")
    quads = switching(folder_of, rest, pair)

    params = dict(rest["params"], gm_if=pair["gm_if"], v_c=pair["v_c"], v_sw=quads["v_sw"], g_sw=quads["g_sw"],
                  v_os=0.0, i_sw_os=0.0, i_vcc=values["supply_a"], r_iref=values["iref_v"] / 100e-6)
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
    figures |= rest["fit_db"] | {"compression_fit_db": pair["compression_fit_db"],
                                 "switching_fit_db": quads["switching_fit_db"]}

    if corner == TYPICAL:
        transistor = spectrum.conversion(str(folder / "conversion"))["gain_db"]
        figures |= {"transistor_gain_db": transistor, "agreement_db": abs(gain - transistor)}

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name in ("gm_if", "v_c", "v_sw", "g_sw", "f_o", "q_o", "r_o"):
        print(f"param_{name} = {params[name]:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, fit.FitError, model_sim.ModelError, spectrum.MeasurementError) as error:
        print(f"ostmix.model_bench: {error}", file=sys.stderr)
        sys.exit(1)
