"""Plot v1, v2 and BIT of a modulator record.

python3 -m klover.plot RECORD PNG [--from US] [--cycles N]
"""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from klover.measure import FAST_PERIOD  # noqa: E402
from klover.waveform import WaveformError, read_table  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record")
    parser.add_argument("png")
    parser.add_argument("--from", dest="start", type=float, default=700.0, help="start, us")
    parser.add_argument("--cycles", type=int, default=64, help="fast cycles shown")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.record, ("time", "v1", "v2", "bit"))
    except WaveformError as error:
        print(error, file=sys.stderr)
        return 1
    time = table["time"]
    shown = (time >= args.start * 1e-6) & (time <= args.start * 1e-6 + args.cycles * FAST_PERIOD)
    if not shown.any():
        print(f"the record holds nothing after {args.start} us", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    for axis, name, label in zip(axes, ("v1", "v2", "bit"), ("v1 (V)", "v2 (V)", "BIT (V)")):
        axis.plot(time[shown] * 1e6, table[name][shown], linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    if args.title:
        axes[0].set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
