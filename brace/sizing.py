"""Unit-cell sizing by statistical saturation: source, cascode and switch of BRACE."""

import argparse
import csv
import math
import os
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import astuple, dataclass, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.stats import norm

PACKAGE = Path(__file__).resolve().parent
ROOT = PACKAGE.parent
TABLE = PACKAGE / "hv_pmos_corners.csv"
UNIT_SCHEMATIC = ROOT / "xschem" / "brace_unit.sch"
SWITCH_SCHEMATIC = ROOT / "xschem" / "brace_switch.sch"

# converter and load
BITS = 8
UNITS = 2**BITS - 1
UNIT_CURRENT = 100e-9
INL_YIELD = 0.999
SIGMA_DESIGN = 0.010
FULL_SCALE_TOLERANCE = 0.03
LOAD_OHM = 47e3
RPPD_TC1 = 170e-6
VDD_MIN = 3.0

# headroom shares that the sizing does not compute
BIAS_SPREAD = 0.50
SWITCH_LOW = 1.0

# hv PMOS validated range (cornerMOShv.lib header), in um
W_RANGE = (0.30, 10.0)
L_RANGE = (0.40, 10.0)

# characterisation
REFERENCE_VSD = 1.0
SATURATION_LOSS = 0.01
CLM_FIT = (1.0, 1.5)
CASCODE_TOLERANCE = 0.010

# junction geometry, um
END_DIFFUSION = 0.34
SHARED_DIFFUSION = 0.38

# local wiring of one unit tile, fF (the section line itself is in brace_array)
WIRE_DRAIN_FF = 0.5
WIRE_INTERNAL_FF = 0.3

CS_WIDTHS = (0.30, 0.35, 0.40, 0.45, 0.50, 0.60, 0.80, 1.00)
CS_SEGMENT_LENGTHS = (6.0, 7.0, 8.0, 9.0, 10.0)
CS_SEGMENTS = (1, 2, 3, 4, 5, 6)
CAS_WIDTHS = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0)
CAS_LENGTHS = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0)
CAS_BODY = (0.3, 0.6, 0.9, 1.2)
SW_WIDTHS = (0.30, 0.40, 0.50)
SW_LENGTHS = (0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 1.8, 2.0, 2.5, 3.0, 3.5, 4.0)
SW_BODY = (0.6, 1.0, 1.4, 1.8, 2.2)


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: float
    sheet: float

    @property
    def vout_max(self):
        drift = 1 + RPPD_TC1 * (self.temp - 27)
        return UNITS * UNIT_CURRENT * (1 + FULL_SCALE_TOLERANCE) * LOAD_OHM * self.sheet * drift


CORNERS = (
    Corner("typ", "mos_tt", 27, 1.00),
    Corner("slow", "mos_ss", -40, 1.10),
    Corner("slow_hot", "mos_ss", 105, 1.10),
    Corner("fast", "mos_ff", -40, 0.90),
)
CORNER = {corner.name: corner for corner in CORNERS}
HEADROOM_CORNER = "slow_hot"


@dataclass(frozen=True)
class Geometry:
    role: str
    w: float
    l: float
    segments: int = 1
    vsb: float = 0.0

    @property
    def area(self):
        return self.w * self.l * self.segments

    @property
    def length(self):
        return self.l * self.segments

    def key(self):
        return (self.role, self.w, self.l, self.segments, self.vsb)


@dataclass(frozen=True)
class Point:
    """One device at one corner and 100 nA, from the kit's models."""

    vsg: float
    gm_id: float
    vt_weight: float
    w_sensitivity: float
    l_sensitivity: float
    vdsat: float


@dataclass(frozen=True)
class Mismatch:
    avt: float
    abeta: float
    sigma_w: float
    sigma_l: float


# statistics

def sigma_bound(bits=BITS, inl_yield=INL_YIELD):
    c = norm.ppf(0.5 + inl_yield / 2)
    return 1 / (2 * c * math.sqrt(2 ** (bits - 1)))


def z_all_units(units=UNITS, inl_yield=INL_YIELD):
    # both gate bounds of every unit inside at the yield
    return norm.ppf(inl_yield ** (1 / (2 * units)))


def margin_factor(units=UNITS, inl_yield=INL_YIELD):
    return 3 * z_all_units(units, inl_yield)


def area_for_sigma(overdrive, sigma, kit):
    """Gate area (um2) of one device whose VT and beta draws give sigma at the square-law overdrive."""
    return (kit.abeta**2 + (2 * kit.avt / overdrive) ** 2) / sigma**2


