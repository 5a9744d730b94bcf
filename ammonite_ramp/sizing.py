"""Hand sizing of the ramp generator, and the sizing table that schematics, layouts and benches read.

Run as python3 -m ammonite_ramp.sizing to recompute the table and the sizing report from the kit's models, or
with --check FOLDER to rerun it into FOLDER and fail when the committed table or report differs from the fresh run
or a budget does not close.
"""

import argparse
import dataclasses
import difflib
import math
import os
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

KIT = "sky130"
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8_lvt"}
POLARITIES = {"nfet": "nfet", "pfet": "pfet"}
MINIMUM_W = 0.42
MINIMUM_L = 0.35
ROOT = Path(__file__).resolve().parent.parent
TABLE = Path(__file__).resolve().parent / "sizing.toml"
REPORT = ROOT / "doc" / "sizing.rst"
LIMITS = ROOT / "signoff" / "ramp.limits.toml"
CROSSINGS = ROOT / "signoff" / "ramp.corners-crossings.toml"
MODELS_GLOBAL = "libs.tech/combined/continuous/models_global.spice"

# plan targets, which the computation below may change with its reason
STEPS = 1020
VREF = 0.5
SPAN_TARGET = 0.49
R_THEVENIN_TARGET = 800.0
PMOS_CELLS = 3
NMOS_CELLS = 252
SEGMENT_CELLS = 32
UNITS = 4
LOAD_CAPACITANCE = 2e-12
OUT_PARASITICS = 0.6e-12
STEP_PERIOD = 5e-9
SETTLE_FRACTION = 0.25
# The bias block holds the NMOS cell's drain at a tap of R_REF, 27 of its 46 units, VREF 27 / 46, through the
# cascodes' gate, and the switch pair's common node at tap 39 through VSWN (design review, cascoded lines and
# rails of the third attempt).
CELL_DRAIN_N = 0.2935
TAIL_N = 0.4239
CELL_DRAIN_P = 0.27
ZOUT_MINIMUM = 0.6e9
ZOUT_CORNER = "ss_hot_low"
INL_YIELD_TARGET = 0.8
YIELD_PERCENTILE = 99.9
DIES = 10000
SEED = 20260
CLOCK_PATH_MAXIMUM = 1.0e-9
CLOCK_CORNER = "ss_hot_low"
LOGIC_MAXIMUM = 200e-6
LOGIC_CORNER = "fs_hot_high"
BIAS_NOISE_MAXIMUM = 30e-6
# the amplifiers, the three rail buffers and their bias, with the VCN buffer of the cascoded lines
OTHER_BIAS_CURRENT = 80e-6

# the load divider in units of one resistor, R_BOT = 2.5 R_TOP as in the plan
RESISTOR_WIDTH = 2.85
UNIT_RESISTANCE = 560.0
TOP_UNITS = 2
BOTTOM_UNITS = 5
REFERENCE_CELLS = 32
FILTER_RESISTOR_WIDTH = 0.35

NMOS_CELL_CANDIDATES = [(w, l) for w in (1.0, 1.5, 2.0, 2.5, 3.0) for l in (12.0, 16.0, 20.0)]
NMOS_SWITCH_CANDIDATES = [(w, l) for w in (0.42, 1.0, 2.0, 4.0) for l in (0.35, 0.5, 0.7, 1.0)]
# one cascode for each NMOS cell, as small as keeps it saturated at the bottom of the ramp at ss_hot_low
CASCODE_N = (1.0, 0.5)
# W/L of 4 as in design review R11 sets the PMOS cell's headroom, and scaling W and L together keeps it
PMOS_CELL_CANDIDATES = [(8.0, 2.0), (12.0, 3.0), (16.0, 4.0), (20.0, 5.0)]
SIGMA_P_MAXIMUM = 0.025
PMOS_SWITCH_CANDIDATES = [(w, 0.35) for w in (1.0, 2.0, 4.0)]
FILTER_CANDIDATES = [(r, c) for c in (20e-12, 25e-12, 30e-12, 40e-12, 80e-12) for r in (200e3, 500e3, 1e6)]
# input noise of the bias block's amplifier, as the thermal noise of this resistance: about 29 nV/rtHz
OTA_NOISE_RESISTANCE = 50e3


class SizingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def polarity(self):
        return POLARITIES[self.kind]

    @property
    def area(self):
        return self.w * self.l


# which entry sizes each transistor of each schematic
SCHEMATIC_DEVICES = {
    "unit_n": {"M1": "unit_n"},
    "unit_p": {"M1": "unit_p"},
    "steer_n": {"M1": "switch_n", "M2": "switch_n"},
    "steer_p": {"M1": "switch_p", "M2": "switch_p"},
    "slice_n": {"M1": "cascode_n"},
    "slice_p": {},
}


