"""Tests of the unit-cell sizing tool."""

import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import chi2

from brace import sizing

KIT = sizing.Mismatch(avt=0.0045, abeta=0.004, sigma_w=0.003, sigma_l=0.003)


# hand-worked cases

def test_sigma_bound_is_1_34_percent():
    # C = inv_norm(0.9995) = 3.2905, 1 / (2 * 3.2905 * sqrt(128)) = 1.3432 %
    assert sizing.sigma_bound() == pytest.approx(0.013432, abs=2e-6)
    assert sizing.sigma_bound(bits=10) == pytest.approx(0.013432 / 2, abs=1e-6)


def test_z_covers_both_bounds_of_255_units():
    # 0.999 ** (1 / 510) = 1 - 1.962e-6, which is 4.615 sigma from the mean
    assert sizing.z_all_units() == pytest.approx(4.615, abs=0.002)
    assert sizing.margin_factor() == pytest.approx(13.85, abs=0.01)


def test_source_area_for_one_percent_by_hand():
    # (0.004^2 + (2 * 0.0045 / 0.4)^2) / 0.01^2 = (1.6e-5 + 5.0625e-4) / 1e-4
    assert sizing.area_for_sigma(0.4, 0.01, KIT) == pytest.approx(5.2225, rel=1e-9)
    assert sizing.area_for_sigma(0.2, 0.01, KIT) > 3.9 * sizing.area_for_sigma(0.4, 0.01, KIT)


def test_single_source_sigma_by_hand():
    # W 0.5 um, L 10 um, gm/Id 5 /V (a 0.4 V square-law overdrive)
    #   VT    (4.5 mV * 5)^2 / 5 um2      = 1.0125e-4
    #   beta  0.004^2 / 5 um2              = 3.2e-6
    #   W     (3 nm / 0.5 um)^2            = 3.6e-5
    #   L     (3 nm / 10 um)^2             = 9e-8
    part = sizing.Geometry("cs", 0.5, 10.0, 1)
    point = sizing.Point(vsg=1.0, gm_id=5.0, vt_weight=1.0, w_sensitivity=1.0, l_sensitivity=-1.0,
                         vdsat=0.3)
    assert sizing.current_sigma(part, point, KIT) == pytest.approx(math.sqrt(1.4054e-4), rel=1e-4)


def test_stack_sigma_by_hand():
    # two segments of 0.35 um / 8 um: 5.6 um2 in all, drain segment weighing more (weight 1.25)
    #   VT    (4.5 mV * 4)^2 * 1.25 / 5.6  = 7.2321e-5
    #   beta  0.004^2 / 5.6                = 2.857e-6
    #   W     (0.7 * 3 nm / 0.35 um)^2 / 2 = 1.8e-5
    #   L     (3 nm / 8 um)^2 / 2          = 7.03e-8
    part = sizing.Geometry("cs", 0.35, 8.0, 2)
    point = sizing.Point(vsg=1.1, gm_id=4.0, vt_weight=1.25, w_sensitivity=0.7, l_sensitivity=-1.0,
                         vdsat=0.3)
    assert sizing.current_sigma(part, point, KIT) == pytest.approx(math.sqrt(9.3249e-5), rel=1e-4)

    # the same area as one device gives less, and a wrong weight or segment count shows
    assert sizing.current_sigma(part, replace(point, vt_weight=1.0), KIT) < 0.95 * math.sqrt(9.3249e-5)
    assert sizing.current_sigma(replace(part, segments=1, l=16.0), point, KIT) != pytest.approx(
        math.sqrt(9.3249e-5), rel=1e-3)


def test_vout_max_at_slow_hot():
    # 25.5 uA * 1.03 * 47 kOhm * 1.10 (wcs sheet) * (1 + 170 ppm/K * 78 K)
    assert sizing.CORNER["slow_hot"].vout_max == pytest.approx(1.3759, abs=2e-4)
    assert sizing.CORNER["fast"].vout_max < sizing.CORNER["typ"].vout_max < sizing.CORNER["slow_hot"].vout_max


def flat_table(points):
    """A table that holds one point a role at slow_hot, at every body bias of the grids."""
    table = {}
    for part, point in points:
        grid = {"cs": (0.0,), "cas": sizing.CAS_BODY, "sw": sizing.SW_BODY}[part.role]
        for vsb in grid:
            table[(replace(part, vsb=vsb).key(), "slow_hot")] = point
    return table


def test_headroom_budget_by_hand():
    source = sizing.Geometry("cs", 0.35, 8.0, 2)
    cascode = sizing.Geometry("cas", 3.0, 2.0, 1, 0.3)
    switch = sizing.Geometry("sw", 0.3, 0.6, 1, 0.6)
    table = flat_table([
        (source, sizing.Point(1.25, 3.0, 1.25, 0.8, -1.0, 0.50)),
        (cascode, sizing.Point(0.90, 15.0, 1.0, 1.0, -1.0, 0.17)),
        (switch, sizing.Point(1.06, 7.0, 1.0, 1.0, -1.0, 0.17)),
    ])
    figures = sizing.corner_figures(table, KIT, source, cascode, switch, sizing.CORNER["slow_hot"])

    # switch VSG: 4.5 mV / sqrt(0.18 um2) = 10.607 mV, and (1/7) * sqrt(1e-4 + 0.004^2 / 0.18) = 1.963 mV
    # with VOUT,max * sigma(I)/I = 1.3759 * 1 % = 13.759 mV, the largest bound is 17.483 mV
    assert figures.bounds["switch_low"] == pytest.approx(0.017483, rel=1e-3)
    assert max(figures.bounds.values()) == figures.bounds["switch_low"]

    # 3.0 - 1.3759 - (0.50 + 0.17 + 0.17) - 13.846 * 0.017483 - 0.50 = 0.0420 V
    assert figures.margin == pytest.approx(0.2421, abs=5e-4)
    assert figures.slack == pytest.approx(0.0420, abs=5e-4)

    # S: 1.0 V gate low level plus 1.06 V; its window is the slack plus the 0.50 V bias spread
    assert figures.node_s == pytest.approx(2.06, abs=1e-9)
    low, high = figures.source_window
    assert high - low == pytest.approx(figures.slack + sizing.BIAS_SPREAD, abs=1e-9)
    assert low == pytest.approx(1.3759 + 0.17 + 0.2421 / 3, abs=5e-4)


