"""INL and DNL over the 256 codes for every mismatch sample of one corner, from a run of the inl bench (build/datasheet/inl)."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plotting import ROOT, PlotError, check_recorded, conditions, rerun_post, save  # noqa: E402

sys.path.insert(0, str(ROOT))

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURES = ("dump_max_v", "ramp_split_lsb", "inl_max_lsb", "dnl_max_lsb", "worst_code", "lsb_mv", "fullscale_v",
           "rebuild_error_lsb")


def sample(folder):
    """Endpoint fit of one sample's static transfer from the bench's own post script, checked against
    the run's figures."""
    # the post script refuses a set dump flag and a ramp split over its limit itself
    names, figures = rerun_post("benches/static_post.py", folder, "static.txt")
    # the inl bench prints the post's figures in its command log; a deck with a post, in post.log
    log = "command.log" if Path(folder, "command.log").is_file() else "post.log"
    check_recorded(folder, figures, FIGURES, log)
    return names["fit"]


def draw(fits, corner, where, run, output):
    worst = int(np.argmax([fit.inl_max for fit in fits]))
    codes = np.arange(256)
    figure, (inl_axes, dnl_axes) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)

    for index, fit in enumerate(fits):
        if index != worst:
            inl_axes.plot(codes, fit.inl, color="0.7", linewidth=0.6)
            dnl_axes.plot(codes[:-1], fit.dnl, color="0.7", linewidth=0.6)
    inl_axes.plot(codes, fits[worst].inl, color="tab:red", linewidth=1.0,
                  label=f"sample {worst + 1}, |INL| {fits[worst].inl_max:.5f} LSB")
    dnl_axes.plot(codes[:-1], fits[worst].dnl, color="tab:red", linewidth=1.0,
                  label=f"sample {worst + 1}, |DNL| {fits[worst].dnl_max:.5f} LSB")

    inl_axes.set_ylabel("INL (LSB)")
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_xlabel("code")
    dnl_axes.set_xlim(0, 255)
    for axes in (inl_axes, dnl_axes):
        axes.axhline(0, color="black", linewidth=0.5)
        axes.grid(True, linewidth=0.3)
        axes.legend(loc="upper right", fontsize=8)
    inl_axes.set_title(f"Endpoint INL and DNL, {len(fits)} mismatch samples at {corner} ({where})", fontsize=10)
    figure.text(0.01, 0.005, f"run folder {run}", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, output)
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/datasheet/inl")
    parser.add_argument("--corner", default="fast")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--output", default="doc/plots/inl_dnl_fast.png")
    args = parser.parse_args()

    try:
        inl_folder = Path(args.run, "spec", "inl")
        if not inl_folder.is_dir():
            raise PlotError(f"{inl_folder}: no such folder")
        folders = [inl_folder / f"{args.corner}_sample_{number}" for number in range(1, args.samples + 1)]
        missing = [str(folder) for folder in folders if not folder.is_dir()]
        if missing:
            raise PlotError(f"missing sample folders: {', '.join(missing)}")
        fits = [sample(folder) for folder in folders]
        worst = draw(fits, args.corner, conditions(folders[0]), args.run, args.output)
    except PlotError as error:
        raise SystemExit(f"inl_dnl.py: {error}") from None
    print(f"{args.output}: {len(fits)} samples at {args.corner}, worst |INL| {fits[worst].inl_max:.5f} LSB "
          f"(sample {worst + 1})")


if __name__ == "__main__":
    main()
