"""Table of the mixer's figures at each corner and LO level, from the output of signoff sim."""

import argparse
import sys
import tomllib

from ostmix.crossings import TableError, number, pick, read_log, setting

DIGITS = {"_db": 2, "_dbm": 2, "_v": 3, "_mv": 1}


class Column:
    """BENCH.FIGURE, with @NAME=VALUE settings of its run and :ROW for the row that limits it."""

    def __init__(self, text, limits):
        where = f"column {text!r}"
        text, _, row = text.partition(":")
        figure, *self.settings = text.split("@")
        for item in self.settings:
            setting(item, where)
        if figure.count(".") != 1 or not all(figure.split(".")):
            raise TableError(f"{where}: {figure!r} is not BENCH.FIGURE")
        self.bench, self.name = figure.split(".")
        self.row = row or None
        self.minimum = self.maximum = None
        if self.row:
            self.limit_from(limits, where)

    def limit_from(self, limits, where):
        if self.row not in limits:
            raise TableError(f"{where}: no row {self.row} in the limits files")
        entry = limits[self.row]
        if entry.get("figure", "").split(".")[-1] != self.name:
            raise TableError(f"{where}: row {self.row} limits {entry.get('figure')}, not {self.name}")

        # The column must run where the row is judged, the stress at 3.6 V for example.
        own = dict(setting(item, where) for item in self.settings)
        for key, value in entry.get("at", {}).items():
            if isinstance(value, list) or own.get(key) != float(value):
                raise TableError(f"{where}: row {self.row} is judged at {key}={value}")
        self.minimum = entry.get("min")
        self.maximum = entry.get("max")
        if self.minimum is None and self.maximum is None:
            raise TableError(f"{where}: row {self.row} has neither min nor max")

    def text(self, value):
        digits = next((count for suffix, count in DIGITS.items() if self.name.endswith(suffix)), None)
        return f"{value:.{digits}f}" if digits is not None else f"{value:.4g}"

    def miss(self, value):
        """How the value misses the column's limit, or ""."""
        if self.minimum is not None and value < self.minimum:
            return f"under {self.minimum:g}"
        if self.maximum is not None and value > self.maximum:
            return f"over {self.maximum:g}"
        return ""


def read_limits(paths):
    limits = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except OSError as error:
            raise TableError(f"cannot read {path}: {error.strerror}")
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}")
        for entry in data.get("spec", []):
            limits[entry.get("name")] = entry
    return limits


def read_logs(paths):
    lines = []
    for path in paths:
        try:
            with open(path) as handle:
                lines.extend(handle.readlines())
        except OSError as error:
            raise TableError(f"cannot read {path}: {error.strerror}")
    failed = {}
    figures, _ = read_log(lines, failed)
    return figures, failed


def measure(figures, failed, columns, corners, parameter, levels):
    """The value of every column at each corner and level, None where there is none, and why."""
    values = {}
    missing = []
    for corner in corners:
        for level in levels:
            for column in columns:
                where = f"{column.bench}.{column.name} at {corner}, {parameter}={level:g}"
                runs = figures.get((column.bench, corner), {})
                condition = pick(runs, column.settings + [f"{parameter}={level}"], where)
                value = None
                if condition is None:
                    missing.append(f"{where}: not run")
                elif (column.bench, corner, condition) in failed:
                    missing.append(f"{where}: failed, {failed[(column.bench, corner, condition)]}")
                elif runs[condition].get(column.name) is None:
                    missing.append(f"{where}: no {column.name} printed")
                else:
                    value = runs[condition][column.name]

                # A bench that prints its LO level shows whether the level reached the deck.
                printed = runs.get(condition, {}).get("lo_dbm") if condition else None
                if printed is not None and abs(printed - level) > 1e-6:
                    raise TableError(f"{where}: the bench printed lo_dbm={printed:g}")
                values[(corner, level, column.name)] = value
    return values, missing


def table(values, columns, corners, levels):
    header = ["corner", "LO dBm"] + [column.name for column in columns]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    misses = []
    for corner in corners:
        for level in levels:
            cells = [corner, f"{level:+g}" if level else "0"]
            for column in columns:
                value = values[(corner, level, column.name)]
                if value is None:
                    cells.append("missing")
                    continue
                cell = column.text(value)
                if miss := column.miss(value):
                    cell += f", {miss}, not met"
                    misses.append(f"{column.name} at {corner}, LO {level:g} dBm: {cell}")
                cells.append(cell)
            lines.append("| " + " | ".join(cells) + " |")
    return lines, misses


def write_csv(path, values, columns, corners, levels, generated):
    lines = [f"# Generated by {generated}. Do not edit by hand.",
             ",".join(["corner", "lo_dbm"] + [column.name for column in columns])]
    for corner in corners:
        for level in levels:
            lines.append(",".join([corner, f"{level:g}"]
                                  + [f"{values[(corner, level, column.name)]:.6g}" for column in columns]))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="+", help="output of signoff sim")
    parser.add_argument("--columns", required=True,
                        help="BENCH.FIGURE[@NAME=VALUE...][:ROW], with commas between them")
    parser.add_argument("--limits", action="append", default=[], help="limits file that holds the rows named")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--at", required=True, help="NAME=VALUES, the swept parameter and its levels")
    parser.add_argument("--csv", help="CSV of the figures to write, when none is missing")
    parser.add_argument("--generated", help="what made the CSV, for its first line")
    arguments = parser.parse_args(argv)

    try:
        if arguments.csv and not arguments.generated:
            raise TableError("--csv needs --generated")
        parameter, _, words = arguments.at.partition("=")
        levels = [number(word, f"--at {arguments.at}") for word in words.split(",") if word]
        corners = [corner for corner in arguments.corners.split(",") if corner]
        if not parameter or not levels or not corners:
            raise TableError("no corners, or no levels in --at NAME=VALUES")
        limits = read_limits(arguments.limits)
        columns = [Column(text, limits) for text in arguments.columns.split(",")]
        names = [column.name for column in columns]
        if len(set(names)) != len(names):
            raise TableError(f"two columns print the same figure: {', '.join(names)}")
        figures, failed = read_logs(arguments.log)
        values, missing = measure(figures, failed, columns, corners, parameter, levels)
    except TableError as error:
        print(f"lo_range: {error}", file=sys.stderr)
        return 1

    lines, misses = table(values, columns, corners, levels)
    print("\n".join(lines))
    for text in missing:
        print(f"lo_range: missing, {text}", file=sys.stderr)
    for text in misses:
        print(f"lo_range: not met, {text}", file=sys.stderr)
    if arguments.csv and not missing:
        write_csv(arguments.csv, values, columns, corners, levels, arguments.generated)
    return 1 if missing or misses else 0


if __name__ == "__main__":
    sys.exit(main())
