"""Ranks the kit's Liberty views by the delays of the cells that a netlist instantiates.

python3 -m klover.liberty_views NETLIST.v LIBERTY_FOLDER
"""
import re
import sys
from collections import Counter
from pathlib import Path

CELL_PREFIX = "sky130_fd_sc_hd__"
INSTANCE = re.compile(rf"^\s*({CELL_PREFIX}\w+)\s+\S+\s*\(", re.MULTILINE)
CELL = re.compile(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)\s*\{', re.MULTILINE)
DELAY_TABLE = re.compile(r"\b(cell_rise|cell_fall)\s*\([^)]*\)\s*\{(.*?)\}", re.DOTALL)
VALUES = re.compile(r"values\s*\((.*?)\)\s*;", re.DOTALL)


class LibertyError(ValueError):
    pass


def used_cells(netlist_text):
    """Instance count of each kit cell in a gate-level netlist."""
    counts = Counter(INSTANCE.findall(netlist_text))
    if not counts:
        raise LibertyError("the netlist instantiates no kit cell")
    return counts


def table_entries(table_text):
    """The first entry (fastest input slew, lightest load) and the middle entry of a delay table, in ns."""
    match = VALUES.search(table_text)
    if not match:
        raise LibertyError("a delay table has no values")
    rows = re.findall(r'"([^"]*)"', match[1])
    if not rows:
        raise LibertyError("a delay table's values are not quoted rows")
    first, middle = rows[0].split(","), rows[len(rows) // 2].split(",")
    try:
        return float(first[0]), float(middle[len(middle) // 2])
    except ValueError:
        raise LibertyError(f"a delay row is not numbers: {rows[len(rows) // 2]!r}") from None


def cell_delays(liberty_text, names):
    """Means of the first and of the middle delay entries over every arc of each named cell that has arcs."""
    starts = [(match.start(), match[1]) for match in CELL.finditer(liberty_text)]
    delays = {}
    for index, (start, name) in enumerate(starts):
        if name not in names:
            continue
        end = starts[index + 1][0] if index + 1 < len(starts) else len(liberty_text)
        tables = DELAY_TABLE.findall(liberty_text[start:end])
        if tables:
            entries = [table_entries(body) for _, body in tables]
            delays[name] = tuple(sum(column) / len(entries) for column in zip(*entries))
    return delays


def mean_delay(liberty_text, counts):
    """Instance-weighted means of the first and middle entries over the cells that have timing arcs."""
    delays = cell_delays(liberty_text, set(counts))
    if not delays:
        raise LibertyError("no used cell has a delay table in this view")
    weight = sum(counts[name] for name in delays)
    first = sum(delays[name][0] * counts[name] for name in delays) / weight
    middle = sum(delays[name][1] * counts[name] for name in delays) / weight
    return (first, middle), sorted(delays)


def rank(netlist, folder):
    counts = used_cells(Path(netlist).read_text())
    views = sorted(path for path in Path(folder).glob(f"{CELL_PREFIX}*.lib") if "ccsnoise" not in path.name)
    if not views:
        raise LibertyError(f"no Liberty view in {folder}")
    results, timed = [], None
    for view in views:
        delay, cells = mean_delay(view.read_text(), counts)
        if timed is not None and cells != timed:
            raise LibertyError(f"{view.name} times other cells than the views before it")
        timed = cells
        results.append((delay, view.name))
    return results, timed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m klover.liberty_views NETLIST.v LIBERTY_FOLDER", file=sys.stderr)
        return 2
    try:
        results, cells = rank(*argv)
    except (OSError, LibertyError) as error:
        print(f"liberty_views: {error}", file=sys.stderr)
        return 1
    # hold paths are short and lightly loaded, so the fast view is ranked on the first entries
    print(f"{len(cells)} cell types with timing arcs; mean delay in ps")
    print(f"{'first':>9}  {'middle':>9}  view")
    for (first, middle), name in sorted(results):
        print(f"{first * 1e3:9.1f}  {middle * 1e3:9.1f}  {name}")
    print(f"fastest = {min(results, key=lambda row: row[0][0])[1]}")
    print(f"slowest = {max(results, key=lambda row: row[0][1])[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
