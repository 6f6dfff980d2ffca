"""Plot both integrator output common modes after power-down release, from a wakeup record.

python3 -m klover.plot_wakeup RECORD PNG [--title TEXT]
"""
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from klover import measure  # noqa: E402
from klover.waveform import WaveformError, read_table  # noqa: E402

WAKEUP_COLUMNS = measure.BENCHES["wakeup"][1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        release, times, stages = measure.wakeup_strobes(read_table(args.record, WAKEUP_COLUMNS))
    except WaveformError as error:
        print(error, file=sys.stderr)
        return 1
    wakeup = max(settled for _, settled, _, _ in stages.values())
    band = measure.WAKE_TOLERANCE

    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    for axis, (stage, (common, settled, final, _)) in zip(axes, stages.items()):
        axis.axhspan(final - band, final + band, color="tab:green", alpha=0.15,
                     label=f"final {final:.4f} V ±{band * 1e3:.0f} mV")
        axis.plot((times - release) * 1e6, common, ".", markersize=2.5, label="end of each P2")
        axis.axvline((wakeup - release) * 1e6, color="tab:red", linestyle="--", linewidth=0.8,
                     label=f"wake-up, {(wakeup - release) * 1e6:.0f} us")
        axis.set_ylabel(f"integrator {stage} CM (V)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="lower right")
    axes[-1].set_xlabel("time after PD falls (us)")
    if args.title:
        axes[0].set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
