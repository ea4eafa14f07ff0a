"""Histogram of the model's |INL| over its mismatch draws, from a make model-yield run folder (build/runs/model-yield)."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plotting import PlotError, printed, save  # noqa: E402

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TARGET_LSB = 0.5


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, type=Path)
    parser.add_argument("--output", required=True, type=Path)
    args = parser.parse_args()

    summary_path, table_path = args.run / "summary.txt", args.run / "inl_max.txt"
    for path in (summary_path, table_path):
        if not path.is_file():
            raise PlotError(f"{path}: no such file (make model-yield writes it)")
    summary = printed(summary_path.read_text())
    try:
        inl = np.loadtxt(table_path, ndmin=1)
        draws, sigma, corner = int(summary["draws"]), float(summary["unit_sigma_percent"]), summary["corner"]
        recorded = float(summary["yield_percent"])
    except (KeyError, ValueError) as error:
        raise PlotError(f"{args.run}: unreadable summary or table ({error})") from None
    if inl.size != draws or not np.all(np.isfinite(inl)):
        raise PlotError(f"{table_path}: {inl.size} finite values, {draws} expected")
    passed = 100 * np.mean(inl <= TARGET_LSB)
    if abs(passed - recorded) > 0.005:
        raise PlotError(f"{table_path}: {passed:.2f}% within {TARGET_LSB} LSB, the summary says {recorded:.2f}%")

    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.hist(inl, bins=np.arange(0, max(inl.max(), TARGET_LSB) + 0.02, 0.01), color="tab:blue")
    axes.axvline(TARGET_LSB, color="tab:red", linestyle="--", label=f"{TARGET_LSB} LSB")
    axes.set_xlabel("largest |INL| of a draw (LSB, endpoint fit)")
    axes.set_ylabel("draws")
    axes.set_title(f"Model, {corner}: {draws} draws at unit sigma {sigma:.3f}%, {passed:.2f}% within {TARGET_LSB} LSB",
                   fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, args.output)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"model_yield: {error}")