def current_sigma(geometry, point, kit):
    """sigma(I)/I of a source stack from the kit's per-device draws.

    The VT term uses the simulated gm/Id and the weight of each segment's gate (a series stack
    in saturation leans on its drain-side segment), the beta term the stack's total area, and the
    width and length draws each segment's own 3 nm through the simulated sensitivities."""
    area = geometry.w * geometry.length
    variance = (kit.avt * point.gm_id) ** 2 * point.vt_weight / area
    variance += kit.abeta**2 / area
    variance += (point.w_sensitivity * kit.sigma_w / geometry.w) ** 2 / geometry.segments
    variance += (point.l_sensitivity * kit.sigma_l / geometry.l) ** 2 / geometry.segments
    return math.sqrt(variance)


def vsg_sigma(geometry, point, kit, sigma_current):
    area = geometry.w * geometry.length
    return math.sqrt(kit.avt**2 * point.vt_weight / area
                     + (sigma_current**2 + kit.abeta**2 / area) / point.gm_id**2)


def bound_sigmas(parts, points, kit, sigma_current, vout_max):
    """The four gate-bound sigmas of the cascoded cell, in volts.

    switch_low: GP low enough that SW saturates against VOUT,max
    switch_high: GP high enough that CAS stays saturated
    cascode_high: VBC low enough that CS stays saturated
    cascode_low: VBC high enough that CAS stays saturated"""
    source, cascode, switch = parts
    source_vdsat = kit.avt * math.sqrt(points[0].vt_weight / (source.w * source.length))
    cascode_vsg = vsg_sigma(cascode, points[1], kit, sigma_current)
    switch_vsg = vsg_sigma(switch, points[2], kit, sigma_current)
    return {
        "switch_low": math.hypot(switch_vsg, vout_max * sigma_current),
        "switch_high": math.hypot(switch_vsg, cascode_vsg),
        "cascode_high": math.hypot(source_vdsat, cascode_vsg),
        "cascode_low": math.hypot(switch_vsg, cascode_vsg),
    }


# kit data

def pdk_models():
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not models.is_dir():
        raise SystemExit(f"no ihp-sg13g2 ngspice models at {models}; set PDK_ROOT")
    return models


def kit_mismatch(device="hv_pmos"):
    text = (pdk_models() / "models" / "sg13g2_moshv_mismatch.lib").read_text()
    values = {}
    for line in text.splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 3 and fields[0].lower() == ".param":
            values[fields[1]] = float(fields[2])
    prefix = f"sg13g2_{device}_"
    try:
        return Mismatch(avt=values[prefix + "delvto_mm"],
                        abeta=values[prefix + "factuo_mm"],
                        sigma_w=values[prefix + "dw_mm"] * 1e6,
                        sigma_l=values[prefix + "dl_mm"] * 1e6)
    except KeyError as missing:
        raise SystemExit(f"sg13g2_moshv_mismatch.lib has no {missing}") from None


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for osdi in sorted((pdk_models() / "osdi").glob("*.osdi")):
        lines.append(f"osdi '{osdi}'")
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, name="deck"):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise RuntimeError(f"ngspice failed on {folder / name}.sp, see {name}.log")
    return result.stdout


def read_raw(path):
    """Vectors of an ngspice ASCII rawfile, by name."""
    lines = Path(path).read_text().splitlines()
    count = points = None
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [lines[index + 1 + k].split()[1].lower() for k in range(count)]
        elif line.startswith("Values:"):
            numbers = " ".join(lines[index + 1:]).split()
            break
    else:
        raise RuntimeError(f"{path} holds no values")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    return {name: table[:, k] for k, name in enumerate(names)}


def model_line(corner, mismatch=False):
    section = corner.section + ("_mismatch" if mismatch else "")
    return f".lib {pdk_models() / 'models' / 'cornerMOShv.lib'} {section}"


# Monte Carlo of one unit on the kit

MC_UNITS = 200
MC_SEED = 20261219


def unit_subcircuit():
    """The netlisted brace_unit as a subcircuit, made from its schematic by make."""
    subprocess.run(["make", "-s", "build/xschem/brace_unit.spice"], cwd=ROOT, check=True)
    text = (ROOT / "build" / "xschem" / "brace_unit.spice").read_text()
    lines = [line for line in text.splitlines() if line.strip().lower() != ".end"]
    lines = [("." + line[3:]) if line.startswith("**.subckt") or line.startswith("**.ends") else line for line in lines]
    if not any(line.startswith(".subckt brace_unit") for line in lines):
        raise RuntimeError("build/xschem/brace_unit.spice holds no brace_unit subcircuit")
    return "\n".join(lines)