def check_kit(kit):
    if kit != KIT:
        raise SizingError(f"kit {kit!r} is not supported, only {KIT!r}")


def device(entry, name="device"):
    """A Device from a table entry, refused when garbled or below the kit's minimum."""
    if not isinstance(entry, dict) or set(entry) != {"kind", "w", "l"}:
        raise SizingError(f"{name}: an entry needs exactly kind, w and l, not {entry!r}")
    kind, w, l = entry["kind"], entry["w"], entry["l"]
    if kind not in MODELS:
        raise SizingError(f"{name}: kind {kind!r} is not one of {sorted(MODELS)}")
    for key, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{name}: {key} = {value!r} is not a number of microns")
    if w < MINIMUM_W:
        raise SizingError(f"{name}: W {w} um is below the kit's minimum of {MINIMUM_W} um")
    if l < MINIMUM_L:
        raise SizingError(f"{name}: L {l} um is below the project's minimum of {MINIMUM_L} um")
    return Device(kind, float(w), float(l))


def load(path=TABLE):
    """The sizing table, refused when missing or garbled."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the sizing table {path}: {error}") from error
    for section in ("devices", "load", "rails", "filter"):
        if not isinstance(table.get(section), dict):
            raise SizingError(f"the sizing table {path} has no [{section}]")
    if table.get("kit") != KIT:
        raise SizingError(f"the sizing table {path} is for kit {table.get('kit')!r}, not {KIT!r}")
    return table


def entries(path=TABLE):
    return load(path)["devices"]


def devices(table=None):
    table = entries() if table is None else table
    return {name: device(entry, name) for name, entry in table.items()}


def unit_current(path=TABLE):
    return load(path)["load"]["unit_current"]


# the computation


def mismatch_constant(kind):
    """The kit's threshold matching constant of a device kind, in V um, read from its model files."""
    from . import spice

    path = spice.library().parent / "continuous" / "models_global.spice"
    name = f"sw_mm_vth0_{MODELS[kind]}"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read the kit's matching constants: {error}") from error
    for line in text.splitlines():
        words = line.replace("+", " ").split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise SizingError(f"{path} gives no matching constant {name}")


def sigma_current(kind, gm_over_id, area):
    """sigma(I)/I of one device from the kit's threshold mismatch and its gm/Id."""
    if area <= 0 or gm_over_id <= 0:
        raise SizingError("sigma needs a positive area and gm/Id")
    return gm_over_id * mismatch_constant(kind) / math.sqrt(area)


def worst(values, greatest=True):
    """(key, value) of the greatest or least value of a mapping, refused when empty or not numbers."""
    if not values:
        raise SizingError("there is nothing to pick a worst from")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{key}: {value!r} is not a number")
    pick = max if greatest else min
    key = pick(values, key=lambda name: values[name])
    return key, values[key]


def staircase_settling(tau, clock_path, period=STEP_PERIOD, fraction=SETTLE_FRACTION):
    """Clock path plus the time to settle within fraction of a step, counting the residue of earlier steps."""
    if tau <= 0 or clock_path < 0:
        raise SizingError("settling needs a positive time constant and a clock path of zero or more")
    return clock_path + tau * math.log(1 / fraction / (1 - math.exp(-period / tau)))


@dataclasses.dataclass
class Context:
    folder: Path
    corners: dict
    crossings: dict
    limits: dict

    def run_folder(self, *parts):
        return self.folder.joinpath(*parts)


