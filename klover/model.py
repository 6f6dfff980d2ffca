"""Runner of the real-number SystemVerilog model of the modulator.

python3 -m klover.model PARAMETERS.json FOLDER [--dc V | --sine DBFS HZ | --steps FILE] [--cycles N] [--seed S]
"""
import argparse
import hashlib
import json
import math
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from klover.measure import corrected_mean
from klover.spectrum import SNDR_FAST_CYCLES, pair_mean_sndr_db, power_mean_db  # noqa: F401  (part of this API)

MODEL_FOLDER = Path(__file__).resolve().parent.parent / "model"
SOURCES = (MODEL_FOLDER / "ks_modulator_model.sv", MODEL_FOLDER / "ks_model_top.sv")
PARAMETER_FILE = "ks_model_parameters.svh"
RECORD_FILE = "record.txt"
HEADER = "# start_ns bit cycle_a v1 v2 running"
CLOCK_PERIOD_NS = 15625.0
PD_RELEASE_NS = 20000.0
# seconds of vvp allowed per fast cycle before a run counts as hung; a record takes about 20 us a cycle
HANG_SECONDS_PER_CYCLE = 1e-3

# name: (ideal default, unit); a zero leaves an OTA effect or a noise term out
PARAMETERS = {
    "vref": (0.6, "V, differential reference and full scale"),
    "mr": (2, "fast cycles per slow cycle"),
    "oversampling_ratio": (128, "fast rate over twice the band edge (measurement only)"),
    "fast_rate": (64000.0, "Hz"),
    "phase_time": (7.8e-6, "s, integration phase"),
    "wake_cycles": (16, "fast cycles from the first rising edge after PD falls to the first cycle A"),
    "cs1": (1.0, "pF"),
    "cdac": (0.5, "pF, each DAC cap"),
    "cint1": (2.5, "pF"),
    "cp1": (0.0, "pF, summing-node parasitic of integrator 1"),
    "cs2": (0.4, "pF"),
    "cdac2": (0.2, "pF"),
    "cint2": (0.8, "pF"),
    "cp2": (0.0, "pF, summing-node parasitic of integrator 2"),
    "dac_mismatch": (0.0, "relative, A = Cdac (1 + d/2), B = Cdac (1 - d/2); zero unless mr is 2"),
    "shaping": (1, "1 for the A/B toggle, 0 for y[2k] always on cap A; zero unless mr is 2"),
    "shaping_cap_mask": (6, "bit 2T + p0 set where y[2k] goes to cap B (T = 1: toggle names B, p = 1: a +1)"),
    "shaping_next_mask": (150, "bit 4T + 2p0 + p1 set where the toggle names cap B after the pair"),
    "ktc_sigma": (0.0, "V per slow sample, input-referred"),
    "ota1_sampled_sigma": (0.0, "V per slow sample, input-referred"),
    "ota1_density": (0.0, "V/sqrt(Hz), input-referred white part of the in-band noise"),
    "ota1_flicker_corner": (0.0, "Hz"),
    "ota1_gain": (0.0, "V/V, zero for infinite"),
    "ota1_tau": (0.0, "s, closed-loop time constant"),
    "ota1_slew": (0.0, "V/s, differential output"),
    "ota1_swing": (0.0, "V, differential output clip"),
    "ota2_gain": (0.0, "V/V, zero for infinite"),
    "ota2_tau": (0.0, "s"),
    "ota2_slew": (0.0, "V/s"),
    "ota2_swing": (0.0, "V"),
    "int2_sigma": (0.0, "V per fast sample, referred to the input of integrator 2"),
    "comparator_offset": (0.0, "V at v2"),
}
INTEGERS = {"mr", "oversampling_ratio", "wake_cycles", "shaping", "shaping_cap_mask", "shaping_next_mask"}
PYTHON_ONLY = {"oversampling_ratio"}


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Dc:
    volts: float

    def plusargs(self, folder):
        return [f"+dc={self.volts!r}"]


@dataclass(frozen=True)
class Steps:
    """DC levels (volts) that start at given slow cycles after the wake, with `start` before the first."""
    steps: tuple
    start: float = 0.0

    def plusargs(self, folder):
        cycles = [int(cycle) for cycle, _ in self.steps]
        if not cycles or any(b <= a for a, b in zip(cycles, cycles[1:])) or cycles[0] < 0:
            raise ModelError("steps need slow cycles that rise from zero or more")
        path = Path(folder) / "steps.txt"
        path.write_text("".join(f"{cycle} {float(level)!r}\n" for cycle, level in self.steps))
        return [f"+dc={self.start!r}", f"+steps={path.resolve()}"]


