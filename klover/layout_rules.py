"""Poly-contact rules of the kit's full KLayout deck that signoff's DRC does not run, on a drawn layout.

python3 -m klover.layout_rules GDS [folder]

signoff checks a drawn sky130 cell with the kit's sky130A_mr.drc and Magic's rules. Neither holds a poly
licon to licon.8 (poly enclosure of licon, 0.05 um) or to licon.15 (npc enclosure of a poly licon, 0.1 um)
outside areaid:core. The kit's sky130A.lydrc codes both in its front-end part, which it ships switched
off. This runs a copy of that deck, written outside the project with only the front-end part on, and
counts the markers of those two rules. The other front-end rules of that deck are not judged here.
"""
import os
import re
import sys
import tempfile
import xml.etree.ElementTree as ET
from pathlib import Path

from klover import flow

RULES = ("licon.8", "licon.15")
SWITCHES = {"FEOL": "true", "BEOL": "false", "OFFGRID": "false"}
TIME_LIMIT = 600


class RuleError(RuntimeError):
    pass


def kit_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    deck = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"
    if not deck.is_file():
        raise RuleError(f"the kit's deck {deck} is missing")
    return deck


def switched(text):
    """The deck's text with the rule groups of SWITCHES set; each switch must be found once."""
    for name, value in SWITCHES.items():
        text, count = re.subn(rf"^{name}(\s*)=\s*(true|false)\b", rf"{name}\g<1>= {value}", text, flags=re.M)
        if count != 1:
            raise RuleError(f"the deck sets {name} {count} times, not once")
    return text


def markers(report):
    """{rule: [marker text]} for RULES from a KLayout report database; each rule must be declared in it."""
    try:
        tree = ET.parse(report)
    except (OSError, ET.ParseError) as error:
        raise RuleError(f"no readable report {report}: {error}") from error
    declared = {(item.findtext("name") or "").strip("'") for item in tree.iter("category")}
    if lacking := [rule for rule in RULES if rule not in declared]:
        raise RuleError(f"the deck declared no rule {', '.join(lacking)}")
    found = {rule: [] for rule in RULES}
    for item in tree.getroot().iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule in found:
            found[rule].append(" ".join(value.text or "" for value in item.iter("value")))
    return found


def run(gds, folder):
    gds, folder = Path(gds), Path(folder)
    if not gds.is_file():
        raise RuleError(f"no layout {gds}")
    folder.mkdir(parents=True, exist_ok=True)
    deck, report, log = folder / "front_end.lydrc", folder / "front_end.lyrdb", folder / "front_end.log"
    deck.write_text(switched(kit_deck().read_text()))
    if report.exists():
        report.unlink()
    try:
        flow.run(["klayout", "-b", "-rd", f"input={gds.resolve()}", "-rd", f"report={report.resolve()}", "-r", str(deck)],
                 log, TIME_LIMIT)
    except flow.FlowError as error:
        raise RuleError(f"klayout did not finish: {error}") from error
    return markers(report)


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__.splitlines()[2])
    folder = argv[2] if len(argv) == 3 else tempfile.mkdtemp(prefix="layout_rules_")
    try:
        found = run(argv[1], folder)
    except RuleError as error:
        print(f"layout rules could not run: {error}", file=sys.stderr)
        return 1
    for rule, items in found.items():
        print(f"{rule}: {len(items)} markers" + "".join(f"\n  {item}" for item in items[:5]))
    return 1 if any(found.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