def unit_monte_carlo(folder, corner_name="fast", units=MC_UNITS, seed=MC_SEED):
    """Currents of `units` separate brace_unit instances, each with its own mismatch draw, biased
    from the tool's operating point at one corner; and the tool's sigma(I)/I there."""
    design = size()
    corner = CORNER[corner_name]
    figures = design.figures[corner.name]
    lines = [
        f"* {units} brace_unit instances, each with its own mismatch draw, {corner.name}",
        f".option seed={seed}",
        model_line(corner, mismatch=True),
        f".lib {pdk_models() / 'models' / 'cornerCAP.lib'} cap_typ",
        f".temp {corner.temp}",
        unit_subcircuit(),
        f"vdd vdd 0 {VDD_MIN}",
        f"vbp vbp 0 {VDD_MIN - figures.source.vsg:.6f}",
        f"vbc vbc 0 {figures.node_x - figures.cascode.vsg:.6f}",
        f"vd d 0 {figures.node_s:.6f}",
    ]
    for k in range(units):
        lines += [f"xu{k} vdd vbp vbc n{k} brace_unit", f"vs{k} n{k} d 0", f".save i(vs{k})"]
    lines += [".control", "set filetype=ascii", "op", "write mc.raw", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, "mc")
    raw = read_raw(Path(folder) / "mc.raw")
    return np.array([raw[f"i(vs{k})"][0] for k in range(units)]), figures.sigma_current


def junctions(w, source_shared, drain_shared):
    def side(shared):
        if shared:
            return w * SHARED_DIFFUSION / 2, w + SHARED_DIFFUSION
        return w * END_DIFFUSION, 2 * (w + END_DIFFUSION)
    source_area, source_perimeter = side(source_shared)
    drain_area, drain_perimeter = side(drain_shared)
    return source_area, drain_area, source_perimeter, drain_perimeter


def stack_lines(name, geometry, source, gates, drain, body, w_scale=1.0, l_scale=1.0):
    nodes = [source] + [f"{name}_{k}" for k in range(1, geometry.segments)] + [drain]
    lines = []
    w, l = geometry.w * w_scale, geometry.l * l_scale
    for k in range(geometry.segments):
        area_s, area_d, perim_s, perim_d = junctions(w, k > 0, k < geometry.segments - 1)
        lines.append(f"x{name}m{k} {nodes[k + 1]} {gates[k]} {nodes[k]} {body} sg13_hv_pmos "
                     f"w={w:.6g}u l={l:.6g}u ng=1 m=1 as={area_s:.6g}p ad={area_d:.6g}p "
                     f"ps={perim_s:.6g}u pd={perim_d:.6g}u")
    return lines


# characterisation

def candidates():
    parts = [Geometry("cs", w, l, n) for w in CS_WIDTHS for n in CS_SEGMENTS for l in CS_SEGMENT_LENGTHS]
    parts += [Geometry("cas", w, l, 1, b) for w in CAS_WIDTHS for l in CAS_LENGTHS for b in CAS_BODY]
    parts += [Geometry("sw", w, l, 1, b) for w in SW_WIDTHS for l in SW_LENGTHS for b in SW_BODY]
    return parts


def deck_header(title, corner):
    return [f"* {title}, {corner.name}", model_line(corner), f".temp {corner.temp}",
            f"vbody body 0 {VDD_MIN}"]


def sweep_gates(corner, parts, folder):
    lines = deck_header("gate sweep at 100 nA", corner) + ["vsweep sweep 0 0"]
    for index, part in enumerate(parts):
        source = f"s{index}"
        lines += [f"vs{index} {source} 0 {VDD_MIN - part.vsb:.6g}",
                  f"eg{index} {source} g{index} sweep 0 1",
                  f"vd{index} {source} d{index} {REFERENCE_VSD}",
                  f".save i(vd{index})"]
        lines += stack_lines(f"a{index}", part, source, [f"g{index}"] * part.segments, f"d{index}", "body")
    # sweeping down from full conduction keeps long stacks out of gmin stepping
    lines += [".control", "set filetype=ascii", "dc vsweep 2.6 0.2 -0.01",
              "write sweep.raw", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, "sweep")
    raw = read_raw(Path(folder) / "sweep.raw")
    vsg = raw["v(v-sweep)"][::-1]
    target = math.log(UNIT_CURRENT)
    result = []
    for index in range(len(parts)):
        log_current = np.log(np.abs(raw[f"i(vd{index})"]))[::-1]
        above = np.nonzero(log_current > target)[0]
        if len(above) == 0 or above[0] < 8 or above[0] + 8 > len(vsg):
            raise RuntimeError(f"{parts[index]} does not reach 100 nA inside the sweep at {corner.name}")
        near = slice(above[0] - 8, above[0] + 8)
        if not np.all(np.diff(log_current[near]) > 0):
            raise RuntimeError(f"{parts[index]} is not monotonic near 100 nA at {corner.name}")
        spline = CubicSpline(log_current[near], vsg[near])
        result.append((float(spline(target)), 1 / float(spline(target, 1))))
    return result


