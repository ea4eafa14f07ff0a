"""Full-scale current against the IOUT voltage, 0 to 1.2 V, from a compliance run folder (build/datasheet/compliance)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plotting import PlotError, ROOT, bench_arguments, conditions, printed, save  # noqa: E402

sys.path.insert(0, str(ROOT))

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from brace.readings import read_wrdata  # noqa: E402
from brace.settling import dump_level  # noqa: E402

# the deck reads every 10 mV level from 0 to 1.2 V on both slopes of its ramp
LEVELS_V = np.arange(121) * 0.01
CODES = 255
# the figure rebuilt from the table must match the one the deck printed to this many LSB
AGREE_LSB = 1e-5


def slopes(time, current, voltage):
    """Current at each level on the rising and on the falling slope of the meter's ramp."""
    turn = int(np.argmax(voltage))
    if turn == 0 or turn == voltage.size - 1:
        raise PlotError("v(iout) has no turn from its ramp up to its ramp down")
    start = int(np.flatnonzero(voltage[:turn] == voltage[:turn].min())[-1])
    rising, falling = slice(start, turn + 1), slice(turn, None)
    if not (np.all(np.diff(voltage[rising]) > 0) and np.all(np.diff(voltage[falling]) < 0)):
        raise PlotError("v(iout) is not one ramp up and one ramp down")
    for part in (rising, falling):
        if voltage[part].min() > LEVELS_V[0] or voltage[part].max() < LEVELS_V[-1]:
            raise PlotError(f"a slope of v(iout) spans {voltage[part].min():g} to {voltage[part].max():g} V, "
                            f"not {LEVELS_V[0]:g} to {LEVELS_V[-1]:g} V")
    up = np.interp(LEVELS_V, voltage[rising], current[rising])
    down = np.interp(LEVELS_V, voltage[falling][::-1], current[falling][::-1])
    return up, down, time[start]


def main():
    args, folder = bench_arguments(__doc__, "compliance", "build/datasheet/compliance", "slow", "doc/plots/compliance_slow.png")

    try:
        if not folder.is_dir():
            raise PlotError(f"{folder}: no such folder")
        if not (folder / "compliance.txt").is_file():
            raise PlotError(f"{folder / 'compliance.txt'}: no such file (the compliance deck must write it with wrdata)")
        try:
            wave = read_wrdata(folder / "compliance.txt", "time", "i(vmeter)", "v(iout)", "v(xdut.dump)")
            log = printed((folder / "run.log").read_text())
        except (ValueError, OSError) as error:
            raise PlotError(str(error)) from None
        for name in ("fs_shift_lsb", "iout_fs_ua"):
            if name not in log:
                raise PlotError(f"{folder / 'run.log'}: no line '{name} = ...'")

        time, current, voltage = wave["time"], wave["i(vmeter)"], wave["v(iout)"]
        up, down, ramp_start = slopes(time, current, voltage)
        try:
            dump_level(time, wave["v(xdut.dump)"], ramp_start)
        except ValueError as error:
            raise PlotError(f"{folder}: {error}") from None

        # the two slopes' average cancels the current into the output's capacitance
        mean = (up + down) / 2
        top = mean[-1]
        lsb = top / CODES
        shift = (mean.max() - mean.min()) / lsb
        if abs(shift - float(log["fs_shift_lsb"])) > AGREE_LSB:
            raise PlotError(f"{folder}: the table gives {shift:.6f} LSB, the run printed fs_shift_lsb = "
                            f"{log['fs_shift_lsb']}")
        where = conditions(folder)
    except PlotError as error:
        raise SystemExit(f"compliance.py: {error}") from None

    figure, axes = plt.subplots(figsize=(7, 4.6))
    axes.plot(LEVELS_V, (up - top) / lsb, color="tab:blue", linewidth=1.0, linestyle="--", label="IOUT rising")
    axes.plot(LEVELS_V, (down - top) / lsb, color="tab:orange", linewidth=1.0, linestyle="--", label="IOUT falling")
    axes.plot(LEVELS_V, (mean - top) / lsb, color="tab:red", linewidth=1.4,
              label=f"average of both slopes, span {float(log['fs_shift_lsb']):.6f} LSB")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlim(LEVELS_V[0], LEVELS_V[-1])
    axes.set_xlabel("IOUT voltage (V)")
    axes.set_ylabel(f"full scale less its value at 1.2 V (LSB of {top * 1e9 / CODES:.2f} nA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.15), ncol=3, fontsize=8)
    axes.set_title(f"Full-scale current against output voltage at {args.corner} ({where}), "
                   f"{float(log['iout_fs_ua']):.3f} uA at 1.2 V", fontsize=10)
    figure.text(0.01, 0.005, f"run folder {args.run}", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, args.output)
    print(f"{args.output}: span {shift:.6f} LSB, full scale {top * 1e6:.3f} uA at 1.2 V")


if __name__ == "__main__":
    main()