def specification(path=LIMITS):
    """The specification's rows by name, refused when a row that the sizing bounds is missing."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the specification {path}: {error}") from error
    specs = {entry["name"]: entry for entry in limits.get("spec", [])}
    for name in ("dnl", "inl", "span", "settling", "noise", "supply_current"):
        if name not in specs:
            raise SizingError(f"{path} has no spec row {name}")
    return specs


def context(folder):
    from . import spice

    return Context(Path(folder), spice.corners(LIMITS), spice.corners(CROSSINGS), specification())


def levels(vdd, span):
    """OUT at the top (code 0), at code 510 and at the bottom (code 1020) of the ramp."""
    v_th = vdd * BOTTOM_UNITS / (TOP_UNITS + BOTTOM_UNITS)
    lsb = span / STEPS
    return {"top": v_th + UNITS * PMOS_CELLS * lsb, "middle": v_th - 498 * lsb,
            "bottom": v_th - UNITS * NMOS_CELLS * lsb}


def ideal_span(top_units, bottom_units, reference_units, reference_cells, vref=VREF):
    """The span of ideal cells, a ratio of resistor units and reference cells."""
    units = top_units * bottom_units / (top_units + bottom_units)
    return STEPS * vref * units / (reference_units * reference_cells)


def lsb_current(r_unit, reference_units, reference_cells, vref=VREF):
    return vref / (reference_units * r_unit * reference_cells)


def size_load(job):
    """Unit resistor, divider, reference resistor and reference diode."""
    from . import characterise, spice

    tt = job.corners["tt"]
    first, second = 2.0, 6.0
    r_first = characterise.resistance(RESISTOR_WIDTH, first, tt, job.run_folder("resistor", "first"))
    r_second = characterise.resistance(RESISTOR_WIDTH, second, tt, job.run_folder("resistor", "second"))
    per_micron = (r_second - r_first) / (second - first)
    length = round(first + (UNIT_RESISTANCE - r_first) / per_micron, 2)
    if length < 0.5:
        raise SizingError(f"a unit resistor of {UNIT_RESISTANCE} ohm would be {length} um long")
    r_unit_tt = characterise.resistance(RESISTOR_WIDTH, length, tt, job.run_folder("resistor", "unit"))

    r_th_units = TOP_UNITS * BOTTOM_UNITS / (TOP_UNITS + BOTTOM_UNITS)
    reference_units = math.floor(STEPS * VREF * r_th_units / (SPAN_TARGET * REFERENCE_CELLS))
    span = ideal_span(TOP_UNITS, BOTTOM_UNITS, reference_units, REFERENCE_CELLS)

    every = {**job.corners, **job.crossings}
    jobs = [(corner, job.run_folder("resistor", name)) for name, corner in every.items()]
    r_unit = dict(zip(every, (characterise.resistance(RESISTOR_WIDTH, length, corner, folder)
                              for corner, folder in jobs)))
    unit_currents = {name: lsb_current(r_unit[name], reference_units, REFERENCE_CELLS) for name in every}
    return {
        "resistor_w": RESISTOR_WIDTH, "resistor_l": length, "r_unit_tt": r_unit_tt, "per_micron": per_micron,
        "top_units": TOP_UNITS, "bottom_units": BOTTOM_UNITS, "reference_units": reference_units,
        "reference_cells": REFERENCE_CELLS, "span": span, "r_unit": r_unit, "unit_currents": unit_currents,
        "unit_current": unit_currents["tt"], "r_thevenin_tt": r_unit_tt * r_th_units,
        "reference_current_tt": VREF / (reference_units * r_unit_tt),
    }


def r_thevenin(load_sizes, corner_name):
    units = load_sizes["top_units"] * load_sizes["bottom_units"] / (load_sizes["top_units"] + load_sizes["bottom_units"])
    return load_sizes["r_unit"][corner_name] * units


def settling_at(load_sizes, corner_name, clock_path):
    capacitance = LOAD_CAPACITANCE + OUT_PARASITICS
    return staircase_settling(r_thevenin(load_sizes, corner_name) * capacitance, clock_path)


def supply_parts(load_sizes, corner_name, vdd, logic_current):
    """The VDD current of the cells, of R_BOT at the top of the ramp, of the bias and of the logic."""
    r_unit = load_sizes["r_unit"][corner_name]
    top = levels(vdd, load_sizes["span"])["top"]
    return {"cells": STEPS * load_sizes["unit_currents"][corner_name],
            "divider": top / (r_unit * load_sizes["bottom_units"]),
            "bias": 2 * VREF / (load_sizes["reference_units"] * r_unit) + OTHER_BIAS_CURRENT,
            "logic": logic_current}


def cascode_of(cell):
    """(cascode device, common-node target) of an NMOS cell's line, None for a PMOS cell."""
    return (Device("nfet", *CASCODE_N), TAIL_N) if cell.polarity == "nfet" else None


def _operating_all(job, pairs, corner_names, drain, load_sizes, tag):
    from . import characterise, spice

    calls, keys = [], []
    for index, (cell, switch) in enumerate(pairs):
        for name in corner_names:
            corner = {**job.corners, **job.crossings}[name]
            calls.append((cell, switch, drain, load_sizes["unit_currents"][name], corner,
                          levels(corner.vdd, load_sizes["span"]), job.run_folder(tag, f"{index}_{name}"),
                          cascode_of(cell)))
            keys.append((index, name))
    results = _parallel(characterise.operating, calls)
    return {key: result for key, result in zip(keys, results)}


def _parallel(function, calls):
    import concurrent.futures

    workers = max(1, min(len(calls), os.cpu_count() or 1))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda arguments: function(*arguments), calls))