def perturbations(part):
    step = 0.005
    cases = [("base", None, 0.0, 1.0, 1.0)]
    for k in range(part.segments):
        cases += [(f"g{k}p", k, step, 1.0, 1.0), (f"g{k}n", k, -step, 1.0, 1.0)]
    cases += [("wp", None, 0.0, 1.01, 1.0), ("wn", None, 0.0, 0.99, 1.0),
              ("lp", None, 0.0, 1.0, 1.01), ("ln", None, 0.0, 1.0, 0.99)]
    return step, cases


def sensitivities(corner, parts, vsgs, folder):
    lines = deck_header("gate, width and length sensitivities", corner)
    for index, (part, vsg) in enumerate(zip(parts, vsgs)):
        source = f"s{index}"
        lines.append(f"vs{index} {source} 0 {VDD_MIN - part.vsb:.6g}")
        _, cases = perturbations(part)
        for case, segment, offset, w_scale, l_scale in cases:
            name = f"c{index}{case}"
            gates = []
            for k in range(part.segments):
                gate = f"{name}g{k}"
                shift = offset if k == segment else 0.0
                lines.append(f"v{name}g{k} {source} {gate} {vsg + shift:.9f}")
                gates.append(gate)
            lines += [f"vd{name} {source} {name}d {REFERENCE_VSD}", f".save i(vd{name})"]
            lines += stack_lines(name, part, source, gates, f"{name}d", "body", w_scale, l_scale)
    lines += [".options reltol=1e-7 abstol=1e-16", ".control", "set filetype=ascii",
              "op", "write sense.raw", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, "sense")
    raw = read_raw(Path(folder) / "sense.raw")
    result = []
    for index, part in enumerate(parts):
        def current(case):
            return -float(raw[f"i(vdc{index}{case})"][0])
        step, _ = perturbations(part)
        base = current("base")
        gates = np.array([(current(f"g{k}p") - current(f"g{k}n")) / (2 * step * base)
                          for k in range(part.segments)])
        gm_id = float(gates.sum())
        weights = gates / gm_id
        result.append(dict(
            base=base,
            gm_id=gm_id,
            vt_weight=float(part.segments * np.sum(weights**2)),
            w_sensitivity=(current("wp") - current("wn")) / (0.02 * base),
            l_sensitivity=(current("lp") - current("ln")) / (0.02 * base),
        ))
    return result


def saturation(corner, parts, vsgs, folder):
    lines = deck_header("drain sweep at 100 nA", corner) + ["vdsweep dsweep 0 0"]
    for index, (part, vsg) in enumerate(zip(parts, vsgs)):
        source = f"s{index}"
        lines += [f"vs{index} {source} 0 {VDD_MIN - part.vsb:.6g}",
                  f"vg{index} {source} g{index} {vsg:.9f}",
                  f"ed{index} {source} x{index} dsweep 0 1",
                  f"vd{index} x{index} d{index} 0",
                  f".save i(vd{index})"]
        lines += stack_lines(f"a{index}", part, source, [f"g{index}"] * part.segments, f"d{index}", "body")
    lines += [".control", "set filetype=ascii", "dc vdsweep 1.5 0 -0.002",
              "write drain.raw", ".endc", ".end"]
    run_ngspice("\n".join(lines) + "\n", folder, "drain")
    raw = read_raw(Path(folder) / "drain.raw")
    vsd = raw["v(v-sweep)"][::-1]
    fit = (vsd >= CLM_FIT[0] - 1e-9) & (vsd <= CLM_FIT[1] + 1e-9)
    result = []
    for index in range(len(parts)):
        current = -raw[f"i(vd{index})"][::-1]
        slope, offset = np.polyfit(vsd[fit], current[fit], 1)
        ratio = current / (slope * vsd + offset)
        short = np.nonzero(ratio < 1 - SATURATION_LOSS)[0]
        if len(short) == 0 or short[-1] + 1 >= len(vsd):
            raise RuntimeError(f"{parts[index]} has no saturation edge at {corner.name}")

        # a short device whose current climbs steeply with VSD rises above the line fitted
        # at 1.0 to 1.5 V; its edge is left undefined, which keeps it out of the sizing
        if ratio[vsd < CLM_FIT[0]].max() > 1 + SATURATION_LOSS:
            result.append(dict(vdsat=math.nan))
            continue
        k = short[-1]
        edge = np.interp(1 - SATURATION_LOSS, ratio[k:k + 2], vsd[k:k + 2])
        result.append(dict(vdsat=float(edge)))
    return result


