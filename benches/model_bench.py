"""Model bench: the block runs of one corner give the model's parameters, and the model's transfer
is held against the transistors' static transfer at the same corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import stimulus  # noqa: E402
from decks import BenchError, compose, ngspice  # noqa: E402

from brace.model import (SECTIONS, Parameters, crossing, fit_load, output_conductance,  # noqa: E402
                         read_transfer, transfer_error, window_mean)
from brace.readings import read_wrdata  # noqa: E402
from brace.settling import dump_level  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
# numpy 2 renamed trapz
trapezoid = getattr(np, "trapezoid", None) or np.trapz
BENCHES = ROOT / "benches"
MODEL_SOURCES = [ROOT / "model" / name for name in ("brace_model.sv", "brace_analog.sv", "brace_top.sv")]

# reading window: the last part of each state, after the bias lines have settled
READ_NS = 100


# block runs

def sections_run(header, netlist, folder, vddl):
    """Section currents, output conductance, output capacitance and latch delay from brace_core."""
    ngspice(compose(BENCHES / "model_sections.sp", header, netlist), "sections", folder)
    return read_sections(folder, vddl)


def read_sections(folder, vddl):
    wave = read_wrdata(folder / "sections.txt", "time", "i(vmeter)", "v(clk)", "v(xdut.dump)")
    time, current, clock = wave["time"], wave["i(vmeter)"], wave["v(clk)"]
    times = stimulus.model_times()
    if time[-1] < times["end"] * 1e-9 * 0.999:
        raise BenchError(f"the section run ended at {time[-1]:g} s, before {times['end']} ns")

    def state(start_ns, name):
        end = (start_ns + stimulus.MODEL_STATE_NS) * 1e-9
        return window_mean(time, current, end - READ_NS * 1e-9, end, name)

    starts = times["states"]
    readings = [state(start, f"state {k}") for k, start in enumerate(starts)]
    off = readings[0]
    sections = [reading - off for reading in readings[1:1 + SECTIONS]]
    full = readings[1 + SECTIONS:]
    conductance = output_conductance(stimulus.MODEL_LEVELS, full)

    # the meter's extra charge after the step down, against the level it settles to
    step = times["step"] * 1e-9
    settled = window_mean(time, current, step + 200e-9, step + 300e-9, "charge step")
    inside = (time >= step) & (time < step + 200e-9)
    charge = trapezoid(current[inside] - settled, time[inside])
    capacitance = charge / stimulus.MODEL_STEP_V

    # latch delay: CLK falling to the current's midpoint, turning off and then on
    delays = []
    for period, rising in ((0, False), (1, True)):
        fall_ns = times["clock"] + period * stimulus.MODEL_CLOCK_NS + stimulus.MODEL_CLOCK_NS // 2
        edge = crossing(time, clock, vddl / 2, fall_ns * 1e-9 - 20e-9, "CLK", rising=False)
        middle = off + (settled - off) / 2
        delays.append((crossing(time, current, middle, edge, "IOUT", rising) - edge) * 1e9)

    dump_level(time, wave["v(xdut.dump)"], starts[0] * 1e-9)
    return {"off": off, "sections": sections, "full": full, "conductance": conductance,
            "capacitance": capacitance, "delays": delays}


def load_run(header, netlist, folder):
    """R(V) from a DC sweep of brace_load's current, and its capacitance at 1 MHz."""
    log = ngspice(compose(BENCHES / "model_load.sp", header, netlist), "load", folder)
    table = read_wrdata(folder / "load_dc.txt")
    names = list(table)
    if len(names) != 2 or names[1].lower() != "v(vout)":
        raise BenchError(f"load_dc.txt: columns {names}, the sweep and v(vout) expected")
    resistance = fit_load(table[names[0]], table[names[1]])
    found = re.search(r"(?m)^c_load\s*=\s*(\S+)", log)
    if not found:
        raise BenchError("the load run printed no c_load")
    return resistance, float(found[1])


def transistor_transfer(header, netlist, folder):
    """VOUT at the 256 codes from the static run, by superposition of the sections' currents."""
    ngspice(compose(BENCHES / "static.sp", header, netlist), "static", folder)
    run = stimulus.static_run(folder / "static.txt")
    print(f"ramp_split_lsb = {run.split_lsb:.5f}")
    return run.levels


def model_transfer(folder):
    path = folder / "model_parameters.txt"
    binary = folder / "model_transfer.vvp"
    sources = [*MODEL_SOURCES, ROOT / "rtl" / "brace_logic.sv", BENCHES / "model_transfer.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    transfer = folder / "model_transfer.txt"
    ran = subprocess.run(["vvp", "-n", str(binary), f"+model_parameters={path}", f"+transfer={transfer}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "model_transfer.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise BenchError(f"the model run failed: {(ran.stdout + ran.stderr).strip()[-400:]}")
    return read_transfer(transfer)


def corner_parameters(header, netlist, folder, vddl):
    """The model's parameters from the block runs of one corner, written where the model reads them."""
    core = sections_run(header, netlist, folder, vddl)
    (r_load, r_linear, r_square), c_load = load_run(header, netlist, folder)
    parameters = Parameters(
        section_current=core["sections"], off_current=core["off"], vref=stimulus.MODEL_VREF,
        unit_conductance=core["conductance"] / 255, r_load=r_load, r_linear=r_linear, r_square=r_square,
        c_out=c_load + core["capacitance"], latch_delay_ns=float(np.mean(core["delays"])))
    (folder / "model_parameters.txt").write_text(parameters.lines())

    summed = sum(core["sections"])
    print(f"unit_current_na = {summed / 255 * 1e9:.5f}")
    print(f"superposition_lsb = {(core['full'][2] - core['off'] - summed) / (summed / 255):.5f}")
    print(f"output_resistance_mohm = {1e-6 / core['conductance']:.5g}")
    print(f"r_load_kohm = {r_load * 1e-3:.5f}")
    print(f"c_out_ff = {parameters.c_out * 1e15:.3f}")
    print(f"tau_ns = {r_load * parameters.c_out * 1e9:.3f}")
    print(f"latch_off_delay_ns = {core['delays'][0]:.3f}")
    print(f"latch_on_delay_ns = {core['delays'][1]:.3f}")


def main():
    if sys.argv[1:] not in ([], ["--parameters-only"]):
        raise BenchError(f"unknown arguments {sys.argv[1:]}; the only one is --parameters-only")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model-bench"))
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])

    corner_parameters(header, netlist, folder, float(os.environ["SIGNOFF_VDDL"]))
    if sys.argv[1:]:
        return

    levels = transistor_transfer(header, netlist, folder)
    error, code = transfer_error(model_transfer(folder), levels)

    print(f"transistor_fs_v = {levels[-1]:.6f}")
    print(f"transistor_lsb_mv = {(levels[-1] - levels[0]) / 255 * 1e3:.5f}")
    print(f"worst_code = {code}")
    print(f"transfer_error_lsb = {error:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
