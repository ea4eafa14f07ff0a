"""The static netlist against brace_core and brace_output, and the static run's table read into curves."""

import sys
from pathlib import Path

import numpy as np
import pytest

from brace.array import SECTION_UNITS
from brace.static import CORE, OUTPUT, STAGE, netlist
from brace.superposition import SECTIONS, static_transfer

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import stimulus  # noqa: E402


# static netlist

def test_static_netlist_is_current():
    text = netlist((ROOT / CORE).read_text(), (ROOT / STAGE).read_text())
    assert (ROOT / OUTPUT).read_text() == text, "rerun python3 -m brace.static"


def test_static_netlist_is_the_cores_leaves_with_a_meter_a_leg():
    core = (ROOT / CORE).read_text().split(".subckt brace_core", 1)[1].splitlines()
    stage = (ROOT / STAGE).read_text().split(".subckt brace_output", 1)[1].splitlines()[1:-1]
    static = (ROOT / OUTPUT).read_text().split(".subckt brace_static", 1)[1].splitlines()
    meters = [line for line in static if line.startswith("VM")]
    assert meters == [f"VM{k} IOUT{k} IOUT 0" for k in range(SECTIONS)]

    # without the meters, with each leg back on IOUT and the output stage closed again, the lines
    # and their order are brace_core's
    legs = [line.replace(f" IOUT{line.split()[0][3:]} ", " IOUT ") if line.startswith("XSW") else line
            for line in static if not line.startswith("VM")]
    stage = [line for line in stage if not line.startswith(".ends")]
    opened = next(k for k, line in enumerate(core) if line.endswith(" brace_output"))
    closed = legs[:opened] + [core[opened]] + legs[opened + len(stage):]
    assert legs[opened:opened + len(stage)] == stage
    assert [line.replace("brace_static", "brace_core") for line in closed] == core


def test_every_switch_pair_has_its_own_leg():
    text = (ROOT / OUTPUT).read_text()
    for k in range(SECTIONS):
        pair = next(line for line in text.splitlines() if line.startswith(f"XSW{k} "))
        assert pair.split()[4] == f"IOUT{k}"


PORTS = "VDD VSS " + " ".join(f"S{k}" for k in range(SECTIONS)) + " IOUT"


def core_text(body=""):
    return (".include brace_array.spice\n.subckt brace_core VDD IOUT\n" + body +
            f"\nXOUT {PORTS} brace_output\n.ends brace_core\n")


def stage_text(body):
    return f".subckt brace_output {PORTS}\n" + body + "\n.ends brace_output\n"


def pairs(count=SECTIONS):
    return "\n".join(f"XSW{k} S{k} GP{k} GN{k} IOUT VSS VDD brace_switch m=1" for k in range(count))


@pytest.mark.parametrize("core, stage, reason", [
    ("* no subcircuit\n", stage_text(pairs()), "one .subckt brace_core"),
    (core_text(), "* no subcircuit\n", "one .subckt brace_output"),
    (core_text(), stage_text(pairs(18)), "expected 0 to 18"),
    (core_text(), stage_text(pairs() + "\nRLEAK IOUT VSS 1G"), "not a switch pair"),
    (core_text("RLEAK IOUT 0 1G"), stage_text(pairs()), "not a switch pair"),
    (core_text(), stage_text(pairs() + "\n" + pairs(1)), "expected 0 to 18"),
    (core_text().replace("XOUT VDD VSS", "XOUT VSS VDD"), stage_text(pairs()), "by their own names"),
    (core_text("XOUT2 " + PORTS + " brace_output"), stage_text(pairs()), "one brace_output instance"),
])
def test_static_netlist_refuses_a_core_it_cannot_meter(core, stage, reason):
    with pytest.raises(ValueError, match=reason):
        netlist(core, stage)



# static run's table