def chunks(parts, devices=40):
    group, count = [], 0
    for part in parts:
        if group and count + part.segments > devices:
            yield group
            group, count = [], 0
        group.append(part)
        count += part.segments
    if group:
        yield group


def characterize_chunk(corner, parts, work):
    work.mkdir(parents=True, exist_ok=True)
    swept = sweep_gates(corner, parts, work)
    points = [dict(vsg=vsg, gm_id=gm_id, vt_weight=1.0, w_sensitivity=math.nan, l_sensitivity=math.nan)
              for vsg, gm_id in swept]

    # only the source stacks need segment weights and width and length sensitivities
    stacks = [k for k, part in enumerate(parts) if part.role == "cs"]
    if stacks:
        sense = sensitivities(corner, [parts[k] for k in stacks], [points[k]["vsg"] for k in stacks], work)
        for k, s in zip(stacks, sense):
            # one Newton step puts the stack on 100 nA before its drain is swept
            vsg = points[k]["vsg"] + math.log(UNIT_CURRENT / s.pop("base")) / s["gm_id"]
            points[k].update(s, vsg=vsg)

    drain = saturation(corner, parts, [point["vsg"] for point in points], work)
    return [dict(role=part.role, w=part.w, l=part.l, segments=part.segments, vsb=part.vsb,
                 corner=corner.name, **point, **d) for part, point, d in zip(parts, points, drain)]


def characterize(parts=None, corners=CORNERS, folder=None, workers=None):
    """Simulates every candidate at 100 nA at every corner; rows for the table."""
    parts = candidates() if parts is None else parts
    workers = workers or min(4, os.cpu_count() or 1)
    with tempfile.TemporaryDirectory(prefix="brace_sizing_") as scratch:
        base = Path(folder or scratch)
        jobs = [(corner, group, base / corner.name / f"chunk{k}")
                for corner in corners for k, group in enumerate(chunks(parts))]
        with ThreadPoolExecutor(workers) as pool:
            results = list(pool.map(lambda job: characterize_chunk(*job), jobs))
    return [row for rows in results for row in rows]


COLUMNS = ("role", "w", "l", "segments", "vsb", "corner", "vsg", "gm_id", "vt_weight",
           "w_sensitivity", "l_sensitivity", "vdsat")


def write_table(rows, path=TABLE):
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by python3 -m brace.sizing --characterize from the kit's hv PMOS models; do not edit.\n")
        handle.write("# One device (or series stack) at 100 nA: w and l in um (l per segment), vsb and vsg in V,\n")
        handle.write(f"# gm_id in 1/V at VSD {REFERENCE_VSD} V, vdsat in V where the current is "
                     f"{SATURATION_LOSS:.0%} below its saturation line;\n")
        handle.write("# vt_weight, w_sensitivity and l_sensitivity are measured on the source stacks only.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row[c]:.6g}" if isinstance(row[c], float) else row[c] for c in COLUMNS])


def read_table(path=TABLE):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    table = {}
    for row in csv.DictReader(lines):
        geometry = Geometry(row["role"], float(row["w"]), float(row["l"]), int(row["segments"]),
                            float(row["vsb"]))
        point = Point(*(float(row[c]) for c in COLUMNS[6:]))
        table[(geometry.key(), row["corner"])] = point
    if not table:
        raise SystemExit(f"{path} holds no rows; run python3 -m brace.sizing --characterize")
    return table


def lookup(table, geometry, corner, vsb=None):
    """Point of a device at a corner, interpolated linearly in its source-body voltage."""
    if geometry.role == "cs":
        return table[(geometry.key(), corner)]
    grid = SW_BODY if geometry.role == "sw" else CAS_BODY
    vsb = geometry.vsb if vsb is None else vsb
    vsb = min(max(vsb, grid[0]), grid[-1])
    upper = next(k for k, value in enumerate(grid) if value >= vsb - 1e-12)
    lower = max(upper - 1, 0)
    low = table[(replace(geometry, vsb=grid[lower]).key(), corner)]
    high = table[(replace(geometry, vsb=grid[upper]).key(), corner)]
    if upper == lower:
        return low
    t = (vsb - grid[lower]) / (grid[upper] - grid[lower])
    return Point(*(a + t * (b - a) for a, b in zip(astuple(low), astuple(high))))


