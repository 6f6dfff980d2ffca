"""Fill in a plain ngspice deck from benches/ for a signoff command bench, run it and read its figures."""
import os
import re
import subprocess
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"


class DeckError(RuntimeError):
    pass


def fill(name, header, netlist, params=None, includes=()):
    """Text of benches/NAME with the corner's header and netlist in place of its own includes.

    An .include of the deck whose subcircuits the netlist already holds (extracted where a block is
    drawn) is dropped. Any other, such as the top level that joins the cells, is kept with its path
    made absolute. Extra .param values go after the header, and extra files after the netlist."""
    path = BENCHES / name
    try:
        lines = path.read_text().splitlines()
        defined = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text()))
    except OSError as error:
        raise DeckError(f"cannot read {error.filename}: {error.strerror}") from None
    if not lines or lines[0].lstrip().startswith((".", "*")):
        raise DeckError(f"{path} has no title line")
    body = []
    for line in lines[1:]:
        found = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if not found:
            body.append(line)
            continue
        included = (BENCHES / found.group(1).strip("'\"")).resolve()
        try:
            cells = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", included.read_text()))
        except OSError:
            raise DeckError(f"{path} includes {included}, which cannot be read") from None
        if not {cell.lower() for cell in cells} <= {cell.lower() for cell in defined}:
            body.append(f".include {included}")
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += [f".include {Path(extra).resolve()}" for extra in includes]
    if params:
        head.append(".param " + " ".join(f"{key}={value}" for key, value in params.items()))
    return "\n".join(head + body) + "\n"


def run(text, folder, name, timeout=1800):
    """Write NAME.sp in folder, run ngspice in batch mode there and return its log; any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise DeckError(f"{name}.sp ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?im)^\s*error", log):
        raise DeckError(f"ngspice failed on {name}.sp; see {folder / (name + '.log')}")
    # the run's cost, for CI's table of ngspice CPU time
    for line in re.findall(r"(?m)^(?:Total analysis time|Accepted timepoints|timepoints_per_cycle).*$", log):
        print(f"{name}: {line}")
    return log


def printed(log, name):
    """The value that a deck printed as 'name = value', once by meas and perhaps again by print."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", log, flags=re.IGNORECASE)
    values = sorted(set(float(text) for text in found))
    if not values:
        raise DeckError(f"the deck did not print {name}")
    if values[-1] - values[0] > 1e-6 * max(abs(values[0]), abs(values[-1])):
        raise DeckError(f"the deck printed {name} with different values {values}")
    if values[0] != values[0] or abs(values[0]) == float("inf"):
        raise DeckError(f"the deck printed {name} = {found[0]}")
    return values[0]


def environment():
    """Header, netlist, run folder and temperature that signoff gives a command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        raise DeckError(f"the signoff environment is incomplete ({error})") from None
