"""Write doc/crossings.rst from the block benches that make crossings runs at the corner crossings.

python3 -m klover.crossings CONFIG RUNS OUTPUT --corners NAME... --benches NAME...

Each run is read from RUNS/CORNER/BENCH.log (what signoff sim printed) and from the values.csv and
table.md that it left in RUNS/CORNER/BENCH/spec. Met and missed are signoff's own verdicts. The page
is written even when a run gave nothing, and the exit status is then 1.
"""
import argparse
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

BLOCKS = {
    "bias": "ks_bias",
    "loop1": "ks_integrator1",
    "headroom": "ks_integrator1, ks_integrator2",
    "switches": "ks_integrator1",
    "noise": "ks_integrator1",
    "loop2": "ks_integrator2",
    "comparator": "ks_comparator",
    "clocks": "ks_clocks",
}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MISSING = "missing"


class CrossingsError(RuntimeError):
    pass


@dataclass
class Run:
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    problem: str = ""


def load_config(path, root):
    """Corners by name and spec rows of a signoff configuration and every file that it includes.

    A row from a limits file is a specification row, and any other a project row.
    """
    corners, rows, queue, seen = {}, [], [Path(path)], set()
    while queue:
        current = queue.pop(0)
        if current.resolve() in seen:
            raise CrossingsError(f"{current} is included twice")
        seen.add(current.resolve())
        try:
            data = tomllib.loads(current.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingsError(f"cannot read {current}: {error}") from None
        included = data.get("include", [])
        queue.extend(Path(root) / name for name in ([included] if isinstance(included, str) else included))
        corners.update((corner["name"], corner) for corner in data.get("corner", []))
        source = "specification" if current.name.endswith(".limits.toml") else "project"
        rows.extend({**row, "source": source} for row in data.get("spec", []))
    return corners, rows


def bench_rows(rows, bench):
    """Rows that a nominal run of the bench judges; mismatch rows are left to the signed-off corners."""
    return [row for row in rows if row["figure"].split(".", 1)[0] == bench and "samples" not in row]


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f"at least {row['min']:g}")
    if "max" in row:
        bounds.append(f"at most {row['max']:g}")
    if not bounds:
        raise CrossingsError(f"row {row['name']} has no limit")
    return ", ".join(bounds) + (f" {row['unit']}" if row.get("unit") else "")


def read_figures(log, bench, corner):
    """Every figure that signoff sim printed for one bench at one corner, as printed."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise CrossingsError(f"cannot read {log}: {error.strerror}") from None
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        last = text.strip().splitlines()[-1] if text.strip() else "an empty log"
        raise CrossingsError(f"{log} holds no figure line ({last})")
    pairs = [item.split("=", 1) for item in lines[0].split(", ")]
    if not all(len(pair) == 2 and re.fullmatch(r"\w+", pair[0]) and pair[1] for pair in pairs):
        raise CrossingsError(f"{bench} gave no figures at {corner}: {lines[0]}")
    return {name: value.replace("..", " to ") for name, value in pairs}


def read_values(path, corner):
    """Row values (value, unit) from the values.csv of one corner."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except (OSError, csv.Error) as error:
        raise CrossingsError(f"cannot read {path}: {error}") from None
    if not records or records[0] != VALUES_HEADER:
        raise CrossingsError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values = {}
    for record in records[1:]:
        if len(record) != len(VALUES_HEADER):
            raise CrossingsError(f"{path} has a line of {len(record)} fields: {','.join(record)}")
        name, where, value, unit, _ = record
        if where != corner:
            raise CrossingsError(f"{path} holds row {name} at {where}, not at {corner}")
        if name in values:
            raise CrossingsError(f"{path} holds row {name} twice")
        try:
            values[name] = (float(value), unit)
        except ValueError:
            raise CrossingsError(f"{path} gives row {name} the value {value!r}") from None
    return values


def read_statuses(path):
    """Status of each row of a table.md, by the row's label."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error.strerror}") from None
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines if line.strip()]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or not all(set(cell) <= set("-") for cell in cells[1]):
        raise CrossingsError(f"{path} is not a signoff table")
    statuses = {}
    for line in cells[2:]:
        if len(line) != len(TABLE_HEADER) or line[0] in statuses:
            raise CrossingsError(f"{path} has a garbled or repeated line: {' | '.join(line)}")
        statuses[line[0]] = line[-1]
    return statuses


def verdict(status):
    if status.startswith("met"):
        return "met"
    if status.startswith("missed"):
        return "missed"
    if status == "not measured":
        return MISSING
    raise CrossingsError(f"unknown row status {status!r}")


def read_run(runs, bench, corner, rows):
    """One bench at one corner, or a CrossingsError that says why it can't be read."""
    folder = Path(runs) / corner
    figures = read_figures(folder / f"{bench}.log", bench, corner)
    values = read_values(folder / bench / "spec" / "values.csv", corner)
    statuses = read_statuses(folder / bench / "spec" / "table.md")
    names = {row["name"] for row in rows}
    labels = {row.get("about", row["name"]) for row in rows}
    if not set(values) <= names or set(statuses) != labels:
        raise CrossingsError(f"the rows of {bench} at {corner} are not those of the configuration")
    results = {}
    for row in rows:
        mark = verdict(statuses[row.get("about", row["name"])])
        if (mark == MISSING) == (row["name"] in values):
            raise CrossingsError(f"values.csv and table.md of {bench} at {corner} disagree on row {row['name']}")
        results[row["name"]] = (values[row["name"]][0], mark) if mark != MISSING else None
    return Run(figures, results)


