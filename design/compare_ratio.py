"""The 8 uA to 1 uA ratio error of the extracted macro against the core-only converter, at each corner.

    python3 design/compare_ratio.py CORE_ONLY_RUNS MACRO_RUNS

Each folder is the --out of `signoff sim ... ratio`, holding spec/ratio/CORNER/command.log.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lakelight.decks import figures  # noqa: E402

FIGURE = "ratio_error_signed_pct"
LIMIT_POINTS = 0.01


class CompareError(Exception):
    pass


def errors(folder):
    """The signed ratio error of each corner's run, by corner."""
    found = {}
    for log in sorted(Path(folder).glob("spec/ratio/*/command.log")):
        values = [value for name, value in figures(log) if name == FIGURE]
        if len(values) != 1:
            raise CompareError(f"{log}: {len(values)} values of {FIGURE} where one was expected")
        found[log.parent.name] = values[0]
    if not found:
        raise CompareError(f"{folder}: no ratio run")
    return found


def compare(core_only, macro):
    """Rows of (corner, core-only error, macro error, difference in points); the corners must agree."""
    if set(core_only) != set(macro):
        raise CompareError(f"the runs cover other corners: {sorted(core_only)} and {sorted(macro)}")
    return [(corner, core_only[corner], macro[corner], macro[corner] - core_only[corner]) for corner in sorted(macro)]


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.split("\n\n")[1].strip())
    try:
        rows = compare(errors(sys.argv[1]), errors(sys.argv[2]))
    except CompareError as error:
        sys.exit(f"compare: {error}")
    print("corner  core-only %  macro %  difference (points)")
    for corner, alone, whole, difference in rows:
        print(f"{corner:6}  {alone:11.5f}  {whole:7.5f}  {difference:+.5f}")
    worst = max(abs(row[3]) for row in rows)
    print(f"worst difference {worst:.5f} points, limit {LIMIT_POINTS}")
    if worst > LIMIT_POINTS:
        sys.exit(1)


if __name__ == "__main__":
    main()
