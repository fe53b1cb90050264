"""The model beside the extracted transistors across the RF band, from signoff sim runs."""

import argparse
import math
import os
import sys

from ostmix import model_sim
from ostmix.crossings import TableError, pick, read_log
from ostmix.spectrum import MeasurementError

F_IF = 1e9
LOW_LO_DBM = -3
HEADER = "corner,rf_ghz,flo_ghz,transistor_db,model_db,error_db,transistor_lo_minus_3dbm_db"


def transistor_gains(figures, corners, frequencies):
    """{(corner, fLO): (gain at the bench's LO, gain at LO -3 dBm)}, None where a run is missing."""
    gains = {}
    for corner in corners:
        runs = figures.get(("conversion", corner), {})
        for flo in frequencies:
            found = []
            for wanted in ([f"flo={flo:g}"], [f"flo={flo:g}", f"plo_dbm={LOW_LO_DBM}"]):
                condition = pick(runs, wanted, f"conversion at {corner} {' '.join(wanted)}")
                # the bench's own LO level is the run with no LO setting
                if condition is not None and len(wanted) == 1 and any(word.startswith("plo_dbm=") for word in condition):
                    condition = None
                value = runs[condition].get("gain_db") if condition is not None else None
                found.append(value)
            gains[corner, flo] = tuple(found)
    return gains


def check_model_runs(figures, corners):
    """Fail unless the model bench printed its figures at every corner."""
    missing = [corner for corner in corners if "gain_db" not in figures.get(("model", corner), {}).get((), {})]
    if missing:
        raise TableError(f"the model bench printed no figures at {', '.join(missing)}")


def model_gains(folder, corners, frequencies, osdi, runs_folder):
    """{(corner, fLO): model gain}, from the parameters that the model bench fitted at each corner."""
    gains = {}
    for corner in corners:
        params = model_sim.read_params(os.path.join(folder, corner, "model_params.json"))
        runs = model_sim.RunFolders(os.path.join(runs_folder, corner))
        for flo in frequencies:
            gains[corner, flo] = model_sim.run_point(runs.next(), params, osdi, flo=flo)["gain_db"]
    return gains


def number_cell(value, digits=2):
    return "missing" if value is None else f"{value:.{digits}f}"


def compare(transistors, models, limit):
    """Rows (corner, fLO, transistors, model, error, transistors at LO -3 dBm), and what failed."""
    rows, failures = [], []
    for (corner, flo), (gain, low) in transistors.items():
        model = models.get((corner, flo))
        error = model - gain if model is not None and gain is not None else None
        rf_ghz = (2 * flo + F_IF) / 1e9
        where = f"{corner} {rf_ghz:g} GHz"
        if gain is None:
            failures.append(f"{where}: no transistor gain")
        if model is None:
            failures.append(f"{where}: no model gain")
        if low is None:
            failures.append(f"{where}: no transistor gain at LO {LOW_LO_DBM} dBm")
        elif low < 0:
            failures.append(f"{where}: {low:.2f} dB at LO {LOW_LO_DBM} dBm, under 0 dB")
        if error is not None and abs(error) > limit:
            failures.append(f"{where}: model error {error:+.2f} dB, over {limit:g} dB")
        rows.append((corner, flo, gain, model, error, low))
    return rows, failures


def table(rows):
    lines = [f"| corner | RF GHz | transistors dB | model dB | error dB | transistors at LO {LOW_LO_DBM} dBm, dB |",
             "|---|---|---|---|---|---|"]
    for corner, flo, gain, model, error, low in rows:
        error_text = "missing" if error is None else f"{error:+.2f}"
        lines.append(f"| {corner} | {(2 * flo + F_IF) / 1e9:g} | {number_cell(gain)} | {number_cell(model)} | "
                     f"{error_text} | {number_cell(low)} |")
    return "\n".join(lines)


def csv_text(rows, generated_by):
    lines = [f"# {generated_by}", HEADER]
    for corner, flo, gain, model, error, low in rows:
        if None in (gain, model, error, low):
            raise TableError(f"{corner} {flo / 1e9:g} GHz: a figure is missing, so no CSV is written")
        lines.append(f"{corner},{(2 * flo + F_IF) / 1e9:g},{flo / 1e9:g},{gain:.4f},{model:.4f},{error:.4f},{low:.4f}")
    return "\n".join(lines) + "\n"


def frequency_list(text):
    try:
        values = [float(word) for word in text.split(",") if word]
    except ValueError:
        raise TableError(f"--flo {text!r} is not a list of numbers")
    if not values or any(not math.isfinite(value) or value <= 0 for value in values):
        raise TableError(f"--flo {text!r} needs positive frequencies in Hz")
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m ostmix.band_check", description=__doc__)
    parser.add_argument("log", help="signoff sim log of the conversion bench at each fLO")
    parser.add_argument("--model-log", required=True, help="signoff sim log of the model bench at the same corners")
    parser.add_argument("--params", required=True, help="folder that holds CORNER/model_params.json")
    parser.add_argument("--osdi", required=True, help="the compiled model")
    parser.add_argument("--runs", required=True, help="folder for the model's runs")
    parser.add_argument("--corners", required=True, help="comma-separated corners")
    parser.add_argument("--flo", required=True, help="comma-separated LO frequencies in Hz")
    parser.add_argument("--limit", type=float, default=0.5, help="largest model error allowed, dB")
    parser.add_argument("--csv", help="CSV to write when every figure is there")
    parser.add_argument("--commit", default="", help="the commit that the runs were made at, for the CSV")
    arguments = parser.parse_args(argv)

    try:
        corners = [corner for corner in arguments.corners.split(",") if corner]
        if not corners:
            raise TableError("no corners given")
        frequencies = frequency_list(arguments.flo)
        try:
            with open(arguments.log) as handle:
                figures, _ = read_log(handle)
        except OSError as error:
            raise TableError(f"cannot read {arguments.log}: {error.strerror}")
        transistors = transistor_gains(figures, corners, frequencies)
        try:
            with open(arguments.model_log) as handle:
                check_model_runs(read_log(handle)[0], corners)
        except OSError as error:
            raise TableError(f"cannot read {arguments.model_log}: {error.strerror}")
        models = model_gains(arguments.params, corners, frequencies, arguments.osdi, arguments.runs)
    except (TableError, model_sim.ModelError, MeasurementError) as error:
        print(f"ostmix.band_check: {error}", file=sys.stderr)
        return 1

    rows, failures = compare(transistors, models, arguments.limit)
    print(table(rows))
    # The CSV is written whenever every figure is there, a point over the limit included,
    # since the datasheet plots what was measured.
    if arguments.csv:
        generated_by = "written by make band-check (python3 -m ostmix.band_check)"
        if arguments.commit:
            generated_by += f" at commit {arguments.commit}"
        try:
            text = csv_text(rows, generated_by)
        except TableError as error:
            failures.append(str(error))
        else:
            with open(arguments.csv, "w") as handle:
                handle.write(text)
    for failure in failures:
        print(f"ostmix.band_check: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