@dataclass(frozen=True)
class Sine:
    """A sine of level_dbfs against the reference, at phase (radians) on the first slow sample."""
    level_dbfs: float
    frequency: float
    offset: float = 0.0
    phase: float = 0.0
    vref: float = PARAMETERS["vref"][0]

    @property
    def amplitude(self):
        return self.vref * 10 ** (self.level_dbfs / 20)

    def plusargs(self, folder):
        return [f"+dc={self.offset!r}", f"+sine_amplitude={self.amplitude!r}", f"+sine_frequency={float(self.frequency)!r}",
                f"+sine_phase={float(self.phase)!r}"]


@dataclass(frozen=True)
class Record:
    """One fast cycle a row, from the first rising edge after PD falls; v1 and v2 as they stand at its end."""
    start_ns: np.ndarray
    bits: np.ndarray
    cycle_a: np.ndarray
    v1: np.ndarray
    running: np.ndarray
    first_cycle_a: int
    v1_end_b: np.ndarray
    rate_ratio: int = 2
    v2: np.ndarray = None

    def corrected_mean(self, start_slow, slow_count, a1=0.4, vref=PARAMETERS["vref"][0]):
        """Bit mean over slow cycles start_slow .. start_slow + slow_count - 1, corrected by the change of u1."""
        if self.rate_ratio != 2:
            raise ModelError("the corrected mean is defined on cycle-A and cycle-B pairs")
        if start_slow < 0 or slow_count < 1 or start_slow + slow_count > len(self.v1_end_b):
            raise ModelError(f"slow cycles {start_slow} to {start_slow + slow_count - 1} are not all in the record")
        first = self.first_cycle_a + 2 * start_slow
        bits = self.bits[first:first + 2 * slow_count]
        u1_start = self.v1_end_b[start_slow - 1] / vref if start_slow else 0.0
        u1_end = self.v1_end_b[start_slow + slow_count - 1] / vref
        return corrected_mean(bits, u1_start, u1_end, a1)


def full_parameters(parameters):
    unknown = set(parameters) - set(PARAMETERS)
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(sorted(unknown))}")
    values = {name: default for name, (default, _) in PARAMETERS.items()}
    values.update(parameters)
    for name, value in values.items():
        if name in INTEGERS:
            if int(value) != value:
                raise ModelError(f"{name} must be a whole number, not {value}")
            values[name] = int(value)
        else:
            values[name] = float(value)
            if not math.isfinite(values[name]):
                raise ModelError(f"{name} is not finite")
    return values


def parameter_text(values, seed):
    lines = [f"  .{name.upper()}({value!r})," if isinstance(value, float) else f"  .{name.upper()}({value}),"
             for name, value in values.items() if name not in PYTHON_ONLY]
    lines.append(f"  .SEED({int(seed)})")
    return "\n".join(lines) + "\n"


def compile_model(folder, text):
    """Compile the top and the model into folder once for each parameter text (seed included)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("Icarus Verilog (iverilog and vvp) is not on the PATH")
    digest = hashlib.sha256(text.encode() + b"".join(source.read_bytes() for source in SOURCES)).hexdigest()
    program, stamp = folder / "ks_model.vvp", folder / "ks_model.sha256"
    if program.exists() and stamp.exists() and stamp.read_text() == digest:
        return program
    (folder / PARAMETER_FILE).write_text(text)
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder.resolve()), "-o", str(program.resolve()),
                            *map(str, SOURCES)], capture_output=True, text=True)
    if build.returncode or not program.exists():
        raise ModelError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    stamp.write_text(digest)
    return program


def read_record(path, rate_ratio=2, wake_cycles=16):
    """Read a record written by ks_model_top and check its wake-up against the wake count."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read the record {path}: {error}") from None
    if len(lines) < 3 or lines[0] != HEADER:
        raise ModelError(f"{path} is not a model record (header {lines[0] if lines else 'missing'!r})")
    ending = lines[-1].split()
    if len(ending) != 3 or ending[:2] != ["#", "end"]:
        raise ModelError(f"{path} has no end line, so the run stopped early")
    rows = []
    for number, line in enumerate(lines[1:-1], start=2):
        fields = line.split()
        try:
            if len(fields) != 6:
                raise ValueError
            row = (float(fields[0]), int(fields[1]), int(fields[2]), float(fields[3]), float(fields[4]), int(fields[5]))
        except ValueError:
            raise ModelError(f"{path}:{number}: garbled row {line!r}") from None
        if row[1] not in (0, 1) or row[2] not in (0, 1) or row[5] not in (0, 1) or not all(map(math.isfinite, row[3:5])):
            raise ModelError(f"{path}:{number}: value out of range in {line!r}")
        rows.append(row)
    table = np.array(rows, dtype=float).reshape(-1, 6)
    running = table[:, 5].astype(int)
    if int(ending[2]) != int(running.sum()):
        raise ModelError(f"{path} ends at {ending[2]} cycles but holds {int(running.sum())} running rows")
    awake = np.flatnonzero(running)
    if awake.size == 0 or np.any(running[awake[0]:] == 0):
        raise ModelError(f"{path}: the loop never runs, or stops once running")
    first = int(awake[0])
    if first != wake_cycles:
        raise ModelError(f"{path}: the loop starts {first} fast cycles after the first edge, not {wake_cycles}")
    steps = np.diff(table[:, 0])
    if np.any(np.abs(steps - CLOCK_PERIOD_NS) > 1e-3):
        raise ModelError(f"{path}: rows are not one fast period apart")
    cycle_a = table[:, 2].astype(int)
    if cycle_a[first] != 1:
        raise ModelError(f"{path}: the first cycle after the wake is not a cycle A")
    ends = np.arange(first + rate_ratio - 1, len(table), rate_ratio)
    return Record(start_ns=table[:, 0], bits=table[:, 1].astype(int), cycle_a=cycle_a, v1=table[:, 3],
                  running=running, first_cycle_a=first, v1_end_b=table[ends, 3], rate_ratio=rate_ratio,
                  v2=table[:, 4])


