"""Table of bench figures at the crossings, from the output of signoff sim."""

import argparse
import re
import sys

RUN_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (\w+=\S+(?:, \w+=\S+)*)$")
FAILED_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.+)$")
LOOKS_LIKE_RUN = re.compile(r"^\w+ \w+[ :].*=")


class TableError(Exception):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise TableError(f"{where}: {text!r} is not a number")


def read_log(lines, failed=None):
    """Return the figures of each (bench, corner) under each condition, and signoff's row lines.

    A figure that signoff printed as none is kept as None. Where a dict is given as failed, the
    runs that signoff reports as failed go into it by (bench, corner, condition), with their
    message, and stand in the figures with no values; otherwise such a line is an error.
    """
    figures = {}
    rows = []
    for count, line in enumerate(lines, 1):
        line = line.rstrip("\n")
        if line.startswith("row "):
            rows.append(line)
            continue
        match = RUN_LINE.match(line)
        broken = FAILED_LINE.match(line) if failed is not None and not match else None
        if match:
            bench, corner, condition, pairs = match.groups()
            values = {}
            for pair in pairs.split(", "):
                name, text = pair.split("=", 1)
                values[name] = None if text == "none" else number(text, f"line {count}")
            runs = figures.setdefault((bench, corner), {})
            runs.setdefault(tuple(condition.split()), {}).update(values)
        elif broken:
            bench, corner, condition, message = broken.groups()
            condition = tuple(condition.split())
            failed[(bench, corner, condition)] = message
            figures.setdefault((bench, corner), {}).setdefault(condition, {})
        elif LOOKS_LIKE_RUN.match(line):
            raise TableError(f"line {count}: cannot read {line.strip()!r}")
    if not figures:
        raise TableError("no bench figures in the log")
    return figures, rows


def setting(text, where):
    """NAME=VALUE as a name and a number, so that plo_dbm=5 and plo_dbm=5.0 are one setting."""
    if "=" not in text:
        raise TableError(f"{where}: {text!r} is not NAME=VALUE")
    name, value = text.split("=", 1)
    return name, number(value, where)


def pick(runs, wanted, where):
    """The run whose condition holds every wanted setting and the fewest others."""
    wanted = {setting(text, where) for text in wanted}
    matching = [condition for condition in runs
                if wanted <= {setting(text, where) for text in condition}]
    if not matching:
        return None
    fewest = min(len(condition) for condition in matching)
    best = [condition for condition in matching if len(condition) == fewest]
    if len(best) > 1:
        raise TableError(f"{where}: runs {' and '.join(' '.join(c) for c in best)} both match")
    return best[0]


def table(figures, columns):
    corners = []
    for _, corner in figures:
        if corner not in corners:
            corners.append(corner)

    header = ["crossing"] + [column.split(".", 1)[1] if "." in column else column for column in columns]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for corner in corners:
        cells = [corner]
        for column in columns:
            if "." not in column:
                raise TableError(f"column {column!r} is not BENCH.FIGURE")
            bench, name = column.split(".", 1)
            name, *wanted = name.split("@")
            if (bench, corner) not in figures:
                cells.append("not run")
                continue
            runs = figures[(bench, corner)]
            condition = pick(runs, wanted, f"{column} at {corner}")
            if condition is None:
                cells.append("not run")
                continue
            values = runs[condition]
            if name not in values:
                raise TableError(f"{bench} at {corner} printed no {name}")
            value = values[name]
            if value is None:
                raise TableError(f"{bench} at {corner} printed {name}=none")
            cells.append(f"{value:.4g} ({' '.join(condition)})" if condition else f"{value:.4g}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="+", help="output of signoff sim")
    parser.add_argument("--columns", required=True, help="BENCH.FIGURE or BENCH.FIGURE@NAME=VALUE, with commas between them")
    arguments = parser.parse_args(argv)

    lines = []
    try:
        for path in arguments.log:
            try:
                with open(path) as handle:
                    lines.extend(handle.readlines())
            except OSError as error:
                raise TableError(f"cannot read {path}: {error.strerror}")
        figures, rows = read_log(lines)
        print(table(figures, arguments.columns.split(",")))
        print()
        print("\n".join(rows))
    except TableError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