def size_nmos(job, load_sizes):
    """Each NMOS cell of the candidates with the smallest switch that reaches the impedance at the bottom, by area."""
    cells = sorted(NMOS_CELL_CANDIDATES, key=lambda size: (size[0] * size[1], size))
    switches = sorted(NMOS_SWITCH_CANDIDATES, key=lambda size: (size[0] * size[1], size))
    pairs = [(Device("nfet", *cell), Device("nfet", *switch)) for cell in cells for switch in switches]
    found = _operating_all(job, pairs, [ZOUT_CORNER], CELL_DRAIN_N, load_sizes, "nmos_search")
    chosen = {}
    for index, (cell, switch) in enumerate(pairs):
        result = found[(index, ZOUT_CORNER)]
        if cell not in chosen and result["zout_bottom_ohm"] >= ZOUT_MINIMUM and result["margin_switch_bottom_v"] > 0:
            chosen[cell] = (switch, result)
    if not chosen:
        best = max(range(len(pairs)), key=lambda index: found[(index, ZOUT_CORNER)]["zout_bottom_ohm"])
        raise SizingError(f"no NMOS cell and switch of the candidates reaches {ZOUT_MINIMUM / 1e9} Gohm at the bottom "
                          f"at {ZOUT_CORNER}: the best is {pairs[best]} with "
                          f"{found[(best, ZOUT_CORNER)]['zout_bottom_ohm'] / 1e9:.3f} Gohm")
    return [(cell, switch, result) for cell, (switch, result) in chosen.items()], found, pairs


def size_pmos(job, load_sizes):
    """The smallest PMOS cell of W/L 4 that matches, with the smallest switch that keeps both saturated."""
    pairs = [(Device("pfet", *cell), Device("pfet", *switch)) for cell in PMOS_CELL_CANDIDATES
             for switch in sorted(PMOS_SWITCH_CANDIDATES, key=lambda size: (size[0] * size[1], size))]
    names = list(job.corners)
    found = _operating_all(job, pairs, names, CELL_DRAIN_P, load_sizes, "pmos_search")
    for index, (cell, switch) in enumerate(pairs):
        margins = [found[(index, name)][f"margin_{part}_{level}_v"] for name in names
                   for part in ("cell", "switch") for level in ("top", "bottom")]
        sigma = max(sigma_current("pfet", found[(index, name)]["gm_cell_s"] / found[(index, name)]["id_diode_a"],
                                  cell.area) for name in names)
        if min(margins) > 0 and sigma <= SIGMA_P_MAXIMUM:
            return cell, switch, {name: found[(index, name)] for name in names}
    raise SizingError(f"no PMOS cell and switch of the candidates stays saturated at both ends of the ramp "
                      f"with a sigma(I)/I of {SIGMA_P_MAXIMUM:.1%} or less")


def characterise_pair(job, load_sizes, cell, switch, drain, tag):
    names = list(job.corners)
    found = _operating_all(job, [(cell, switch)], names, drain, load_sizes, tag)
    return {name: found[(0, name)] for name in names}


def current_tables(job, load_sizes, cell, switch, drain, tag):
    """The cell-and-switch I(V) over the whole ramp of each corner, normalised to its current at code 510."""
    from . import characterise

    calls, names = [], list(job.corners)
    for name in names:
        corner = job.corners[name]
        at = levels(corner.vdd, load_sizes["span"])
        calls.append((cell, switch, drain, load_sizes["unit_currents"][name], corner,
                      round(at["bottom"] - 0.05, 2), round(at["top"] + 0.05, 2), job.run_folder(tag, name),
                      cascode_of(cell)))
    tables = {}
    for name, (volts, amperes) in zip(names, _parallel(characterise.current_table, calls)):
        middle = levels(job.corners[name].vdd, load_sizes["span"])["middle"]
        tables[name] = (volts, amperes / np.interp(middle, volts, amperes))
    return tables


def bow(tables_n, tables_p, load_sizes, corner_names, vdd):
    """Best-fit INL of the ramp with ideal cells and each corner's I(V) tables, in LSB."""
    from . import transfer

    found = {}
    for name in corner_names:
        currents = np.array([[[load_sizes["unit_currents"][name] * cells for _, _, cells in transfer.LINES]] * UNITS])
        r_th = r_thevenin(load_sizes, name)
        v_th = vdd[name] * load_sizes["bottom_units"] / (load_sizes["top_units"] + load_sizes["bottom_units"])
        ramp = transfer.levels(currents, tables_p[name], tables_n[name], v_th, r_th)
        found[name] = float(np.max(np.abs(transfer.best_fit_inl(ramp))))
    return found