def static_table(path, on=None, load_ohms=47e3, dump=0.0, end=None, drop=None):
    """A wrdata table of the static run: ideal sections of 100 nA a unit with 1 pS of output
    conductance, no off current and a linear load, sampled as the run samples them."""
    times = stimulus.static_times()
    on = on if on is not None else [units * 100e-9 for units in SECTION_UNITS]
    low, high = stimulus.STATIC_LOW_V, stimulus.STATIC_HIGH_V
    time = np.linspace(0, end or times["end"], 4001)
    ramp_points = np.array([[0, low], [times["off_up"][0], low], [times["off_up"][1], high],
                            [times["off_down"][1], low], [times["on_up"][0], low], [times["on_up"][1], high],
                            [times["on_down"][1], low]])
    iout = np.interp(time, *ramp_points.T)
    vout = np.where(time >= times["on_up"][0], iout, low)
    released = time >= times["release"]
    columns = {"time": time, "v(iout)": iout, "v(vout)": vout, "i(vload)": -vout / load_ohms,
               "v(xdut.dump)": np.where(released, dump, 3.3)}
    for k in range(SECTIONS):
        current = on[k] - SECTION_UNITS[k] * 1e-12 * iout
        columns[f"i(v.xdut.vm{k})"] = np.where(released, current, 0.0)
    if drop:
        del columns[drop]
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")
    return path


def test_static_curves_rebuild_an_ideal_dac(tmp_path):
    load, on, off, split, dump = stimulus.static_curves(static_table(tmp_path / "static.txt"))
    assert len(on) == len(off) == SECTIONS
    assert on[18](0.6) == pytest.approx(1.6e-6 - 16e-12 * 0.6, rel=1e-9)
    assert off[4](0.6) == pytest.approx(0.0, abs=1e-18)
    assert load(0.47) == pytest.approx(0.47 / 47e3, rel=1e-9)
    assert split < 1e-15 and dump == 0.0

    # code c sits at c I R / (1 + c g R) with 100 nA and 1 pS a unit
    levels, readings = static_transfer(load, on, off)
    codes = np.arange(256)
    assert np.allclose(levels, codes * 100e-9 * 47e3 / (1 + codes * 1e-12 * 47e3), rtol=1e-9, atol=1e-12)
    assert readings[16] == pytest.approx(100e-9 * 47e3 / (1 + 1e-12 * 47e3), rel=1e-9)


def test_static_curves_refuse_a_set_dump_flag(tmp_path):
    with pytest.raises(ValueError, match="dump flag is set"):
        stimulus.static_curves(static_table(tmp_path / "static.txt", dump=3.3))


def test_static_curves_refuse_a_run_that_stopped_early(tmp_path):
    with pytest.raises(ValueError, match="before the last ramp ends"):
        stimulus.static_curves(static_table(tmp_path / "static.txt", end=0.03))


def test_static_curves_refuse_a_missing_meter(tmp_path):
    with pytest.raises(ValueError, match="i\\(v.xdut.vm7\\) is missing"):
        stimulus.static_curves(static_table(tmp_path / "static.txt", drop="i(v.xdut.vm7)"))


# static walk

def test_gray_walk_visits_every_code_once_moving_one_section_a_step():
    from brace.superposition import code_states
    order = stimulus.gray_order()
    assert sorted(order) == list(range(256)) and order[0] == 0
    states = code_states()[order].astype(int)
    assert np.all(np.abs(np.diff(states, axis=0)).sum(axis=1) == 1)


def test_gray_readings_put_each_reading_at_its_code(tmp_path):
    starts, ends = stimulus.gray_times()
    order = stimulus.gray_order()
    time = np.sort(np.concatenate([[0.0], starts, np.array(ends) - 1e-9, [ends[-1]]]))
    code_at = np.zeros_like(time)
    for code, start, end in zip(order, starts, ends):
        code_at[(time >= start) & (time < end)] = code
    code_at[-1] = order[-1]
    table = tmp_path / "walk.txt"
    table.write_text(" time v(vout)\n" + "".join(f"{t:.12e} {c * 1e-3:.12e}\n" for t, c in zip(time, code_at)))
    assert np.allclose(stimulus.gray_readings(table), np.arange(256) * 1e-3)

    table.write_text(" time v(vout)\n" + "".join(f"{t:.12e} {c * 1e-3:.12e}\n" for t, c in zip(time[:-10], code_at[:-10])))
    with pytest.raises(ValueError, match="before the last reading"):
        stimulus.gray_readings(table)
