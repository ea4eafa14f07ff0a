"""INL yield of the model over mismatch draws: the unit's Monte Carlo on the kit gives sigma(I)/I,
the model's parameters come from the block runs of one corner, and each draw's INL is fitted by
brace.linearity."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from brace import sizing  # noqa: E402
from brace.linearity import endpoint_fit  # noqa: E402

SOURCES = [ROOT / "model" / "brace_model.sv", ROOT / "benches" / "model_yield.sv"]
TARGET_LSB = 0.5


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", required=True, type=Path, help="model_parameters.txt of one corner")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--draws", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=20261221)
    parser.add_argument("--corner", default="fast", help="corner of the unit's Monte Carlo")
    args = parser.parse_args()
    if not args.parameters.is_file():
        sys.exit(f"model_yield: {args.parameters} is missing (make model-parameters writes it)")
    args.out.mkdir(parents=True, exist_ok=True)

    # the unit's sigma, measured on the kit
    monte_carlo = args.out / "unit-monte-carlo"
    monte_carlo.mkdir(exist_ok=True)
    currents, tool_sigma = sizing.unit_monte_carlo(monte_carlo, args.corner)
    sigma = float(currents.std(ddof=1) / currents.mean())

    # the model's draws
    binary = args.out / "model_yield.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], check=True)
    transfers = args.out / "transfers.txt"
    ran = subprocess.run(["vvp", "-n", str(binary), f"+model_parameters={args.parameters.resolve()}",
                          f"+transfers={transfers}", f"+sigma={sigma:.6g}", f"+draws={args.draws}",
                          f"+seed={args.seed}"], capture_output=True, text=True)
    (args.out / "model_yield.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        sys.exit(f"model_yield: the model run failed, see {args.out / 'model_yield.log'}")

    levels = np.loadtxt(transfers, ndmin=2)
    if levels.shape != (args.draws, 256):
        sys.exit(f"model_yield: {transfers} holds {levels.shape}, ({args.draws}, 256) expected")
    inl = np.array([endpoint_fit(row).inl_max for row in levels])
    np.savetxt(args.out / "inl_max.txt", inl, fmt="%.6f", header="|INL| max in LSB, one line a draw")

    passed = float(np.mean(inl <= TARGET_LSB))
    lines = [
        f"corner = {args.corner}",
        f"parameters = {args.parameters}",
        f"unit_sigma_percent = {100 * sigma:.4f}",
        f"tool_sigma_percent = {100 * tool_sigma:.4f}",
        f"monte_carlo_units = {currents.size}",
        f"draws = {args.draws}",
        f"seed = {args.seed}",
        f"inl_mean_lsb = {inl.mean():.5f}",
        f"inl_p999_lsb = {np.quantile(inl, 0.999):.5f}",
        f"inl_worst_lsb = {inl.max():.5f}",
        f"yield_percent = {100 * passed:.2f}",
    ]
    (args.out / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