def collect(runs, corners, benches, rows):
    """Runs by (bench, corner); a run that can't be read keeps its reason and no values."""
    collected = {}
    for bench in benches:
        for corner in corners:
            try:
                collected[bench, corner] = read_run(runs, bench, corner, bench_rows(rows, bench))
            except CrossingsError as error:
                collected[bench, corner] = Run(problem=str(error))
    return collected


def table_lines(collected, corners, benches, rows):
    """Lines of the figure table, the misses, and the figures that each run left without a value."""
    lines, misses, missing = [], [], {}
    for bench in benches:
        feeding = bench_rows(rows, bench)
        figures = []
        for corner in corners:
            figures += [name for name in collected[bench, corner].figures if name not in figures]
        figures += [row["figure"].split(".", 1)[1] for row in feeding if row["figure"].split(".", 1)[1] not in figures]
        for figure in figures:
            for row in [row for row in feeding if row["figure"] == f"{bench}.{figure}"] or [None]:
                cells = []
                for corner in corners:
                    run = collected[bench, corner]
                    if row is None:
                        cells.append(run.figures.get(figure, MISSING))
                    elif run.rows.get(row["name"]) is None:
                        cells.append(MISSING)
                    else:
                        value, mark = run.rows[row["name"]]
                        cells.append(f"{value:.5g} {mark}")
                        if mark == "missed":
                            misses.append((bench, corner, figure, row["name"], f"{value:.5g}", limit_text(row)))
                    if cells[-1] == MISSING and figure not in missing.setdefault((bench, corner), []):
                        missing[bench, corner].append(figure)
                described = (row["name"], row["source"], limit_text(row)) if row else ("none", "", "")
                lines.append((bench, figure, *described, *cells))
    gaps = [(bench, corner, ", ".join(figures), collected[bench, corner].problem or "signoff printed no value")
            for (bench, corner), figures in missing.items() if figures]
    return lines, misses, gaps


def provenance(root, output):
    """Short commit of the working tree, with any uncommitted paths other than the output."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CrossingsError(f"git cannot name the commit: {error}") from None
    changed = sorted(line[3:] for line in status if Path(line[3:]) != Path(output))
    if changed:
        return f"commit {commit} with uncommitted changes to {', '.join(changed)}"
    return f"commit {commit}"


def list_table(header, lines, widths=None):
    text = ["", ".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    text.append("")
    for line in [header, *lines]:
        text += [f"   * - {line[0]}".rstrip()] + [f"     - {cell}".rstrip() for cell in line[1:]]
    return text + [""]


def render(config, corners, benches, definitions, collected, rows, source, date):
    lines, misses, missing = table_lines(collected, corners, benches, rows)
    text = [
        ".. generated by python3 -m klover.crossings (make crossings); edits are overwritten",
        "",
        "Corner crossings",
        "================",
        "",
        "The shortest bench of each block is run at corners that cross the specification's ranges of supply, "
        "temperature, process and passives in ways that the signed-off corners (tt, slow and fast) do not. "
        f"The corners are defined in ``{config}``, which includes ``signoff/klover_sigma.toml`` and so reuses its "
        "benches, cells, options and rows. CI never runs it. "
        "This page is generated by ``python3 -m klover.crossings`` from the runs of ``make crossings`` "
        "(``signoff sim`` with one ngspice thread a run, on the extracted ks_integrator1 and the schematics of the other blocks).",
        "",
        f"Runs of {source}, {date}.",
        "",
        "Corners",
        "-------",
    ]
    text += list_table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"], [
        (name, definitions[name]["process"], f"{definitions[name]['vdd']:g}", f"{definitions[name]['temp']:g}",
         definitions[name].get("res", "typical"), definitions[name].get("cap", "typical"))
        for name in corners])
    text += [
        "Blocks and benches",
        "------------------",
    ]
    text += list_table(["Bench", "Block"], [(bench, BLOCKS.get(bench, "")) for bench in benches])
    text += [
        "Figures",
        "-------",
        "",
        "Every figure that a bench printed is listed. A figure that feeds a project or specification row has a line "
        "for each row, with signoff's verdict at each corner. Rows that the sign-off holds at named corners only are "
        "judged at every crossing here. Values are rounded to five digits, and a range is the least and greatest of "
        "the values that a bench printed under one name.",
    ]
    text += list_table(["Bench", "Figure", "Row", "Source", "Limit", *corners], lines)
    text += ["Misses", "------", ""]
    if misses:
        text += list_table(["Bench", "Corner", "Figure", "Row", "Value", "Limit"], misses)
    else:
        text += ["No figure missed its limit.", ""]
    text += ["Missing values", "--------------", ""]
    if missing:
        text += list_table(["Bench", "Corner", "Figures", "Reason"], missing, widths=[10, 15, 30, 45])
    else:
        text += ["Every bench gave every figure at every corner.", ""]
    return "\n".join(text).rstrip() + "\n", misses, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config")
    parser.add_argument("runs")
    parser.add_argument("output")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--root", default=".", help="project root, for the paths that a configuration includes")
    args = parser.parse_args(argv)
    try:
        definitions, rows = load_config(args.config, args.root)
        unknown = [corner for corner in args.corners if corner not in definitions]
        if unknown:
            raise CrossingsError(f"{args.config} defines no corner {', '.join(unknown)}")
        collected = collect(args.runs, args.corners, args.benches, rows)
        source = provenance(args.root, args.output)
        date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
        text, misses, missing = render(args.config, args.corners, args.benches, definitions, collected, rows,
                                       source, date)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"{args.output}: {len(misses)} misses, {len(missing)} runs with missing values")
    for bench, corner, figure, row, value, limit in misses:
        print(f"missed: {bench} {figure} = {value} at {corner}, row {row} ({limit})")
    for bench, corner, figures, reason in missing:
        print(f"missing: {bench} at {corner} ({figures}): {reason}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