@dataclasses.dataclass(frozen=True)
class Budget:
    name: str
    value: float
    limit: float
    upper: bool
    unit: str
    where: str

    @property
    def holds(self):
        return self.value <= self.limit if self.upper else self.value >= self.limit

    @property
    def margin(self):
        """The share of the limit left over, negative when the budget does not close."""
        return (self.limit - self.value) / self.limit if self.upper else (self.value - self.limit) / self.limit

    def __str__(self):
        bound = "at most" if self.upper else "at least"
        verdict = "holds" if self.holds else "does not close"
        return f"{self.name}: {self.value:.4g} {self.unit} at {self.where} against {bound} {self.limit:g} {self.unit}, {verdict}"


# the devices of a line that must stay saturated, by the polarity of its cells
LINE_PARTS = {"nfet": ("cell", "cascode", "switch"), "pfet": ("cell", "switch")}


def saturated(operating, parts, ends=("top", "bottom")):
    """Refuse a cell whose cell, cascode or switch leaves saturation at either end of the ramp at any corner."""
    try:
        margins = {f"the {part} at the {end} of the ramp at {name}": figures[f"margin_{part}_{end}_v"]
                   for name, figures in operating.items() for part in parts for end in ends}
    except KeyError as error:
        raise SizingError(f"the operating points give no {error.args[0]}") from error
    where, least = worst(margins, greatest=False)
    if least <= 0:
        raise SizingError(f"{where} is {-least * 1e3:.1f} mV short of saturation")
    return where, least


def budgets(results):
    """Every budget of the sizing against its limit or target, each at its worst corner."""
    limits = results["limits"]
    corners, every = results["corners"], results["corners"] + results["crossings"]
    pick = lambda figures, names, greatest=True: worst({name: figures(name) for name in names}, greatest)
    found = []

    def add(name, figures, names, limit, upper, unit):
        where, value = pick(figures, names, upper)
        found.append(Budget(name, value, limit, upper, unit, where))

    add("span", lambda name: results["span"][name], corners, limits["span"]["min"], False, "V")
    add("INL at the 99.9th percentile", lambda name: results["yield"]["inl"], [results["yield"]["corner"]],
        INL_YIELD_TARGET, True, "LSB")
    add("DNL at the 99.9th percentile", lambda name: results["yield"]["dnl"], [results["yield"]["corner"]],
        limits["dnl"]["max"], True, "LSB")
    add("settling", lambda name: results["settling"][name] * 1e9, every, limits["settling"]["max"], True, "ns")
    add("clock path", lambda name: results["clock"][name]["worst_s"] * 1e9, [CLOCK_CORNER],
        CLOCK_PATH_MAXIMUM * 1e9, True, "ns")
    add("noise at code 510", lambda name: results["noise"][name]["total"] * 1e6, corners, limits["noise"]["max"],
        True, "uV")
    add("bias share of the noise", lambda name: results["noise"][name]["shares"]["bias"] * 1e6, corners,
        BIAS_NOISE_MAXIMUM * 1e6, True, "uV")
    add("supply current", lambda name: results["supply"][name]["total"] * 1e3, every,
        limits["supply_current"]["max"], True, "mA")
    add("logic current", lambda name: results["logic"][name]["total_a"] * 1e6, [LOGIC_CORNER],
        LOGIC_MAXIMUM * 1e6, True, "uA")
    add("NMOS output impedance at the bottom", lambda name: results["operating"]["nfet"][name]["zout_bottom_ohm"] / 1e9,
        [ZOUT_CORNER], ZOUT_MINIMUM / 1e9, False, "Gohm")
    add("CI run time of the benches", lambda name: results["runtime"]["total"], ["the stand-in's costs"],
        results["runtime"]["limit"], True, "single-thread minutes")
    return found


def shape(table, ratio=1.0):
    volts, factors = table
    return np.column_stack([volts, factors * ratio])


def ramp_at(load_sizes, name, vdd, tables_n, tables_p, current_n, current_p, sigma=None):
    """The deterministic ramp of ideal cells at one corner, with each polarity's current at code 510."""
    from . import transfer

    currents = np.array([[[(current_p if line.polarity == "pmos" else current_n) * line.cells
                           for line in transfer.LINES]] * UNITS])
    v_th = vdd * load_sizes["bottom_units"] / (load_sizes["top_units"] + load_sizes["bottom_units"])
    return transfer.levels(currents, shape(tables_p[name]), shape(tables_n[name]), v_th, r_thevenin(load_sizes, name))


