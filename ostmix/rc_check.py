"""Conversion gain with the core extracted with wire resistance, beside the capacitance-only gain."""

import argparse
import sys

from ostmix.crossings import RUN_LINE, TableError, read_log


def gains(path, corners):
    # Only the runs at the bench's own operating point count. signoff sim prints the runs at other
    # .param values (plo_dbm=-3) under the same corner, in the order they finish.
    try:
        with open(path) as handle:
            lines = [line for line in handle if not (RUN_LINE.match(line) and RUN_LINE.match(line).group(3).strip())]
        figures, _ = read_log(lines)
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}")
    found = {}
    for corner in corners:
        values = figures.get(("conversion", corner), {})
        if "gain_db" not in values:
            raise TableError(f"{path}: no conversion gain at {corner}")
        found[corner] = values["gain_db"][0]
    return found


def compare(capacitance, resistance, limit):
    """Lines of the table, and the corners whose difference is over the limit."""
    lines = ["| corner | rc gain dB | c gain dB | difference dB |", "|---|---|---|---|"]
    over = []
    for corner, c_gain in capacitance.items():
        difference = resistance[corner] - c_gain
        lines.append(f"| {corner} | {resistance[corner]:.3f} | {c_gain:.3f} | {difference:+.3f} |")
        if abs(difference) > limit:
            over.append(corner)
    return lines, over


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("capacitance_log", help="signoff sim log of the conversion bench, core extracted with capacitance only")
    parser.add_argument("resistance_log", help="the same with the core extracted with resistance")
    parser.add_argument("--corners", required=True, help="comma-separated corners")
    parser.add_argument("--limit", type=float, default=0.5, help="largest difference allowed, dB")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        if not corners:
            raise TableError("no corners given")
        capacitance = gains(args.capacitance_log, corners)
        resistance = gains(args.resistance_log, corners)
    except TableError as error:
        print(f"ostmix.rc_check: {error}", file=sys.stderr)
        return 1
    lines, over = compare(capacitance, resistance, args.limit)
    print("\n".join(lines))
    if over:
        print(f"ostmix.rc_check: difference over {args.limit} dB at {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
