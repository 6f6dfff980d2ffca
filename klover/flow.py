"""The decimator through the stock OpenROAD flow, then its violations and slacks one corner at a time.

python3 -m klover.flow [folder]
"""
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from klover import print_figures

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
REPORT = ROOT / "flow" / "report.tcl"
SDC = ROOT / "flow" / "ks_decimator.sdc"
RESULTS = Path("results/sky130hd/ks_decimator/base")
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
FLOW_TIME_LIMIT = 3600
REPORT_TIME_LIMIT = 600

REPORT_FIGURES = ("setup_slack_ns", "hold_slack_ns", "routing_drc_violations", "antenna_violations")
FIGURE_LINE = re.compile(r"^([a-z_]+) = (\S+)$")
# the lines that check_antennas prints beside the figures
ANTENNA_LINE = re.compile(r"^\[INFO ANT-\d+\] Found \d+ (net|pin) violations\.$")


class FlowError(ValueError):
    pass


def read_report(text):
    """Figures of one run of report.tcl; any other line than check_antennas' own is an error."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or ANTENNA_LINE.match(line):
            continue
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in REPORT_FIGURES:
            raise FlowError(f"the timing report printed a line that is not understood: {line!r}")
        if match[1] in figures:
            raise FlowError(f"the timing report printed {match[1]} twice")
        try:
            value = float(match[2])
        except ValueError:
            raise FlowError(f"{match[1]} is not a number: {match[2]!r}") from None
        # OpenSTA gives a huge or infinite slack where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e9:
            raise FlowError(f"{match[1]} = {match[2]} means that no path was timed")
        if match[1].endswith("_violations"):
            if not value.is_integer() or value < 0:
                raise FlowError(f"{match[1]} is not a count: {match[2]!r}")
            value = int(value)
        figures[match[1]] = value
    if missing := [name for name in REPORT_FIGURES if name not in figures]:
        raise FlowError(f"the timing report did not print {', '.join(missing)}")
    return figures


def read_variable(text, name):
    """A flow variable from the output of the flow's print-NAME target."""
    values = [line.split(":", 1)[1].strip() for line in text.splitlines() if line.startswith(f"{name}:")]
    if len(values) != 1 or len(values[0].split()) != 1:
        raise FlowError(f"the flow gave {name} as {values!r}, and one file is needed")
    return values[0]


def run(command, log, limit, env=None, cwd=None):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=limit, env=env, cwd=cwd)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{' '.join(map(str, command))} ran longer than {limit} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command))} failed (exit {result.returncode}); see {log}")
    return result.stdout


def corner_report(work, corner, liberty):
    results = work / RESULTS
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")
    env = os.environ | {"LIBERTY": liberty, "FINAL_ODB": str(results / "6_final.odb"),
                        "FINAL_SPEF": str(results / "6_final.spef"), "FLOW_SDC": str(SDC)}
    output = run(["openroad", "-exit", "-no_init", "-no_splash", str(REPORT)], work / f"report_{corner}.log",
                 REPORT_TIME_LIMIT, env=env)
    return read_report(output)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    work = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")).resolve() / "flow"
    # the stock Makefile would take older results in the folder as up to date
    shutil.rmtree(work, ignore_errors=True)
    try:
        started = time.monotonic()
        run([str(RUN), str(work)], work.parent / "flow.log", FLOW_TIME_LIMIT)
        minutes = (time.monotonic() - started) / 60

        figures = {}
        for corner, variable in CORNERS.items():
            printed = run([str(RUN), str(work), f"print-{variable}"], work.parent / f"print_{corner}.log", 120)
            report = corner_report(work, corner, read_variable(printed, variable))
            figures[f"setup_slack_{corner}_ns"] = report["setup_slack_ns"]
            figures[f"hold_slack_{corner}_ns"] = report["hold_slack_ns"]
            figures[f"routing_drc_violations_{corner}"] = report["routing_drc_violations"]
            figures[f"antenna_violations_{corner}"] = report["antenna_violations"]
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # routing and antennas do not depend on the library corner, so the worse of the two readings counts
    drc = max(figures.pop("routing_drc_violations_slow"), figures.pop("routing_drc_violations_fast"))
    antennas = max(figures.pop("antenna_violations_slow"), figures.pop("antenna_violations_fast"))
    print_figures({"violations": drc + antennas, "routing_drc_violations": drc, "antenna_violations": antennas}
                  | figures | {"flow_minutes": minutes})
    return 0


if __name__ == "__main__":
    sys.exit(main())
