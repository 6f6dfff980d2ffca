"""Self-checking decimator bench: Icarus run, then the bit-exact and SNDR comparison.

python3 -m klover.logic [folder] [--model FILE]
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from klover import print_figures
from klover.loop import signal_to_noise_db

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tb/ks_decimator_tb.sv", "rtl/ks_decimator.sv"]
MODEL = "model/ks_modulator_model.sv"
CASES = "tests/cases/logic_cases.txt"
TIME_LIMIT = 600

DECIMATION = 128
GAIN = DECIMATION ** 3
DATA_MAX = 2 ** 21 - 1
DATA_MIN = -(2 ** 21)
OUTPUT_RATE = 64000.0 / DECIMATION
PAIR_RATE = 32000.0
SINE_HZ = 70.0
SNDR_WORDS = 1000
SNDR_TOLERANCE_DB = 1.0
# a word registered at rising edge e holds the sinc3 up to the pair whose cycle-B bit is in cycle e - 6
WORD_LAG = 6

BENCH_FIGURES = ("cases", "failures", "reset_unknowns")
FIGURE_LINE = re.compile(r"^([a-z_]+) = (-?\d+)$")
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class LogicError(ValueError):
    pass


def read_bench_output(text):
    """Figures of the bench's own report; every line must be a figure, a case line, a FAIL line or $finish."""
    figures, failures = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("case ") or FINISH_LINE.match(line):
            continue
        if line.startswith("FAIL "):
            failures.append(line)
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise LogicError(f"the bench printed a line that is not understood: {line!r}")
        if match[1] in figures:
            raise LogicError(f"the bench printed {match[1]} twice")
        figures[match[1]] = int(match[2])
    if missing := [name for name in BENCH_FIGURES if name not in figures]:
        raise LogicError(f"the bench did not print {', '.join(missing)}")
    return figures, failures


def read_cases(path):
    """{case: (source, value, first_a, words)} in file order."""
    cases = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LogicError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            name, source, value, first_a, words = fields
            cases[name] = (source, float(value), int(first_a), int(words))
        except ValueError:
            raise LogicError(f"{path}: cannot read the case line {line!r}") from None
    if not cases:
        raise LogicError(f"{path} holds no case")
    return cases


def read_records(path, width):
    """{case: integer array of rows} from lines of a case name and `width` integers."""
    records = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LogicError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        fields = line.split()
        try:
            if len(fields) != width + 1:
                raise ValueError
            records.setdefault(fields[0], []).append([int(field) for field in fields[1:]])
        except ValueError:
            raise LogicError(f"{path}: cannot read the line {line!r}") from None
    return {name: np.array(rows, dtype=np.int64) for name, rows in records.items()}


def held_pair_means(bits):
    """Pair means (-1, 0, +1) held for the two fast cycles after each pair, indexed by cycle.

    bits holds rows of (cycle, BIT, CYCLE_A) for consecutive cycles; a pair is a cycle-A bit and
    the cycle-B bit after it. Cycles before the first pair hold NaN."""
    cycle, bit, cycle_a = bits.T
    if len(cycle) < 2 or np.any(np.diff(cycle) != 1):
        raise LogicError("the bit record does not hold consecutive cycles")
    held = np.full(cycle[-1] + 3, np.nan)
    pairs = np.nonzero((cycle_a[:-1] == 1) & (cycle_a[1:] == 0))[0]
    means = (bit[pairs] + bit[pairs + 1]) - 1.0
    starts = cycle[pairs] + 2
    for start, end, mean in zip(starts, np.append(starts[1:], len(held)), means):
        held[start:end] = mean
    return held, means, cycle[pairs]


def sinc3(held):
    """Three moving averages of DECIMATION fast cycles; output n covers held[n - 381 .. n]."""
    box = np.ones(DECIMATION) / DECIMATION
    return np.convolve(np.convolve(np.convolve(held, box), box), box)[: len(held)]


def expected_words(bits, word_cycles):
    """Saturated 22-bit DATA expected for words registered at the given cycles."""
    held, _, _ = held_pair_means(bits)
    ends = np.asarray(word_cycles) - (WORD_LAG - 2)
    if np.any(ends < 3 * DECIMATION) or np.any(ends >= len(held)):
        raise LogicError("a word lies outside its bit record")
    filtered = sinc3(held)[ends]
    if np.any(np.isnan(filtered)):
        raise LogicError("a word's window reaches back before the first pair")
    return np.clip(np.round(filtered * GAIN), DATA_MIN, DATA_MAX).astype(np.int64), filtered


