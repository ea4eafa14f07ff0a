"""brace_logic in Icarus (RTL and kit-cell netlist) and its SPICE netlist against the kit."""

import importlib.util
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "brace_logic.sv"
BENCH = ROOT / "tests" / "cases" / "logic_tb.sv"
BUILD = ROOT / "build" / "logic"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CELL_MODELS = [KIT / "verilog" / "sg13g2_stdcell.v", KIT / "verilog" / "sg13g2_udp.v"]
CELL_SPICE = KIT / "spice" / "sg13g2_stdcell.spice"

# the testbench checks SEL twice a clock period; fewer checks means it stopped early
BENCH_CHECKS = 1134

PORTS = (["VDDL", "VSS", "CLK", "RST_N", "TEST_EN"]
         + [f"CODE{i}" for i in range(7, -1, -1)]
         + [f"SEL{i}" for i in range(18, -1, -1)])


def need_file(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing (run make logic)")
    return path


def need_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run_bench(sources, work):
    binary = work / "bench.vvp"
    compiled = subprocess.run(
        [need_tool("iverilog"), "-g2012", "-o", str(binary), str(BENCH)] + [str(s) for s in sources],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run([need_tool("vvp"), "-n", str(binary)], capture_output=True, text=True, timeout=300)
    assert ran.returncode == 0, ran.stdout + ran.stderr

    figures = dict(re.findall(r"^(checks|failures|reset_unknown_outputs) = (\d+)$", ran.stdout, re.M))
    assert set(figures) == {"checks", "failures", "reset_unknown_outputs"}, ran.stdout[-2000:]
    return {name: int(value) for name, value in figures.items()}, ran.stdout


def gate_sources():
    # Icarus 12 leaves the delayed clock and data of the kit's flip-flops undriven.
    version = subprocess.run([need_tool("iverilog"), "-V"], capture_output=True, text=True).stdout
    major = re.search(r"version (\d+)", version)
    if major is None or int(major.group(1)) < 13:
        pytest.fail(f"the kit's cell models need Icarus 13 or newer, found: {version.splitlines()[:1]}")
    return [need_file(BUILD / "brace_logic.v")] + [need_file(path) for path in CELL_MODELS]


def load_converter():
    spec = importlib.util.spec_from_file_location("json_to_spice", ROOT / "synth" / "json_to_spice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Icarus benches

def test_rtl_bench(tmp_path):
    figures, log = run_bench([RTL], tmp_path)
    assert figures == {"checks": BENCH_CHECKS, "failures": 0, "reset_unknown_outputs": 0}, log


def test_netlist_bench(tmp_path):
    figures, log = run_bench(gate_sources(), tmp_path)
    assert figures == {"checks": BENCH_CHECKS, "failures": 0, "reset_unknown_outputs": 0}, log


# Each planted slip must fail the bench, or the bench proves nothing.
SLIPS = {
    "section register on the rising edge": (
        "always_ff @(negedge CLK or negedge RST_N)", "always_ff @(posedge CLK or negedge RST_N)"),
    "B0 to B3 reversed in test mode": ("16 + section", "19 - section"),
    "thermometer one step late": (".c(lower[k%4])", ".c(lower[(k+1)%4])"),
    "section register without reset": (
        "always_ff @(negedge CLK or negedge RST_N)\n    if (!RST_N)\n      SEL <= '0;\n    else\n",
        "always_ff @(negedge CLK)\n"),
}


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_bench_catches_slip(slip, tmp_path):
    original, changed = SLIPS[slip]
    text = RTL.read_text()
    assert original in text, f"the RTL no longer contains {original!r}"
    broken = tmp_path / "brace_logic.sv"
    broken.write_text(text.replace(original, changed, 1))
    figures, _ = run_bench([broken], tmp_path)
    assert figures["failures"] + figures["reset_unknown_outputs"] > 0


# synthesised netlist

def read_subckts(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    subckts = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            subckts[fields[1]] = fields[2:]
        elif fields and fields[0].upper().startswith("X"):
            subckts.setdefault("instances", []).append(fields)
    return subckts


def test_spice_netlist_matches_kit():
    kit = read_subckts(need_file(CELL_SPICE))
    netlist = read_subckts(need_file(BUILD / "brace_logic.spice"))
    assert netlist["brace_logic"] == PORTS

    instances = netlist["instances"]
    assert len({fields[0] for fields in instances}) == len(instances), "instance names repeat"
    nets = set()
    for fields in instances:
        name, nodes, cell = fields[0], fields[1:-1], fields[-1]
        assert cell in kit, f"{name}: {cell} is not a kit cell"
        pins = kit[cell]
        assert len(nodes) == len(pins), f"{name}: {len(nodes)} nodes for {cell} with pins {pins}"
        assert nodes[pins.index("VDD")] == "VDDL" and nodes[pins.index("VSS")] == "VSS", name
        nets.update(nodes)
    assert set(PORTS) <= nets, f"ports left unconnected: {sorted(set(PORTS) - nets)}"

    verilog = need_file(BUILD / "brace_logic.v").read_text()
    assert len(instances) == len(re.findall(r"^\s*sg13g2_\w+\s", verilog, re.M))


def netlist_graph():
    design = json.loads(need_file(BUILD / "brace_logic.json").read_text())
    module = design["modules"]["brace_logic"]
    driver = {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "output":
                driver[bits[0]] = cell
    bit = {}
    for name, info in module["netnames"].items():
        for index, number in enumerate(info["bits"]):
            bit[f"{name}[{index + info.get('offset', 0)}]"] = number
    return driver, bit


def paths_from_register(net, driver):
    """Cell-type chains from an input-register output to net; tie cells end a chain unused."""
    cell = driver[net]
    if cell["type"].startswith("sg13g2_dfrbp"):
        return [[]]
    if cell["type"] in ("sg13g2_tiehi", "sg13g2_tielo"):
        return []
    chains = []
    for pin, bits in cell["connections"].items():
        if cell["port_directions"][pin] == "input":
            chains += [chain + [cell["type"]] for chain in paths_from_register(bits[0], driver)]
    return chains


def test_every_section_has_the_same_decode_depth():
    driver, bit = netlist_graph()
    chains = {}
    for section in range(19):
        flop = driver[bit[f"SEL[{section}]"]]
        select = driver[flop["connections"]["D"][0]]
        assert select["type"] == "sg13g2_mux2_1"
        assert select["connections"]["S"] == [bit["test_q[0]"]]
        found = paths_from_register(select["connections"]["A0"][0], driver)
        assert found, f"SEL[{section}] does not depend on the code in normal mode"
        chains[section] = {tuple(chain) for chain in found}
    assert all(found == chains[4] for found in chains.values()), chains
    assert {len(chain) for chain in chains[4]} == {2}


# converter

def test_converter_rejects_constants_and_foreign_cells():
    converter = load_converter()
    pins = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}
    ports = {"CLK": [2], "RST_N": [3], "TEST_EN": [4], "CODE": list(range(5, 13)), "SEL": list(range(13, 32))}
    module = {
        "ports": {name: {"direction": "input", "bits": bits} for name, bits in ports.items()},
        "netnames": {},
        "cells": {"u1": {"type": "sg13g2_inv_1", "port_directions": {"A": "input", "Y": "output"},
                         "connections": {"A": ["0"], "Y": [13]}}},
    }
    with pytest.raises(converter.NetlistError, match="constant"):
        converter.convert({"modules": {"brace_logic": module}}, pins)

    module["cells"]["u1"]["connections"]["A"] = [2]
    module["cells"]["u1"]["type"] = "other_inv"
    with pytest.raises(converter.NetlistError, match="lacks"):
        converter.convert({"modules": {"brace_logic": module}}, pins)

    module["cells"]["u1"]["type"] = "sg13g2_inv_1"
    instances = converter.convert({"modules": {"brace_logic": module}}, pins)
    assert instances == [("XSEL0", ["SEL0", "CLK", "VDDL", "VSS"], "sg13g2_inv_1")]