# sizing

@dataclass
class CornerFigures:
    corner: Corner
    source: Point
    cascode: Point
    switch: Point
    sigma_current: float
    overdrive: float
    bounds: dict
    margin: float
    slack: float
    source_window: tuple
    node_x: float
    node_s: float


@dataclass
class Design:
    source: Geometry
    cascode: Geometry
    switch: Geometry
    sigma_bound: float
    sigma_design: float
    z: float
    figures: dict

    def devices(self):
        return (("CS", self.source), ("CAS", self.cascode), ("SW", self.switch))


def out_of_range(w, l):
    return not (W_RANGE[0] <= w <= W_RANGE[1] and L_RANGE[0] <= l <= L_RANGE[1])


def corner_figures(table, kit, source, cascode, switch, corner, vdd=VDD_MIN, sigma_margin=SIGMA_DESIGN):
    """Operating point, margins and windows of one unit at a corner.

    Three gaps share what is left above the saturation voltages: SW against VOUT,max, CAS
    between S and X, CS below VDD. S sits where the switch puts it with its gate at the latch
    low level, and X sits midway in the room that S leaves it."""
    vout = corner.vout_max
    point_cs = lookup(table, source, corner.name)
    node_s = SWITCH_LOW
    for _ in range(20):
        point_sw = lookup(table, switch, corner.name, vdd - node_s)
        node_s = SWITCH_LOW + point_sw.vsg

    # the cascode's source sits near the middle of its window, for its body bias
    node_x = vdd - point_cs.vdsat
    for _ in range(20):
        point_cas = lookup(table, cascode, corner.name, vdd - node_x)
        top = vdd - point_cs.vdsat
        bottom = node_s + point_cas.vdsat
        node_x = (top + bottom) / 2

    sigma_current = current_sigma(source, point_cs, kit)
    bounds = bound_sigmas((source, cascode, switch), (point_cs, point_cas, point_sw),
                          kit, sigma_margin, vout)
    margin = margin_factor() * max(bounds.values())
    saturation_sum = point_cs.vdsat + point_cas.vdsat + point_sw.vdsat
    slack = vdd - vout - saturation_sum - margin - BIAS_SPREAD
    share = margin / 3
    window = (vout + point_sw.vdsat + share, vdd - point_cs.vdsat - point_cas.vdsat - 2 * share)
    return CornerFigures(corner, point_cs, point_cas, point_sw, sigma_current, 2 / point_cs.gm_id,
                         bounds, margin, slack, window, node_x, node_s)


def choose_cascode(table, vsb=0.6):
    # vsb is about the CS drop at slow_hot
    parts = [Geometry("cas", w, l, 1, CAS_BODY[0]) for w in CAS_WIDTHS for l in CAS_LENGTHS]
    vdsat = {p: lookup(table, p, HEADROOM_CORNER, vsb).vdsat for p in parts}
    vdsat = {p: v for p, v in vdsat.items() if math.isfinite(v)}
    best = min(vdsat.values())
    fit = [p for p in parts if vdsat[p] <= best + CASCODE_TOLERANCE]
    return min(fit, key=lambda p: (p.area, p.l))


def size(table=None, kit=None):
    """Sizes the unit: the cascode for the lowest saturation voltage, the switch for the S node,
    and the source for the least area that meets sigma(I)/I at every corner and the headroom."""
    table = read_table() if table is None else table
    kit = kit_mismatch() if kit is None else kit
    bound = sigma_bound()
    target = min(SIGMA_DESIGN, bound)
    cascode = choose_cascode(table)
    sources = sorted((Geometry("cs", w, l, n) for w in CS_WIDTHS for n in CS_SEGMENTS
                      for l in CS_SEGMENT_LENGTHS),
                     key=lambda p: (p.area, p.segments, -p.w))
    sources = [p for p in sources
               if all(current_sigma(p, lookup(table, p, c.name), kit) <= target for c in CORNERS)]

    # narrowest switch first, because every unit's SWP drain sits on IOUT
    for width in SW_WIDTHS:
        options = []
        for length in SW_LENGTHS:
            switch = Geometry("sw", width, length, 1, SW_BODY[0])
            for source in sources:
                figures = {c.name: corner_figures(table, kit, source, cascode, switch, c) for c in CORNERS}
                if not all(math.isfinite(f.switch.vdsat) for f in figures.values()):
                    break
                if not all(f.slack >= 0 for f in figures.values()):
                    continue
                if not all(f.source_window[0] <= f.node_s <= f.source_window[1] for f in figures.values()):
                    continue
                hot = figures[HEADROOM_CORNER]
                miss = abs(hot.node_s - sum(hot.source_window) / 2)
                options.append(((round(miss, 3), source.area, length), source, switch, figures))
                break
        if options:
            break
    else:
        raise SystemExit("no candidate meets sigma(I)/I, the headroom and the S window; widen the candidate lists")
    _, source, switch, figures = min(options, key=lambda option: option[0])
    design = Design(source, cascode, switch, bound, target, z_all_units(), figures)
    for name, part in design.devices():
        if out_of_range(part.w, part.l):
            raise SystemExit(f"{name} {part.w} um / {part.l} um is outside the model's range")
    return design