def sndr_figures(bits, words):
    """SNDR of DATA, of the exact sinc3 of the same pair means, and of those pair means."""
    if len(words) < SNDR_WORDS:
        raise LogicError(f"the sine record holds {len(words)} words, and the SNDR needs {SNDR_WORDS}")
    words = words[:SNDR_WORDS]
    _, reference = expected_words(bits, words[:, 0])
    held, means, a_cycles = held_pair_means(bits)
    # the first word's window starts with the pair held from window_start, whose cycle A is two earlier
    window_start = words[0, 0] - (WORD_LAG - 2) - (3 * DECIMATION - 2) + 1
    first = int(np.searchsorted(a_cycles, window_start - 2))
    pair_count = SNDR_WORDS * DECIMATION // 2
    if first + pair_count > len(means):
        raise LogicError("the sine record ends before its pair-mean window")
    data = signal_to_noise_db(words[:, 1] / GAIN, OUTPUT_RATE, SINE_HZ)
    ideal = signal_to_noise_db(reference, OUTPUT_RATE, SINE_HZ)
    return {
        "sndr_data_db": data,
        "sndr_reference_db": ideal,
        "sndr_pair_means_db": signal_to_noise_db(means[first:first + pair_count], PAIR_RATE, SINE_HZ),
        "sndr_difference_db": abs(data - ideal),
    }


def compare(cases, bits, words):
    """Figures, failure messages and failure count of the Python side of the bench."""
    figures, messages, failures = {"data_mismatches": 0, "words_checked": 0}, [], 0
    for name, (source, _, _, count) in cases.items():
        if name not in bits:
            raise LogicError(f"case {name} left no bit record")
        recorded = len(words.get(name, ()))
        if recorded != count:
            failures += 1
            messages.append(f"FAIL {name}: {recorded} words recorded, {count} expected")
        if recorded == 0:
            continue
        try:
            expected, _ = expected_words(bits[name], words[name][:, 0])
        except LogicError as error:
            failures += recorded
            messages.append(f"FAIL {name}: {error}")
            continue
        wrong = np.nonzero(expected != words[name][:, 1])[0]
        figures["data_mismatches"] += len(wrong)
        failures += len(wrong)
        figures["words_checked"] += len(expected)
        for index in wrong[:5]:
            messages.append(f"FAIL {name}: word at cycle {words[name][index, 0]} is {words[name][index, 1]}, "
                            f"the exact sinc3 of its pair means is {expected[index]}")
        if source == "sine" and recorded < SNDR_WORDS:
            messages.append(f"FAIL {name}: no SNDR from {recorded} words")
        elif source == "sine":
            sndr = sndr_figures(bits[name], words[name])
            if sndr["sndr_difference_db"] > SNDR_TOLERANCE_DB:
                failures += 1
                messages.append(f"FAIL {name}: DATA SNDR {sndr['sndr_data_db']:.2f} dB against "
                                f"{sndr['sndr_reference_db']:.2f} dB for the exact sinc3")
            figures |= sndr
    if not any(source == "sine" for source, _, _, _ in cases.values()):
        raise LogicError("no sine case to measure SNDR on")
    return figures, messages, failures


def run_bench(folder, model):
    """Compile and run the Icarus bench in folder around the given modulator model; returns its standard output."""
    if not model.is_file():
        raise LogicError(f"there is no modulator model {model}")
    image = folder / "bench.vvp"
    commands = [
        ["iverilog", "-g2012", "-o", str(image), *(str(ROOT / source) for source in SOURCES), str(model)],
        ["vvp", "-n", str(image), f"+cases={ROOT / CASES}", f"+out={folder}"],
    ]
    for command in commands:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
        except FileNotFoundError:
            raise LogicError(f"{command[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise LogicError(f"{command[0]} ran longer than {TIME_LIMIT} s") from None
        (folder / f"{command[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or result.stderr.strip():
            raise LogicError(f"{command[0]} failed (exit {result.returncode}): {result.stderr.strip()[:2000]}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m klover.logic")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--model", type=Path, default=ROOT / MODEL, help="file of module ks_modulator_model")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        output = run_bench(folder, arguments.model.resolve())
        bench, messages = read_bench_output(output)
        cases = read_cases(ROOT / CASES)
        if bench["cases"] != len(cases):
            raise LogicError(f"the bench ran {bench['cases']} cases of the {len(cases)} listed")
        figures, more, failures = compare(cases, read_records(folder / "bits.txt", 3), read_records(folder / "words.txt", 2))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for message in messages + more:
        print(message, file=sys.stderr)
    total = bench["failures"] + failures
    print_figures({"failures": total, "reset_unknowns": bench["reset_unknowns"]} | figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
