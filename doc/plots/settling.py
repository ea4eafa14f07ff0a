"""Full-scale steps 0 to 255 and 255 to 0 with their 0.5 LSB bands, from a settling run folder (build/datasheet/settling)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plotting import PlotError, ROOT, bench_arguments, check_recorded, conditions, rerun_post, save  # noqa: E402

sys.path.insert(0, str(ROOT))

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURES = ("dump_v", "hold_tail_lsb", "settle_rise_ns", "settle_fall_ns", "settle_ns", "glitch_rise_lsb",
           "glitch_fall_lsb")
WINDOW_NS = (-50, 650)
ERROR_RANGE_LSB = 5


def main():
    args, folder = bench_arguments(__doc__, "settling", "build/datasheet/settling", "slow_hot", "doc/plots/settling_slow_hot.png")

    try:
        if not folder.is_dir():
            raise PlotError(f"{folder}: no such folder")
        run, figures = rerun_post("benches/settling_post.py", folder, "settling.txt")
        check_recorded(folder, figures, FIGURES)
        where = conditions(folder)
    except PlotError as error:
        raise SystemExit(f"settling.py: {error}") from None

    time, vout, lsb = run["time"], run["vout"], run["lsb"]
    steps = [
        ("0 to 255", run["rise_edge"], run["full"], figures["settle_rise_ns"], figures["glitch_rise_lsb"]),
        ("255 to 0", run["fall_edge"], run["zero"], figures["settle_fall_ns"], figures["glitch_fall_lsb"]),
    ]
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.6), sharex=True)
    for column, (name, edge, final, settle, glitch) in enumerate(steps):
        window = (time >= edge + WINDOW_NS[0] * 1e-9) & (time <= edge + WINDOW_NS[1] * 1e-9)
        after_ns = (time[window] - edge) * 1e9
        level, error = axes[0, column], axes[1, column]

        level.plot(after_ns, vout[window], color="tab:blue", linewidth=1.0)
        level.set_title(f"code {name}, settled in {settle} ns", fontsize=10)
        level.set_ylabel("VOUT (V)")

        error.plot(after_ns, (vout[window] - final) / lsb, color="tab:blue", linewidth=1.0)
        error.axhspan(-0.5, 0.5, color="tab:green", alpha=0.2, label="final level +/- 0.5 LSB")
        error.axvline(float(settle), color="tab:red", linewidth=0.8, label=f"{settle} ns")
        error.set_ylim(-ERROR_RANGE_LSB, ERROR_RANGE_LSB)
        error.set_ylabel("VOUT less final level (LSB)")
        error.set_xlabel("time from the CLK falling edge (ns)")
        error.legend(loc="upper right" if column == 0 else "lower right", fontsize=8,
                     title=f"glitch {glitch} LSB", title_fontsize=8)
        for panel in (level, error):
            panel.grid(True, linewidth=0.3)
            panel.set_xlim(*WINDOW_NS)
            panel.axvline(0, color="black", linewidth=0.5)

    figure.suptitle(f"Full-scale steps at {args.corner} ({where}), LSB {lsb * 1e3:.3f} mV", fontsize=11)
    figure.text(0.01, 0.005, f"run folder {args.run}", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, args.output)
    print(f"{args.output}: settled in {figures['settle_rise_ns']} and {figures['settle_fall_ns']} ns, "
          f"LSB {lsb * 1e3:.3f} mV, {np.count_nonzero(time >= run['rise_edge'])} samples after the first edge")


if __name__ == "__main__":
    main()