def compute(folder):
    """Every size and budget of the generator, from the kit's models."""
    from . import bias, characterise, logic, noise, transfer

    job = context(folder)
    every = {**job.corners, **job.crossings}
    results = {"corners": list(job.corners), "crossings": list(job.crossings), "limits": job.limits,
               "logic_devices": logic.SIZES, "bias_devices": bias.SIZES}

    # load and reference
    load_sizes = size_load(job)
    results["load"] = load_sizes

    # pmos cell and switch
    cell_p, switch_p, _ = size_pmos(job, load_sizes)
    ops_p = _operating_all(job, [(cell_p, switch_p)], list(every), CELL_DRAIN_P, load_sizes, "pmos")
    ops_p = {name: ops_p[(0, name)] for name in every}
    tables_p = current_tables(job, load_sizes, cell_p, switch_p, CELL_DRAIN_P, "pmos_table")
    sigma_p = {name: sigma_current("pfet", ops_p[name]["gm_cell_s"] / ops_p[name]["id_diode_a"], cell_p.area)
               for name in job.corners}

    # nmos cell and switch, the smallest that yields
    candidates, search, pairs = size_nmos(job, load_sizes)
    attempts = []
    for cell_n, switch_n, _ in candidates:
        found = _operating_all(job, [(cell_n, switch_n)], list(every), CELL_DRAIN_N, load_sizes,
                               f"nmos_{cell_n.w:g}_{cell_n.l:g}_{switch_n.w:g}_{switch_n.l:g}")
        ops_n = {name: found[(0, name)] for name in every}
        try:
            saturated(ops_n, LINE_PARTS["nfet"])
        except SizingError as error:
            attempts.append((cell_n, switch_n, str(error)))
            continue
        sigma_n = {name: sigma_current("nfet", ops_n[name]["gm_cell_s"] / ops_n[name]["id_diode_a"], cell_n.area)
                   for name in job.corners}
        tables_n = current_tables(job, load_sizes, cell_n, switch_n, CELL_DRAIN_N,
                                  f"nmos_table_{cell_n.w:g}_{cell_n.l:g}_{switch_n.w:g}_{switch_n.l:g}")
        ramps = {name: ramp_at(load_sizes, name, job.corners[name].vdd, tables_n, tables_p,
                               ops_n[name]["i_middle_a"], ops_p[name]["i_middle_a"]) for name in job.corners}
        bows = {name: float(np.max(np.abs(transfer.best_fit_inl(ramps[name][0])))) for name in job.corners}
        bow_corner, _ = worst(bows)
        ratio = ops_p[bow_corner]["i_middle_a"] / ops_n[bow_corner]["i_middle_a"]
        v_th = job.corners[bow_corner].vdd * BOTTOM_UNITS / (TOP_UNITS + BOTTOM_UNITS)
        samples = transfer.monte_carlo(worst(sigma_n)[1], worst(sigma_p)[1], ops_n[bow_corner]["i_middle_a"],
                                       shape(tables_p[bow_corner], ratio), shape(tables_n[bow_corner]), v_th,
                                       r_thevenin(load_sizes, bow_corner), dies=DIES, seed=SEED)
        dnl_yield, inl_yield = samples.percentile(YIELD_PERCENTILE)
        if inl_yield > INL_YIELD_TARGET or dnl_yield > job.limits["dnl"]["max"]:
            attempts.append((cell_n, switch_n, f"INL {inl_yield:.3f} LSB and DNL {dnl_yield:.3f} LSB "
                                               f"at the {YIELD_PERCENTILE}th percentile"))
            continue
        break
    else:
        raise SizingError("no NMOS candidate meets the yield: " + "; ".join(
            f"W {cell.w:g} L {cell.l:g} with switch W {switch.w:g} L {switch.l:g}: {why}" for cell, switch, why in attempts))
    results["cells"] = {"unit_n": cell_n, "cascode_n": Device("nfet", *CASCODE_N), "switch_n": switch_n,
                        "unit_p": cell_p, "switch_p": switch_p}
    results["search"] = {"pairs": pairs, "found": search, "attempts": attempts}
    results["operating"] = {"nfet": ops_n, "pfet": ops_p}
    results["sigma"] = {"nfet": sigma_n, "pfet": sigma_p}
    results["bow"] = bows
    spans = {name: float(ramps[name][0][0] - ramps[name][0][-1]) for name in job.corners}
    results["span"] = spans
    results["ramp_dnl"] = {name: float(np.max(np.abs(transfer.dnl(ramps[name][0])))) for name in job.corners}
    results["yield"] = {"corner": bow_corner, "ratio": ratio, "dnl": dnl_yield, "inl": inl_yield,
                        "sigma_n": worst(sigma_n), "sigma_p": worst(sigma_p),
                        "carry_sigma": float(samples.dnl_sigma.max()), "median": samples.percentile(50)}

    # clock path and logic
    rails = {name: (ops_n[name]["rail_v"], ops_p[name]["rail_v"]) for name in every}
    clock = dict(zip(every, _parallel(
        lambda corner, name: logic.clock_path(corner, switch_n, SEGMENT_CELLS, *rails[name], job.run_folder("clock", name),
                                              pmos_switch=switch_p), [(corner, name) for name, corner in every.items()])))
    currents = dict(zip(every, _parallel(
        lambda corner, name: logic.logic_current(corner, switch_n, *rails[name], job.run_folder("logic", name),
                                                 pmos_switch=switch_p), [(corner, name) for name, corner in every.items()])))
    results["clock"] = clock
    results["logic"] = currents

    # bias filter, the smallest that holds the bias share at every corner and crossing
    gain = {name: (2 * 124 + 2 * 128) * ops_n[name]["gm_cell_s"] for name in every}
    capacitance = LOAD_CAPACITANCE + OUT_PARASITICS
    filters = []
    for resistance, filter_capacitance in FILTER_CANDIDATES:
        shares = {}
        for name, corner in every.items():
            frequency, density, _ = characterise.bias_noise(
                cell_n, cell_p, REFERENCE_CELLS, (RESISTOR_WIDTH, load_sizes["resistor_l"]),
                load_sizes["reference_units"], VREF, resistance, filter_capacitance, OTA_NOISE_RESISTANCE, corner,
                job.run_folder("bias_noise", f"{resistance:g}_{filter_capacitance:g}", name))
            shares[name], _ = noise.output({"bias": (frequency, density * gain[name] ** 2)},
                                           r_thevenin(load_sizes, name), capacitance)
        filters.append((resistance, filter_capacitance, shares))
        if worst(shares)[1] <= BIAS_NOISE_MAXIMUM:
            break
    else:
        raise SizingError("no bias filter of the candidates holds the bias share of the noise")
    short, long = 20.0, 100.0
    r_short = characterise.resistance(FILTER_RESISTOR_WIDTH, short, job.corners["tt"], job.run_folder("filter", "short"))
    r_long = characterise.resistance(FILTER_RESISTOR_WIDTH, long, job.corners["tt"], job.run_folder("filter", "long"))
    filter_length = round(short + (resistance - r_short) * (long - short) / (r_long - r_short), 2)
    results["filter"] = {"resistance": resistance, "capacitance": filter_capacitance, "tried": filters,
                         "resistor_w": FILTER_RESISTOR_WIDTH, "resistor_l": filter_length}

    # noise at code 510
    budget = {}
    for name, corner in job.corners.items():
        middle = levels(corner.vdd, load_sizes["span"])["middle"]
        frequency_n, density_n = characterise.cell_noise(cell_n, switch_n, ops_n[name]["bias_v"],
                                                         ops_n[name]["rail_v"], middle, corner,
                                                         job.run_folder("noise_n", name),
                                                         (results["cells"]["cascode_n"], ops_n[name]["cascode_v"]))
        frequency_p, density_p = characterise.cell_noise(cell_p, switch_p, ops_p[name]["bias_v"],
                                                         ops_p[name]["rail_v"], middle, corner,
                                                         job.run_folder("noise_p", name))
        r_unit = load_sizes["r_unit"][name]
        total, shares = noise.output({
            "load": noise.thermal_current(r_unit * TOP_UNITS, corner.temp)
            + noise.thermal_current(r_unit * BOTTOM_UNITS, corner.temp),
            "nmos cells": (frequency_n, density_n * (2 * 124 + 2 * 128)),
            "pmos cells": (frequency_p, density_p * 6),
        }, r_thevenin(load_sizes, name), capacitance)
        shares["bias"] = filters[-1][2][name]
        total = math.sqrt(total ** 2 + shares["bias"] ** 2)
        white = density_n[np.argmin(np.abs(frequency_n - 1e6))]
        budget[name] = {"total": total, "shares": shares, "cell_density": white,
                        "cell_ratio": white / (4 * noise.BOLTZMANN * (corner.temp + noise.KELVIN) * 2 / 3
                                               * ops_n[name]["gm_cell_s"])}
    results["noise"] = budget

    # settling, supply and headroom over the corners and crossings
    results["settling"] = {name: settling_at(load_sizes, name, clock[name]["worst_s"]) for name in every}
    supply = {}
    for name, corner in every.items():
        parts = supply_parts(load_sizes, name, corner.vdd, currents[name]["total_a"])
        supply[name] = {"total": sum(parts.values()), "parts": parts}
    results["supply"] = supply
    results["runtime"] = runtime_budget()
    return results