# schematics

def number(value):
    return f"{value:.4g}"


def device(name, x, y, w, l, source_shared=False, drain_shared=False):
    area_s, area_d, perim_s, perim_d = junctions(w, source_shared, drain_shared)
    return (f"C {{hv_pmos.sym}} {x} {y} 0 0 {{name={name} w={number(w)}u l={number(l)}u ng=1 m=1 "
            f"as={number(area_s)}p ad={number(area_d)}p ps={number(perim_s)}u pd={number(perim_d)}u "
            f"model=sg13_hv_pmos spiceprefix=X}}")


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, x, y, body, size=0.25):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin(self, kind, index, x, y, net):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

    def label(self, x, y, net, left=False):
        self.labels += 1
        flip = 0 if left else 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def mos(self, name, x, y, gate, source, drain, body, w, l, **shared):
        self.lines.append(device(name, x, y, w, l, **shared))
        self.label(x - 20, y, gate, left=True)
        self.label(x + 20, y - 30, source)
        self.label(x + 20, y + 30, drain)
        self.label(x + 20, y, body)

    def capacitor(self, name, x, y, top, bottom, femto):
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cparasitic C={number(femto)}f spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def render(self):
        return "\n".join(self.lines) + "\n"


def unit_schematic(design):
    source, cascode = design.source, design.cascode
    fast = design.figures["fast"]
    hot = design.figures[HEADROOM_CORNER]
    worst = max(design.figures.values(), key=lambda f: f.sigma_current)
    sheet = Sheet()
    sheet.text(-400, -300, "brace_unit: written by python3 -m brace.sizing, so edit the tool rather than this sheet", 0.3)
    for k, (kind, net) in enumerate((("iopin", "VDD"), ("ipin", "VBP"), ("ipin", "VBC"), ("iopin", "D"))):
        sheet.pin(kind, k + 1, -380, -220 + 40 * k, net)

    nets = ["VDD"] + [f"STACK{k}" for k in range(1, source.segments)] + ["CS_DRAIN"]
    for k in range(source.segments):
        y = -200 + 100 * k
        sheet.mos(f"MCS{k + 1}", 0, y, "VBP", nets[k], nets[k + 1], "VDD", source.w, source.l,
                  source_shared=k > 0, drain_shared=k < source.segments - 1)
    sheet.text(80, -220, "\n".join([
        f"CS: {source.segments} x {number(source.w)}u / {number(source.l)}u in series, "
        f"{number(source.area)} um2 in all",
        f"least area for sigma(I)/I at most {design.sigma_design:.1%} at every corner "
        f"(bound {design.sigma_bound:.2%}): {worst.sigma_current:.2%} at {worst.corner.name}",
        f"2I/gm {fast.overdrive:.3f} V at fast, {hot.overdrive:.3f} V at slow_hot",
        f"VSD,sat {hot.source.vdsat:.3f} V leaves {hot.slack:.3f} V of headroom at slow_hot",
        f"segments of {number(L_RANGE[1])} um at most keep the model in range",
    ]))

    y = -200 + 100 * source.segments + 40
    sheet.mos("MCAS", 0, y, "VBC", "CS_DRAIN", "D", "VDD", cascode.w, cascode.l)
    sheet.text(80, y - 20, "\n".join([
        f"CAS: {number(cascode.w)}u / {number(cascode.l)}u, weak inversion at 100 nA",
        f"VSD,sat {hot.cascode.vdsat:.3f} V at slow_hot, the smallest area within "
        f"{CASCODE_TOLERANCE * 1e3:.0f} mV of the lowest candidate",
    ]))

    sheet.capacitor("CWD", -200, y + 120, "D", "VDD", WIRE_DRAIN_FF)
    sheet.capacitor("CWX", -300, y + 120, "CS_DRAIN", "VDD", WIRE_INTERNAL_FF)
    sheet.text(-400, y + 180, "\n".join([
        "Local wiring in the tile, returned to VDD (the cell has no VSS pin).",
        "The section line's capacitance comes from the drawn array's extraction.",
    ]))
    return sheet.render()


