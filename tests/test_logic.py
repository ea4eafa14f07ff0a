"""brace_logic: the logic bench against planted slips, and the synthesised netlist against the kit."""

import importlib.util
import json
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "brace_logic.sv"
BUILD = ROOT / "build" / "logic"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CELL_SPICE = KIT / "spice" / "sg13g2_stdcell.spice"

PORTS = (["VDDL", "VSS", "CLK", "RST_N", "TEST_EN"]
         + [f"CODE{i}" for i in range(7, -1, -1)]
         + [f"SEL{i}" for i in range(18, -1, -1)])


def need_file(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing (run make logic)")
    return path


def load_script(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# The logic bench itself is judged by sign-off. Each slip planted here must fail it, or the bench
# proves nothing.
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
    bench = load_script(ROOT / "benches" / "logic_bench.py")
    counts = bench.run("slip", [broken], tmp_path)
    assert counts["checks"] == bench.CHECKS
    assert counts["failures"] + counts["reset_unknown_outputs"] > 0


# A bench that cannot run, or stops before its last check, must fail the command.

def test_bench_fails_without_netlist(tmp_path, monkeypatch, capsys):
    bench = load_script(ROOT / "benches" / "logic_bench.py")
    monkeypatch.setattr(bench, "NETLIST", tmp_path / "brace_logic.v")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="make logic"):
        bench.main()
    assert "=" not in capsys.readouterr().out


def test_bench_fails_on_a_missing_count(tmp_path, monkeypatch):
    bench = load_script(ROOT / "benches" / "logic_bench.py")
    stub = tmp_path / "stub.sv"
    stub.write_text('module logic_bench;\n  initial begin\n    $display("checks = 1");\n'
                    '    $display("failures = 0");\n  end\nendmodule\n')
    monkeypatch.setattr(bench, "BENCH", stub)
    monkeypatch.setattr(bench, "MODEL", [])
    monkeypatch.setattr(bench, "MODEL_TOP", [])
    with pytest.raises(bench.BenchError, match="0 lines of reset_unknown_outputs"):
        bench.run("stub", [], tmp_path)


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
    converter = load_script(ROOT / "synth" / "json_to_spice.py")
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