# per-run costs of the 1,667-cell stand-in of 5,002 devices with KLU and a 100 ps step (doc/runtime.rst)
STANDIN = {"load_s": 19.2, "operating_point_s": 0.36, "iteration_s": 17.8e-3, "transient_per_ns_s": 0.64}
CI_SINGLE_THREAD_MINUTES = 120.0

# bench: (runs, simulated ns of transient, operating points, Newton iterations beyond them)
BENCH_RUNS = {
    "carry and settle": (5, 200, 1, 0),
    "supply": (10, 20, 1, 0),
    "noise": (5, 0, 2, 61 * 2),
    "static": (25, 0, 48, 48 * 3 * 10),
    "glitch": (2, 20, 1, 0),
    "psrr": (1, 0, 2, 61 * 2),
    "faults, static at tt": (2, 0, 48, 48 * 3 * 10),
    "faults, carry at tt": (2, 200, 1, 0),
}
# the bias and buffer benches load only the kit's models: 45 runs of about 4.5 s each
SMALL_BENCHES = {"bias and buffer benches": (45, 4.5)}


def runtime_budget(standin=STANDIN):
    """Single-thread minutes of the CI benches from the stand-in's costs per run."""
    minutes = {}
    for bench, (runs, nanoseconds, points, iterations) in BENCH_RUNS.items():
        seconds = (standin["load_s"] + points * standin["operating_point_s"]
                   + nanoseconds * standin["transient_per_ns_s"] + iterations * standin["iteration_s"])
        minutes[bench] = runs * seconds / 60
    for bench, (runs, seconds) in SMALL_BENCHES.items():
        minutes[bench] = runs * seconds / 60
    return {"minutes": minutes, "total": sum(minutes.values()), "limit": CI_SINGLE_THREAD_MINUTES}


