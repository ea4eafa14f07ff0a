"""Dump flag figures on waveforms with known answers, and the reset bench's post on a made-up run."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from brace.reset import first_crossing, high_intervals, sense_threshold, sequence_levels

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "reset_post.py"


# edges and crossings

def test_high_intervals_interpolate_both_edges():
    time = np.arange(0, 10.5, 1.0)
    logic = np.array([0, 0, 1, 1, 1, 0, 0, 0.25, 0.75, 0, 0], dtype=float)
    intervals = high_intervals(time, logic)
    assert intervals == [pytest.approx((1.5, 4.5)), pytest.approx((7.5, 8 + 1 / 3))]


@pytest.mark.parametrize("logic, reason", [
    ([1, 0, 0, 0], "start or the end"),
    ([0, 0, 0, 1], "start or the end"),
    ([0, np.nan, 1, 0], "NaN"),
    ([0, 1, 0], "shape"),
])
def test_high_intervals_refuse_bad_pulses(logic, reason):
    with pytest.raises(ValueError, match=reason):
        high_intervals(np.arange(4.0), np.array(logic, dtype=float))


def test_first_crossing_of_a_triangle_in_each_direction():
    time = np.linspace(0, 4, 401)
    triangle = np.interp(time, [0, 2, 4], [0, 2, 0])
    assert first_crossing(time, triangle, 0.5, 0, rising=True) == pytest.approx(0.5)
    assert first_crossing(time, triangle, 0.5, 0, rising=False) == pytest.approx(3.5)
    assert first_crossing(time, triangle, 1.5, 1.6, rising=True) is None
    assert first_crossing(time, triangle, 0.5, 0, rising=False, before=3.0) is None


def test_sense_threshold_reads_the_supply_where_the_sense_switches():
    # the supply ramps up and back down; the sense reads present above 0.75 V rising and
    # missing below 0.6 V falling, so the two directions give different thresholds
    time = np.linspace(0, 2, 2001)
    supply = np.interp(time, [0, 1, 2], [0, 1.2, 0])
    present = np.zeros_like(time)
    state = False
    for index, volts in enumerate(supply):
        state = volts >= 0.75 if not state else volts > 0.6
        present[index] = 3.3 * state
    assert sense_threshold(time, supply, present, 1.65, 0, rising=True) == pytest.approx(0.75, abs=2e-3)
    assert sense_threshold(time, supply, present, 1.65, 0, rising=False) == pytest.approx(0.6, abs=2e-3)
    assert sense_threshold(time, supply, present, 1.65, 0, rising=True, before=0.5) is None


@pytest.mark.parametrize("dip_first", [True, False])
def test_sequence_levels_take_the_lowest_before_and_the_highest_after(dip_first):
    time = np.arange(0, 20e-6, 10e-9)
    level = np.zeros_like(time)
    level[time < 3e-6] = 1.0
    level[(time >= 10e-6) & (time < 13e-6)] = 1.0
    pulses = [(2e-6, 3e-6), (12e-6, 13e-6)]
    dips = (0.8, 0.95) if dip_first else (0.95, 0.8)
    level[np.argmin(abs(time - 1.8e-6))] = dips[0]
    level[np.argmin(abs(time - 11.8e-6))] = dips[1]
    level[np.argmin(abs(time - 5e-6))] = 0.02 if dip_first else 0.07
    level[np.argmin(abs(time - 15e-6))] = 0.07 if dip_first else 0.02
    before, after = sequence_levels(time, level, pulses, [9e-6, time[-1]])
    assert before == pytest.approx(list(dips))
    assert after == pytest.approx([0.02, 0.07] if dip_first else [0.07, 0.02])
    assert min(before) == pytest.approx(0.8)
    assert max(after) == pytest.approx(0.07)


def test_sequence_levels_refuse_a_window_outside_the_record():
    time = np.arange(0, 5e-6, 10e-9)
    with pytest.raises(ValueError, match="fewer than two points"):
        sequence_levels(time, np.zeros_like(time), [(4.0e-6, 4.9e-6)], [time[-1]])


# the bench's post on a made-up run

VDD, VDDL = 3.3, 1.2
RISE, FALL, RELEASE = 0.75, 0.65, 0.6
COLUMNS = ("v(vdd)", "v(vddl)", "v(rst_n)", "v(pulse)", "v(dump)", "v(xbias.present)", "v(xbias.released)",
           "v(xbias.flag)", "v(vddb)", "v(dumpb)", "v(pulseb)")


def made_up_run(flag_clears=True, vddl_threshold=RISE):
    """A run of the reset deck's schedule with ideal senses: VDDL reads present above
    vddl_threshold rising and missing under FALL, RST_N reads released above RELEASE."""
    rate, down_at = 0.1e6, 20e-6
    low_at = down_at + (VDDL - 0.3) / rate
    up_at = low_at + 2e-6
    at1080 = up_at + (1.08 - 0.3) / rate
    top_at = up_at + (VDDL - 0.3) / rate
    pulse2 = at1080 + 1e-6
    stop = pulse2 + 3e-6
    time = np.arange(0, stop, 10e-9)
    vdd = np.interp(time, [0, 10e-6], [0, VDD])
    vddl = np.interp(time, [0, 12e-6, 12.2e-6, down_at, low_at, up_at, top_at], [0, 0, VDDL, VDDL, 0.3, 0.3, VDDL])
    pulse = np.interp(time, [0, 14e-6, 14.01e-6, 15e-6, 15.01e-6, pulse2, pulse2 + 10e-9, pulse2 + 1e-6,
                             pulse2 + 1.01e-6], [0, 0, 1, 1, 0, 0, 1, 1, 0])
    rst_n = vddl * (1 - pulse)
    present = np.zeros_like(time)
    released = np.zeros_like(time)
    flag = np.zeros_like(time)
    state, set_ = False, True
    for index in range(time.size):
        state = vddl[index] >= vddl_threshold if not state else vddl[index] > FALL
        freed = rst_n[index] > RELEASE
        if not state:
            set_ = True
        elif not freed and flag_clears:
            set_ = False
        present[index] = vdd[index] * state
        released[index] = vdd[index] * freed
        flag[index] = vdd[index] * set_
    dump = np.where((flag > 0.5 * vdd) | (released < 0.5 * vdd), vdd, 0.0)
    vddb = np.interp(time, [0, 3e-6, 13e-6], [0, 0, VDD])
    pulseb = np.interp(time, [0, 16e-6, 16.01e-6, 17e-6, 17.01e-6], [0, 0, 1, 1, 0])
    dumpb = np.where(time < 17.01e-6, vddb, 0.0)
    return time, [vdd, vddl, rst_n, pulse, dump, present, released, flag, vddb, dumpb, pulseb]


def write_run(folder, time, columns):
    lines = [" ".join(["time", *COLUMNS])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *columns)]
    (folder / "reset.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done, figures


def test_post_reads_the_made_up_thresholds_and_levels(tmp_path):
    write_run(tmp_path, *made_up_run())
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["set_level"] == pytest.approx(1.0)
    assert figures["clear_level"] == pytest.approx(0.0)
    assert figures["vddl_rise_v"] == pytest.approx(RISE, abs=2e-3)
    assert figures["vddl_fall_v"] == pytest.approx(FALL, abs=2e-3)
    assert figures["rst_rise_v"] == pytest.approx(RELEASE, abs=2e-3)
    assert figures["vddl_margin_mv"] == pytest.approx((1.08 - RISE) * 1e3, abs=2)
    assert figures["order_margin_mv"] == pytest.approx((RISE - RELEASE) * 1e3, abs=3)
    assert figures["hysteresis_mv"] == pytest.approx((RISE - FALL) * 1e3, abs=3)


def test_post_sees_a_flag_that_never_clears(tmp_path):
    write_run(tmp_path, *made_up_run(flag_clears=False))
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["clear_level"] == pytest.approx(1.0)
    assert figures["set_level"] == pytest.approx(1.0)
    assert "clear_ns" not in figures
    assert "the flag did not clear" in done.stdout


def test_post_bounds_a_vddl_sense_that_never_decides(tmp_path):
    write_run(tmp_path, *made_up_run(vddl_threshold=1.25))
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "vddl_rise_v" not in figures
    assert figures["vddl_margin_mv"] == pytest.approx((1.08 - VDDL) * 1e3, abs=0.5)
    assert "never read present" in done.stdout


def test_post_fails_on_a_missing_or_garbled_run(tmp_path):
    done, _ = run_post(tmp_path)
    assert done.returncode != 0 and "no such file" in done.stderr
    time, columns = made_up_run()
    write_run(tmp_path, time, columns[:-1])
    done, _ = run_post(tmp_path)
    assert done.returncode != 0 and "fields" in done.stderr
    write_run(tmp_path, time, columns)
    text = (tmp_path / "reset.txt").read_text().splitlines()
    text[500] = text[500].replace(text[500].split()[4], "garbled", 1)
    (tmp_path / "reset.txt").write_text("\n".join(text) + "\n")
    done, _ = run_post(tmp_path)
    assert done.returncode != 0 and "not a row of numbers" in done.stderr
