"""The model's parameter extraction and comparison (brace.model), and its SystemVerilog equations."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from brace import model
from brace.array import SECTION_UNITS
from brace.model import Parameters

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "model" / "brace_model.sv"
EQUATION_BENCH = ROOT / "tests" / "cases" / "model_equation_tb.sv"


def design_parameters(**changes):
    values = dict(section_current=[units * 100e-9 for units in SECTION_UNITS],
                  off_current=0.0, vref=0.6, unit_conductance=0.0, r_load=47e3, r_linear=0.0, r_square=0.0,
                  c_out=1.2e-12, latch_delay_ns=8.0)
    return Parameters(**(values | changes))


# load fit

def test_fit_load_recovers_a_known_curve():
    current = np.linspace(0, 27e-6, 55)
    r0, linear, square = 47e3, 0.02, -0.004
    # V = I R(V) solved by iteration, as the sweep would give it
    vout = current * r0
    for _ in range(50):
        vout = current * r0 * (1 + linear * vout + square * vout ** 2)
    assert model.fit_load(current, vout) == pytest.approx((r0, linear, square), rel=1e-6, abs=1e-9)


def test_fit_load_refuses_a_sign_flip_and_too_few_points():
    current = np.linspace(0, 27e-6, 10)
    with pytest.raises(ValueError, match="non-positive"):
        model.fit_load(current, -47e3 * current)
    with pytest.raises(ValueError, match="fewer than four"):
        model.fit_load([0, 1e-6, 2e-6], [0, 0.047, 0.094])


# output conductance

def test_output_conductance_is_minus_the_slope():
    levels = [0.0, 0.3, 0.6, 0.9, 1.2]
    conductance = 2e-9
    currents = [25.5e-6 - conductance * level for level in levels]
    assert model.output_conductance(levels, currents) == pytest.approx(conductance, rel=1e-6)
    # a current that rises with the output is a negative conductance, not its magnitude
    assert model.output_conductance(levels, currents[::-1]) == pytest.approx(-conductance, rel=1e-6)


def test_output_conductance_refuses_one_level():
    with pytest.raises(ValueError):
        model.output_conductance([0.6, 0.6], [1e-6, 1e-6])
    with pytest.raises(ValueError):
        model.output_conductance([0.0, 0.6], [1e-6])


# transfer against the transistors

def ramp():
    return 0.01 + 4.7e-3 * np.arange(256)


def test_transfer_error_in_lsb_of_the_transistors():
    transistor = ramp()
    changed = transistor.copy()
    changed[100] += 0.1 * 4.7e-3
    assert model.transfer_error(changed, transistor) == pytest.approx((0.1, 100))
    # a model twice the transistors' slope is 255 LSB off at full scale
    assert model.transfer_error(2 * (transistor - 0.01) + 0.01, transistor)[0] == pytest.approx(255)


def test_transfer_error_takes_the_worst_in_both_orders_and_signs():
    transistor = ramp()
    first, last = transistor.copy(), transistor.copy()
    first[3] -= 0.3 * 4.7e-3
    first[200] += 0.1 * 4.7e-3
    last[3] += 0.1 * 4.7e-3
    last[200] -= 0.3 * 4.7e-3
    assert model.transfer_error(first, transistor) == pytest.approx((0.3, 3))
    assert model.transfer_error(last, transistor) == pytest.approx((0.3, 200))


def test_transfer_error_refuses_garbled_input():
    transistor = ramp()
    with pytest.raises(ValueError):
        model.transfer_error(transistor[:255], transistor)
    broken = transistor.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError):
        model.transfer_error(broken, transistor)
    with pytest.raises(ValueError, match="positive"):
        model.transfer_error(transistor, transistor[::-1])


def test_read_transfer(tmp_path):
    path = tmp_path / "transfer.txt"
    path.write_text("".join(f"{code} {0.0047 * code:.9e}\n" for code in range(256)))
    assert model.read_transfer(path)[255] == pytest.approx(0.0047 * 255)

    path.write_text("".join(f"{code} {0.0047 * code:.9e}\n" for code in range(255)))
    with pytest.raises(ValueError, match="255 lines"):
        model.read_transfer(path)
    path.write_text("".join(f"{(code + 1) % 256} 0.1\n" for code in range(256)))
    with pytest.raises(ValueError, match="code 0 expected"):
        model.read_transfer(path)
    path.write_text("0 volts\n" * 256)
    with pytest.raises(ValueError, match="not 'code vout'"):
        model.read_transfer(path)
    with pytest.raises(ValueError, match="no such file"):
        model.read_transfer(tmp_path / "absent.txt")


# record readers

def test_window_mean_and_crossing():
    time = np.linspace(0, 100e-9, 101)
    signal = np.where(time < 40e-9, 0.0, 1.0)
    assert model.window_mean(time, signal, 50e-9, 60e-9, "late") == pytest.approx(1.0)
    with pytest.raises(ValueError):
        model.window_mean(time, signal, 200e-9, 300e-9, "after the end")

    ramp_up = time / 100e-9
    assert model.crossing(time, ramp_up, 0.25, 0, "up", rising=True) == pytest.approx(25e-9)
    with pytest.raises(ValueError, match="never crosses"):
        model.crossing(time, ramp_up, 0.25, 0, "up", rising=False)
    assert model.crossing(time, 1 - ramp_up, 0.25, 0, "down", rising=False) == pytest.approx(75e-9)


# the SystemVerilog model

def run_equation_bench(tmp_path, parameters_text):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    path = tmp_path / "parameters.txt"
    path.write_text(parameters_text)
    binary = tmp_path / "equation.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(PACKAGE), str(EQUATION_BENCH)], check=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+model_parameters={path}"], capture_output=True, text=True)


def printed(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


def test_model_equation_against_closed_forms(tmp_path):
    conductance = 4e-11
    parameters = design_parameters(unit_conductance=conductance, off_current=2e-9)
    ran = run_equation_bench(tmp_path, parameters.lines())
    assert ran.returncode == 0, ran.stdout + ran.stderr
    values = printed(ran.stdout)

    # linear load: V = R (I + G vref) / (1 + R G)
    for code in (0, 1, 129, 255):
        current = 2e-9 + code * 100e-9
        total = conductance * code
        expected = 47e3 * (current + total * 0.6) / (1 + 47e3 * total)
        assert values[f"vout_{code}"] == pytest.approx(expected, rel=1e-9), code


def test_model_equation_with_a_bent_load(tmp_path):
    parameters = design_parameters(r_linear=0.03, r_square=-0.01)
    ran = run_equation_bench(tmp_path, parameters.lines())
    assert ran.returncode == 0, ran.stdout + ran.stderr
    vout = printed(ran.stdout)["vout_255"]
    assert vout == pytest.approx(25.5e-6 * 47e3 * (1 + 0.03 * vout - 0.01 * vout ** 2), rel=1e-9)
    # the bend must move the answer, or the test above proves nothing
    assert abs(vout - 25.5e-6 * 47e3) > 1e-3


@pytest.mark.parametrize("fault, message", [
    (lambda text: text.replace("r_load", "r_lode"), "unknown name r_lode"),
    (lambda text: text.replace("current_7 ", "current_77 "), "no section 77"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("c_out")), "lacks c_out"),
    (lambda text: text + "vref 0.5\n", "vref given twice"),
    (lambda text: text.replace("vref 6", "vref six"), "unreadable line"),
])
def test_model_refuses_a_bad_parameter_file(tmp_path, fault, message):
    ran = run_equation_bench(tmp_path, fault(design_parameters().lines()))
    assert ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr
    assert message in ran.stdout + ran.stderr


def test_parameter_file_lists_every_name():
    lines = design_parameters().lines().splitlines()
    names = [line.split()[0] for line in lines]
    assert names == [f"current_{k}" for k in range(19)] + list(Parameters.NAMES)