def differences(committed, fresh):
    """The lines of a committed file that differ from its fresh copy, empty when they are equal."""
    texts = []
    for path in (committed, fresh):
        try:
            texts.append(Path(path).read_text().splitlines())
        except (OSError, UnicodeDecodeError) as error:
            raise SizingError(f"cannot read {path}: {error}") from error
    lines = list(difflib.unified_diff(*texts, fromfile=str(committed), tofile=str(fresh), n=0, lineterm=""))
    if not lines:
        return []
    return [f"{committed} differs from the fresh run:\n" + "\n".join(lines)]


def check(folder, table=TABLE, report=REPORT):
    """Rerun the sizing into folder, and list each difference of the committed files and each unmet budget."""
    from . import sizing_report

    folder = Path(folder)
    results = compute(folder / "runs")
    fresh_table, fresh_report = folder / "sizing.toml", folder / "sizing.rst"
    sizing_report.write(results, fresh_table, fresh_report)
    devices(load(fresh_table)["devices"])
    problems = differences(table, fresh_table) + differences(report, fresh_report)

    # both ends of the ramp
    every = results["corners"] + results["crossings"]
    for polarity in ("nfet", "pfet"):
        try:
            saturated({name: results["operating"][polarity][name] for name in every}, LINE_PARTS[polarity])
        except SizingError as error:
            problems.append(f"{polarity}: {error}")

    problems += [str(budget) for budget in budgets(results) if not budget.holds]
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ammonite_ramp.sizing", description=__doc__)
    parser.add_argument("--table", default=str(TABLE), help="the sizing table to write, or with --check to compare")
    parser.add_argument("--report", default=str(REPORT), help="the sizing report to write, or with --check to compare")
    parser.add_argument("--folder", default="build/sizing", help="run folder of the ngspice runs")
    parser.add_argument("--check", metavar="FOLDER",
                        help="rerun into FOLDER, leaving the committed table and report as they are, and fail when "
                             "either differs from the fresh run or a budget does not close")
    arguments = parser.parse_args(argv)
    from . import sizing_report

    if arguments.check:
        try:
            problems = check(arguments.check, arguments.table, arguments.report)
        except (SizingError, ValueError, RuntimeError) as error:
            sys.exit(f"sizing: {error}")
        for problem in problems:
            print(problem)
        if problems:
            sys.exit("sizing: the committed table or report differs from the fresh run or a budget does not close")
        print("sizing: the committed table and report equal the fresh run and every budget holds")
        return

    try:
        results = compute(arguments.folder)
        sizing_report.write(results, arguments.table, arguments.report)
    except (SizingError, ValueError, RuntimeError) as error:
        sys.exit(f"sizing: {error}")

    # a budget that does not close is a row of signoff/pending, not a failed run
    for budget in budgets(results):
        print(budget)


def write_atomically(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".partial")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)


if __name__ == "__main__":
    main()