def run(parameters, folder, *, stimulus, fast_cycles, seed, statistics=False):
    """Run the model for fast_cycles after the wake and return its record.

    With statistics, vvp also writes its event counts into vvp.log in the folder."""
    values = full_parameters(parameters)
    if int(fast_cycles) < 1:
        raise ModelError("a run needs at least one fast cycle after the wake")
    if not 1 <= int(seed) < 2 ** 31:
        raise ModelError(f"the seed must lie in 1 .. 2^31 - 1, not {seed}")
    folder = Path(folder)
    program = compile_model(folder, parameter_text(values, seed))
    record = folder / RECORD_FILE
    record.unlink(missing_ok=True)
    command = ["vvp", "-n", *(["-v"] if statistics else []), str(program.resolve()),
               f"+record={record.resolve()}", f"+cycles={int(fast_cycles)}", *stimulus.plusargs(folder)]
    hang = 60 + HANG_SECONDS_PER_CYCLE * (fast_cycles + values["wake_cycles"])
    try:
        simulation = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=hang)
    except subprocess.TimeoutExpired:
        raise ModelError(f"vvp ran over {hang:.0f} s on {fast_cycles} cycles and was stopped") from None
    log = simulation.stdout + simulation.stderr
    (folder / "vvp.log").write_text(log)
    if simulation.returncode or any(word in log for word in ("ERROR", "FATAL", "Error", "error:")):
        raise ModelError(f"vvp failed (exit {simulation.returncode}):\n{log[-2000:]}")
    return read_record(record, values["mr"], values["wake_cycles"])


def load_parameters(path):
    try:
        values = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the parameter file {path}: {error}") from None
    if not isinstance(values, dict):
        raise ModelError(f"{path} must hold one JSON object of parameters")
    full_parameters(values)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="JSON object of model parameters; missing names take their ideal value")
    parser.add_argument("folder")
    stimulus = parser.add_mutually_exclusive_group()
    stimulus.add_argument("--dc", type=float, help="differential DC input in volts")
    stimulus.add_argument("--sine", type=float, nargs=2, metavar=("DBFS", "HZ"), default=(-6.0, 70.0))
    stimulus.add_argument("--steps", help="file of 'slow_cycle volts' lines")
    parser.add_argument("--cycles", type=int, default=SNDR_FAST_CYCLES)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        values = load_parameters(args.parameters)
        if args.dc is not None:
            chosen = Dc(args.dc)
        elif args.steps:
            rows = [line.split() for line in Path(args.steps).read_text().splitlines() if line.strip()]
            chosen = Steps(tuple((int(cycle), float(level)) for cycle, level in rows))
        else:
            chosen = Sine(*args.sine, vref=full_parameters(values)["vref"])
        record = run(values, args.folder, stimulus=chosen, fast_cycles=args.cycles, seed=args.seed)
        figures = {"fast_cycles": len(record.bits) - record.first_cycle_a,
                   "first_cycle_a_us": record.start_ns[record.first_cycle_a] / 1e3,
                   "bit_mean": float(record.bits[record.first_cycle_a:].mean())}
        if isinstance(chosen, Sine) and figures["fast_cycles"] >= SNDR_FAST_CYCLES:
            figures["sndr_db"] = pair_mean_sndr_db(record, chosen.frequency)
    except (ModelError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