# committed sizes

def test_rerun_gives_the_committed_schematics(tmp_path):
    unit, switch = tmp_path / "brace_unit.sch", tmp_path / "brace_switch.sch"
    sizing.main(["--unit", str(unit), "--switch", str(switch)])
    assert unit.read_bytes() == sizing.UNIT_SCHEMATIC.read_bytes(), "rerun python3 -m brace.sizing"
    assert switch.read_bytes() == sizing.SWITCH_SCHEMATIC.read_bytes(), "rerun python3 -m brace.sizing"


def schematic_devices(path):
    devices = re.findall(r"^C \{hv_pmos\.sym\} .*\{(name=.*)\}$", Path(path).read_text(), re.M)
    return [dict(field.split("=", 1) for field in text.split()) for text in devices]


def micron(value):
    scale = {"u": 1.0, "n": 1e-3, "p": 1.0}
    return float(value[:-1]) * scale[value[-1]]


@pytest.mark.parametrize("path", [sizing.UNIT_SCHEMATIC, sizing.SWITCH_SCHEMATIC])
def test_every_written_device_is_inside_the_model_range(path):
    devices = schematic_devices(path)
    assert devices, f"{path} holds no hv_pmos"
    for device in devices:
        w, l = micron(device["w"]), micron(device["l"])
        assert not sizing.out_of_range(w, l), f"{device['name']} {w} um / {l} um"
        for key in ("as", "ad", "ps", "pd"):
            assert micron(device[key]) > 0, f"{device['name']} has no {key}"


def test_range_check_catches_long_and_narrow_devices():
    assert sizing.out_of_range(0.35, 16.0)
    assert sizing.out_of_range(0.2, 2.0)
    assert not sizing.out_of_range(0.30, 0.40)
    assert not sizing.out_of_range(10.0, 10.0)


def test_source_stack_matches_the_design():
    design = sizing.size()
    stack = [d for d in schematic_devices(sizing.UNIT_SCHEMATIC) if d["name"].startswith("MCS")]
    assert len(stack) == design.source.segments
    assert {(micron(d["w"]), micron(d["l"])) for d in stack} == {(design.source.w, design.source.l)}


def test_sizes_meet_the_sigma_and_the_headroom():
    design = sizing.size()
    assert max(f.sigma_current for f in design.figures.values()) <= sizing.SIGMA_DESIGN
    assert all(f.slack >= 0 for f in design.figures.values())
    for figures in design.figures.values():
        low, high = figures.source_window
        assert low <= figures.node_s <= high


def test_table_matches_the_kit(tmp_path):
    design = sizing.size()
    corner = sizing.CORNER["fast"]
    parts = [design.source, replace(design.cascode, vsb=sizing.CAS_BODY[1]),
             replace(design.switch, vsb=sizing.SW_BODY[1])]
    rows = sizing.characterize(parts, corners=[corner], folder=tmp_path)
    table = sizing.read_table()
    for part, row in zip(parts, rows):
        point = table[(part.key(), corner.name)]
        assert row["vsg"] == pytest.approx(point.vsg, abs=1e-3)
        assert row["gm_id"] == pytest.approx(point.gm_id, rel=1e-2)
        assert row["vdsat"] == pytest.approx(point.vdsat, abs=5e-3)


def test_read_table_rejects_an_empty_file(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("# nothing here\n" + ",".join(sizing.COLUMNS) + "\n")
    with pytest.raises(SystemExit):
        sizing.read_table(empty)


def test_read_raw_rejects_a_file_without_values(tmp_path):
    raw = tmp_path / "cut.raw"
    raw.write_text("Title: cut short\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                   "\t0\tv(v-sweep)\tvoltage\n\t1\ti(vd0)\tcurrent\n")
    with pytest.raises(RuntimeError):
        sizing.read_raw(raw)


# Monte Carlo of one unit on the kit

def test_monte_carlo_sigma_agrees_with_the_tool(tmp_path):
    currents, sigma_current = sizing.unit_monte_carlo(tmp_path)
    assert currents.size == sizing.MC_UNITS
    assert currents.mean() == pytest.approx(sizing.UNIT_CURRENT, rel=0.01)
    measured = currents.std(ddof=1) / currents.mean()

    # 99.7 % interval of a sample sigma from 200 draws: about 0.85 to 1.16 of the true one
    dof = sizing.MC_UNITS - 1
    low, high = (math.sqrt(chi2.ppf(p, dof) / dof) for p in (0.0015, 0.9985))
    assert low * sigma_current <= measured <= high * sigma_current, (
        f"Monte Carlo {measured:.3%} against the tool's {sigma_current:.3%}")