def switch_schematic(design):
    switch = design.switch
    hot = design.figures[HEADROOM_CORNER]
    sheet = Sheet()
    sheet.text(-400, -300, "brace_switch: written by python3 -m brace.sizing, so edit the tool rather than this sheet", 0.3)
    ports = (("iopin", "S"), ("ipin", "GP"), ("ipin", "GN"), ("iopin", "IOUT"), ("iopin", "VSS"), ("iopin", "VDD"))
    for k, (kind, net) in enumerate(ports):
        sheet.pin(kind, k + 1, -380, -220 + 40 * k, net)
    sheet.mos("MSWP", 0, 0, "GP", "S", "IOUT", "VDD", switch.w, switch.l)
    sheet.mos("MSWN", 300, 0, "GN", "S", "VSS", "VDD", switch.w, switch.l)
    low, high = hot.source_window
    sheet.text(-400, 80, "\n".join([
        f"SWP and SWN: {number(switch.w)}u / {number(switch.l)}u for one unit; a section uses m = its unit count.",
        f"The narrowest width keeps the drains on IOUT small. With the gate at {SWITCH_LOW:.1f} V the switch",
        f"puts S at {hot.node_s:.2f} V at slow_hot, inside {low:.2f} to {high:.2f} V, "
        f"and saturates at VSD {hot.switch.vdsat:.3f} V.",
        "Wiring of S comes from the drawn array's extraction, and IOUT's is loaded in brace_core.",
    ]))
    return sheet.render()


def write_schematics(design, unit_path=UNIT_SCHEMATIC, switch_path=SWITCH_SCHEMATIC):
    Path(unit_path).write_text(unit_schematic(design))
    Path(switch_path).write_text(switch_schematic(design))


# report

def report(design):
    s, c, w = design.source, design.cascode, design.switch
    lines = [
        f"sigma(I)/I bound {design.sigma_bound:.3%}, designed for {design.sigma_design:.2%}; "
        f"z {design.z:.3f}, S = 3z = {3 * design.z:.2f}",
        f"CS   {s.segments} x {number(s.w)} um / {number(s.l)} um in series ({number(s.area)} um2)",
        f"CAS  {number(c.w)} um / {number(c.l)} um",
        f"SW   {number(w.w)} um / {number(w.l)} um a unit, gate low level {SWITCH_LOW} V",
        "",
        f"every corner at VDD {VDD_MIN} V; voltages in V, VSB of CAS and SW from the nodes below",
    ]
    columns = (
        ("VOUT,max", lambda f: f.corner.vout_max),
        ("sigma(I)/I %", lambda f: 100 * f.sigma_current),
        ("2I/gm CS", lambda f: f.overdrive),
        ("VSG CS", lambda f: f.source.vsg),
        ("VSD,sat CS", lambda f: f.source.vdsat),
        ("VSG CAS", lambda f: f.cascode.vsg),
        ("VSD,sat CAS", lambda f: f.cascode.vdsat),
        ("VSG SW", lambda f: f.switch.vsg),
        ("VSD,sat SW", lambda f: f.switch.vdsat),
        ("largest bound sigma", lambda f: max(f.bounds.values())),
        ("margin S*sigma", lambda f: f.margin),
        ("slack", lambda f: f.slack),
        ("S window low", lambda f: f.source_window[0]),
        ("S window high", lambda f: f.source_window[1]),
        ("S with gate low", lambda f: f.node_s),
        ("X (CS drain)", lambda f: f.node_x),
        ("VBP", lambda f: VDD_MIN - f.source.vsg),
        ("VBC", lambda f: f.node_x - f.cascode.vsg),
    )
    names = list(design.figures)
    lines.append(f"{'':22}" + "".join(f"{name:>10}" for name in names))
    for title, value in columns:
        lines.append(f"{title:22}" + "".join(f"{value(design.figures[name]):10.4f}" for name in names))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--characterize", action="store_true",
                        help="simulate the candidates at every corner and rewrite the table first")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--unit", default=str(UNIT_SCHEMATIC))
    parser.add_argument("--switch", default=str(SWITCH_SCHEMATIC))
    parser.add_argument("--keep", help="folder for the characterisation decks and logs")
    args = parser.parse_args(argv)

    if args.characterize:
        write_table(characterize(folder=args.keep), args.table)
    design = size(read_table(args.table))
    write_schematics(design, args.unit, args.switch)
    print(report(design))


if __name__ == "__main__":
    main()
