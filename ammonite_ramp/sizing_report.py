"""The sizing table and the sizing report, written from the results of ammonite_ramp.sizing.compute and read back
for the budgets."""

import math
from pathlib import Path

from . import sizing, spice, transfer

GENERATOR = "python3 -m ammonite_ramp.sizing"


def number(value, digits=4):
    """A float rounded to significant digits, written so that TOML reads it back as a float."""
    text = f"{float(value):.{digits}g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return number(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    raise sizing.SizingError(f"cannot write {value!r} into the table")


def _section(name, entries):
    return [f"[{name}]"] + [f"{key} = {_value(value)}" for key, value in entries.items()] + [""]


def table_text(results):
    cells = results["cells"]
    load = results["load"]
    corners = results["corners"] + results["crossings"]
    lines = [f"# Written by {GENERATOR} from the kit's models. Rerun it rather than editing this file.",
             f'kit = "{sizing.KIT}"', ""]
    for name in ("unit_n", "unit_p", "cascode_n", "switch_n", "switch_p"):
        device = cells[name]
        lines += _section(f"devices.{name}", {"kind": device.kind, "w": device.w, "l": device.l})
    for group in ("logic", "bias"):
        for block, table in results[f"{group}_devices"].items():
            for name, size in table.items():
                lines += _section(f"{group}.{block}.{name}", size)
    lines += _section("load", {
        "unit_current": load["unit_current"], "span_v": load["span"], "resistor_model": "sky130_fd_pr__res_high_po",
        "resistor_w": load["resistor_w"], "resistor_l": load["resistor_l"], "unit_resistance_ohm": load["r_unit_tt"],
        "top_units": load["top_units"], "bottom_units": load["bottom_units"],
        "reference_units": load["reference_units"], "reference_cells": load["reference_cells"],
        "reference_current": load["reference_current_tt"], "vref_v": sizing.VREF,
    })
    operating = results["operating"]
    lines += _section("rails", {"cell_drain_n_v": sizing.CELL_DRAIN_N, "tail_n_v": sizing.TAIL_N,
                                "cell_drain_p_v": sizing.CELL_DRAIN_P})
    lines += _section("rails.switch_n_v", {name: operating["nfet"][name]["rail_v"] for name in corners})
    lines += _section("rails.cascode_n_v", {name: operating["nfet"][name]["cascode_v"] for name in corners})
    lines += _section("rails.switch_p_v", {name: operating["pfet"][name]["rail_v"] for name in corners})
    chosen = results["filter"]
    lines += _section("filter", {"resistance_ohm": chosen["resistance"], "capacitance_f": chosen["capacitance"],
                                 "resistor_w": chosen["resistor_w"], "resistor_l": chosen["resistor_l"]})
    lines += _section("segmentation", {"lines": [line.name for line in transfer.LINES],
                                       "polarity": [line.polarity for line in transfer.LINES],
                                       "cells": [line.cells for line in transfer.LINES]})
    return "\n".join(lines).rstrip("\n") + "\n"


def list_table(caption, header, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def heading(text, mark="="):
    return f"{text}\n{mark * len(text)}\n"


def fixed(value, digits=3):
    return f"{value:.{digits}f}"


def report_text(results):
    limits = results["limits"]
    corners = results["corners"]
    every = corners + results["crossings"]
    cells = results["cells"]
    load = results["load"]
    operating = results["operating"]
    parts = [heading("Sizing report", "="),
             f"This report is written by ``{GENERATOR}`` together with the sizing table "
             "``ammonite_ramp/sizing.toml``. Both are generated files and are not edited by hand. "
             "Every figure below comes from that command's own ngspice runs of single devices and small circuits "
             "with the kit's models, one thread each, or from the behavioural model of ``ammonite_ramp.transfer``. "
             "``make sizing-check`` reruns the command and fails when the committed table or report differs.\n",
             "The corners are the five sign-off corners of the specification and, where a row depends on the "
             "resistors, the six crossings of ``signoff/ramp.corners-crossings.toml``. "
             "The limits are the specification's. The targets are the plan's design targets, which the "
             "computation keeps or changes with the reason given.\n"]

    # summary
    rows = []
    for budget in sizing.budgets(results):
        bound = "at most" if budget.upper else "at least"
        rows.append([budget.name, f"{budget.value:.4g} {budget.unit} at {budget.where}",
                     f"{bound} {budget.limit:g} {budget.unit}", f"{budget.margin:+.0%}"])
    held = results["yield"]
    parts += [heading("Budgets", "="),
              "Each budget is its worst over the corners named in its own section. The limits of span, DNL, "
              "settling, noise and supply current are the specification's, and the others are the design targets "
              "of the plan and its design review. The margin is the share of the bound that is left, and a negative "
              "margin is a budget that does not close.\n",
              list_table("Budgets against the specification and the design targets",
                         ["Budget", "Estimate", "Bound", "Margin"], rows)]

    # load
    parts += [heading("Load and reference", "="),
              "The load divider and the reference resistor are strings of one unit res_high_po resistor, so that "
              "the span is set by a count of units, the count of cells in the reference diode, and VREF. "
              f"The unit is {load['resistor_w']:g} um wide and its length is solved for "
              f"{sizing.UNIT_RESISTANCE:g} ohm at tt from two runs of the kit's model.\n",
              list_table("Load and reference", ["Quantity", "Value", "Reason"], [
                  ["unit resistor", f"W {load['resistor_w']:g} um, L {load['resistor_l']:g} um, "
                                    f"{load['r_unit_tt']:.1f} ohm at tt", "R_TOP and R_BOT in whole units"],
                  ["R_TOP", f"{load['top_units']} units, {load['top_units'] * load['r_unit_tt']:.0f} ohm",
                   "R_TH of 0.8 kohm for settling (design review R3)"],
                  ["R_BOT", f"{load['bottom_units']} units, {load['bottom_units'] * load['r_unit_tt']:.0f} ohm",
                   "V_TH = 0.714 VDD for the top headroom (design review R1)"],
                  ["R_TH", f"{load['r_thevenin_tt']:.1f} ohm at tt", "plan target 800 ohm"],
                  ["k_ref", f"{load['reference_cells']} unit cells", "I_REF near 20 uA"],
                  ["R_REF", f"{load['reference_units']} units, {load['reference_units'] * load['r_unit_tt'] / 1e3:.2f} kohm",
                   f"the fewest units whose span is at least the target of {sizing.SPAN_TARGET} V"],
                  ["I_REF", f"{load['reference_current_tt'] * 1e6:.2f} uA at tt", "VREF / R_REF"],
                  ["I_LSB", f"{load['unit_current'] * 1e9:.1f} nA at tt", "I_REF / k_ref"],
                  ["span of ideal cells", f"{load['span']:.4f} V at every corner",
                   "1020 VREF R_TH / (R_REF k_ref), a ratio of units"],
              ]),
              list_table("Unit resistor and unit current at each corner",
                         ["Corner", "R unit (ohm)", "R_TH (ohm)", "I_LSB (nA)"],
                         [[name, f"{load['r_unit'][name]:.1f}", f"{sizing.r_thevenin(load, name):.1f}",
                           f"{load['unit_currents'][name] * 1e9:.1f}"] for name in every])]

    # cells
    sigma = results["sigma"]
    parts += [heading("Unit cells and switches", "="),
              "The NMOS cell is the smallest of the candidates that, with the smallest switch that gives it "
              f"{sizing.ZOUT_MINIMUM / 1e9:g} Gohm at the bottom of the ramp at {sizing.ZOUT_CORNER} "
              "(design review R8), stays saturated at every corner and crossing and meets the INL target in the "
              "behavioural Monte Carlo. "
              "The PMOS cell keeps the W/L of 4 of design review R11, which sets its headroom, and is the smallest "
              f"scaling of it whose sigma(I)/I is at most {sizing.SIGMA_P_MAXIMUM:.1%} at every corner, since its "
              "three cells enter every segment carry. "
              "Each NMOS cell has a cascode of its own between it and its switch, and the cascode sets the output "
              "impedance, so that the switch can be the smallest that keeps the rule. "
              f"The NMOS cell drain is held at {sizing.CELL_DRAIN_N} V by VCN, the cascodes' gate, the NMOS switch "
              f"pair's common node at {sizing.TAIL_N} V by VSWN, and the PMOS cell drain "
              f"{sizing.CELL_DRAIN_P} V below VDD by VSWP, each from a replica. "
              "sigma(I)/I is gm/Id times the kit's threshold matching constant over the square root of the area.\n",
              list_table("Chosen sizes", ["Device", "Model", "W (um)", "L (um)"],
                         [[name, cells[name].model, f"{cells[name].w:g}", f"{cells[name].l:g}"]
                          for name in ("unit_n", "cascode_n", "switch_n", "unit_p", "switch_p")]),
              list_table("Matching of the unit cells", ["Corner", "NMOS gm/Id (1/V)", "NMOS sigma(I)/I",
                                                        "PMOS gm/Id (1/V)", "PMOS sigma(I)/I"],
                         [[name, f"{operating['nfet'][name]['gm_cell_s'] / operating['nfet'][name]['id_diode_a']:.2f}",
                           f"{sigma['nfet'][name]:.2%}",
                           f"{operating['pfet'][name]['gm_cell_s'] / operating['pfet'][name]['id_diode_a']:.2f}",
                           f"{sigma['pfet'][name]:.2%}"] for name in corners])]
    attempts = results["search"]["attempts"]
    if attempts:
        parts.append("Smaller NMOS cells that reached the impedance were tried first and refused:\n\n" + "\n".join(
            f"- W {cell.w:g} um, L {cell.l:g} um with a switch of W {switch.w:g} um, L {switch.l:g} um: {why}."
            for cell, switch, why in attempts) + "\n")

    # headroom
    rows = []
    for name in every:
        n, p = operating["nfet"][name], operating["pfet"][name]
        rows.append([name, f"{n['rail_v']:.3f}", f"{n['cascode_v']:.3f}", f"{n['drain_cell_bottom_v']:.3f}",
                     f"{n['margin_cell_bottom_v']:.3f}", f"{n['margin_cascode_bottom_v']:.3f}",
                     f"{n['margin_switch_bottom_v']:.3f}", f"{n['zout_bottom_ohm'] / 1e9:.3f}",
                     f"{p['rail_v']:.3f}", f"{p['drain_cell_top_v']:.3f}", f"{p['margin_cell_top_v']:.3f}",
                     f"{p['margin_switch_top_v']:.3f}", f"{p['zout_top_ohm'] / 1e9:.3f}"])
    parts += [heading("Headroom and switch rails", "="),
              "Each cell is steered to OUT with OUT on a source at the bottom of the ramp (NMOS) or the top (PMOS), "
              "at each corner's supply. A margin is V_DS less the model's V_DSsat and must be positive for the "
              "device to stay saturated. The output impedance is the inverse of the small-signal OUT current.\n",
              list_table("Headroom at the end of the ramp where each polarity has the least",
                         ["Corner", "VSWN (V)", "VCN (V)", "NMOS cell V_DS (V)", "NMOS cell margin (V)",
                          "NMOS cascode margin (V)", "NMOS switch margin (V)",
                          "NMOS Z (Gohm)", "VSWP (V)", "PMOS cell V_SD (V)", "PMOS cell margin (V)",
                          "PMOS switch margin (V)", "PMOS Z (Gohm)"], rows)]

    # transfer
    parts += [heading("Static transfer", "="),
              "The ramp is built by ``ammonite_ramp.transfer`` from the cell-and-switch I(V) table of each corner, "
              "a DC sweep of one steered cell over the whole ramp, normalised to its current at code 510. "
              "The step into code n is made by unit n mod 4. The bow is the best-fit INL of ideal cells with these "
              "tables and each polarity's own current, and the DNL is the largest of that ramp, which holds the "
              "systematic step between PMOS and NMOS cells.\n",
              list_table("Deterministic ramp at each corner", ["Corner", "Span (V)", "Bow INL (LSB)",
                                                              "Largest DNL (LSB)", "PMOS to NMOS current"],
                         [[name, f"{results['span'][name]:.4f}", f"{results['bow'][name]:.3f}",
                           f"{results['ramp_dnl'][name]:.3f}",
                           f"{operating['pfet'][name]['i_middle_a'] / operating['nfet'][name]['i_middle_a']:.4f}"]
                          for name in corners]),
              f"The Monte Carlo draws every unit cell of {sizing.DIES:,} dies (seed {sizing.SEED}) with the worst "
              f"sigma(I)/I of each polarity over the corners ({held['sigma_n'][1]:.2%} NMOS at {held['sigma_n'][0]}, "
              f"{held['sigma_p'][1]:.2%} PMOS at {held['sigma_p'][0]}) and applies the I(V) tables and the PMOS to NMOS "
              f"current ratio ({held['ratio']:.4f}) of the corner with the largest bow, {held['corner']}.\n",
              list_table("Behavioural Monte Carlo", ["Figure", "Median", f"{sizing.YIELD_PERCENTILE}th percentile"],
                         [["largest DNL (LSB)", f"{held['median'][0]:.3f}", f"{held['dnl']:.3f}"],
                          ["largest best-fit INL (LSB)", f"{held['median'][1]:.3f}", f"{held['inl']:.3f}"],
                          ["largest sigma of one step's DNL (LSB)", f"{held['carry_sigma']:.3f}", ""]])]

    # clock and logic
    parts += [heading("Clock path and logic current", "="),
              "The clock path and the logic current come from ``ammonite_ramp.logic``, which draws the clock buffer "
              "and the flip-flop with its low-swing output stage from the kit's devices and simulates them at each "
              "corner with the switch rails of the table above.\n",
              list_table("Clock path and logic current", ["Corner", "Clock path (ns)", "Logic current (uA)",
                                                          "Leakage (uA)"],
                         [[name, f"{results['clock'][name]['worst_s'] * 1e9:.3f}",
                           f"{results['logic'][name]['total_a'] * 1e6:.1f}",
                           f"{results['logic'][name]['leakage_a'] * 1e6:.1f}"] for name in every])]

    # noise
    rows = []
    for name in corners:
        entry = results["noise"][name]
        shares = entry["shares"]
        rows.append([name, f"{shares['load'] * 1e6:.1f}", f"{shares['nmos cells'] * 1e6:.1f}",
                     f"{shares['pmos cells'] * 1e6:.1f}", f"{shares['bias'] * 1e6:.1f}", f"{entry['total'] * 1e6:.1f}",
                     f"{entry['cell_density']:.3g}", f"{entry['cell_ratio']:.2f}"])
    chosen = results["filter"]
    parts += [heading("Noise at code 510", "="),
              "At code 510 each unit is at code 127 or 128, so 504 NMOS and 6 PMOS cells are steered to OUT. "
              "Each on-cell's drain current noise comes from the kit's .noise of one cell with its switch, with "
              "its bias and rail from noiseless sources. The cells' own noise adds in power. "
              "The bias chain reaches all on-cells at once through VBN, so its share is the noise at VBN times "
              "the sum of their gm. The load is the thermal noise of R_TOP and R_BOT. "
              f"Every density is integrated over R_TH parallel with {(sizing.LOAD_CAPACITANCE + sizing.OUT_PARASITICS) * 1e12:g} pF "
              "(the 2 pF load and 0.6 pF of OUT parasitics) from 1 kHz to 1 GHz.\n",
              f"The bias share comes from a .noise run of the reference resistor, a PMOS master and its copy of "
              f"{sizing.REFERENCE_CELLS} PMOS unit cells each, the NMOS diode of {sizing.REFERENCE_CELLS} unit cells and "
              f"the VBN filter, with the amplifier's input noise taken as the thermal noise of "
              f"{sizing.OTA_NOISE_RESISTANCE / 1e3:g} kohm in series with VREF, which is the allowance that the bias "
              "block must hold. The filter is the first of the candidates, smallest capacitance first, whose bias "
              f"share is at most {sizing.BIAS_NOISE_MAXIMUM * 1e6:g} uV at every corner and crossing: "
              f"{chosen['resistance'] / 1e3:g} kohm of res_high_po (W {chosen['resistor_w']:g} um, "
              f"L {chosen['resistor_l']:g} um) and {chosen['capacitance'] * 1e12:g} pF.\n",
              list_table("Output noise at code 510 in uV", ["Corner", "Load", "NMOS cells", "PMOS cells", "Bias",
                                                             "Total", "Cell density at 1 MHz (A2/Hz)",
                                                             "Cell density over 4kT(2/3)gm"], rows)]

    # settling and supply
    capacitance = (sizing.LOAD_CAPACITANCE + sizing.OUT_PARASITICS)
    rows = []
    for name in every:
        tau = sizing.r_thevenin(load, name) * capacitance
        rows.append([name, f"{sizing.r_thevenin(load, name):.1f}", f"{tau * 1e9:.3f}",
                     f"{results['clock'][name]['worst_s'] * 1e9:.3f}", f"{results['settling'][name] * 1e9:.3f}"])
    parts += [heading("Settling in the staircase", "="),
              "Each step of the 200 MHz staircase must come within 0.25 LSB of its level 5 ns after its clock edge. "
              "The estimate is the clock path plus tau ln(4 / (1 - exp(-5 ns / tau))), which counts the residue of "
              f"the earlier steps, with tau = R_TH times {capacitance * 1e12:g} pF (design review R2 and R3).\n",
              list_table("Settling", ["Corner", "R_TH (ohm)", "tau (ns)", "Clock path (ns)", "Settling (ns)"], rows)]
    rows = []
    for name in every:
        entry = results["supply"][name]
        rows.append([name] + [f"{entry['parts'][part] * 1e6:.0f}" for part in ("cells", "divider", "bias", "logic")]
                    + [f"{entry['total'] * 1e3:.3f}"])
    parts += [heading("Supply current", "="),
              "Every cell draws its current from VDD whether it is steered to OUT or dumped, so the VDD current is "
              "the cells, the current of R_BOT at the top of the ramp (the larger end), the bias and the logic. "
              f"The bias is twice I_REF (the master and its copy) and an allowance of {sizing.OTHER_BIAS_CURRENT * 1e6:g} uA "
              "for the amplifier and the VSWN and VSWP buffers.\n",
              list_table("Supply current", ["Corner", "Cells (uA)", "R_BOT (uA)", "Bias (uA)", "Logic (uA)",
                                            "Total (mA)"], rows)]

    # run time
    runtime = results["runtime"]
    parts += [heading("Run-time budget", "="),
              "The CI benches are costed with the per-run figures of the 1,667-cell stand-in with KLU and a 100 ps "
              "step in doc/runtime.rst: 19.2 s to load, 0.36 s per operating point, 17.8 ms per Newton iteration and "
              "0.64 s per simulated ns. Extracted parasitics, the flip-flops and the counters are not in the stand-in, "
              "so the real runs can only be longer. DRC, LVS, extraction and pytest are not counted.\n",
              list_table("Run-time budget", ["Bench", "Single-thread minutes"],
                         [[bench, f"{minutes:.1f}"] for bench, minutes in runtime["minutes"].items()]
                         + [["total", f"{runtime['total']:.1f}"],
                            ["CI, 60 minutes on 2 cores", f"{runtime['limit']:.0f}"]])]
    return "\n".join(parts).rstrip("\n") + "\n"


def write(results, table_path, report_path):
    sizing.write_atomically(table_path, table_text(results))
    sizing.write_atomically(report_path, report_text(results))


def list_tables(text, path="the sizing report"):
    """Every list-table of a report by its caption, each a list of rows that map its header to the cell text."""
    tables, rows, caption = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(".. list-table:: "):
            caption = line.removeprefix(".. list-table:: ").strip()
            if caption in tables:
                raise sizing.SizingError(f"{path}:{number}: a second table {caption!r}")
            rows = tables[caption] = []
        elif rows is None or line.strip() in ("", ":header-rows: 1"):
            continue
        elif line.startswith("   * -"):
            rows.append([line.removeprefix("   * -").strip()])
        elif line.startswith("     -") and rows:
            rows[-1].append(line.removeprefix("     -").strip())
        elif line.startswith(" "):
            raise sizing.SizingError(f"{path}:{number}: cannot read the line {line!r} of the table {caption!r}")
        else:
            rows = None
    found = {}
    for caption, rows in tables.items():
        if not rows or any(len(row) != len(rows[0]) for row in rows):
            raise sizing.SizingError(f"{path}: the table {caption!r} has no header or rows of unequal length")
        found[caption] = [dict(zip(rows[0], row)) for row in rows[1:]]
    return found


def _rows(tables, caption, key, keys, path):
    """The rows of a table by the cell of column key, which must list exactly keys in order."""
    if caption not in tables:
        raise sizing.SizingError(f"{path} has no table {caption!r}")
    listed = [row.get(key) for row in tables[caption]]
    if listed != list(keys):
        raise sizing.SizingError(f"{path}: the table {caption!r} lists {listed}, not {list(keys)}")
    return {row[key]: row for row in tables[caption]}


def _figure(rows, row, column, caption, path):
    text = rows[row].get(column)
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise sizing.SizingError(f"{path}: the table {caption!r} gives {text!r} as {column} of {row}, not a number")
    return value


def _column(tables, caption, key, keys, column, path, scale=1.0):
    rows = _rows(tables, caption, key, keys, path)
    return {row: _figure(rows, row, column, caption, path) * scale for row in keys}


def read(table_path=sizing.TABLE, report_path=sizing.REPORT):
    """The results that sizing.budgets needs, from a committed table and report and without ngspice.

    Settling, noise, supply current and run time are recomputed from their parts, and the figures of the kit's
    runs are read as the report prints them. A budget within that rounding of its bound is settled only by the
    rerun of make sizing-check.
    """
    table = sizing.load(table_path)
    try:
        tables = list_tables(Path(report_path).read_text(), report_path)
    except (OSError, UnicodeDecodeError) as error:
        raise sizing.SizingError(f"cannot read the sizing report {report_path}: {error}") from error
    sign_off, crossing = spice.corners(sizing.LIMITS), spice.corners(sizing.CROSSINGS)
    corners, crossings = list(sign_off), list(crossing)
    every = corners + crossings
    column = lambda caption, key, keys, name, scale=1.0: _column(tables, caption, key, keys, name, report_path, scale)

    # sizes of the same run
    cells = sizing.devices(table["devices"])
    names = ("unit_n", "cascode_n", "switch_n", "unit_p", "switch_p")
    chosen = _rows(tables, "Chosen sizes", "Device", names, report_path)
    for name in names:
        printed = [chosen[name].get(key) for key in ("Model", "W (um)", "L (um)")]
        if printed != [cells[name].model, f"{cells[name].w:g}", f"{cells[name].l:g}"]:
            raise sizing.SizingError(f"{report_path} gives {name} as {printed}, which is not {cells[name]} of "
                                     f"{table_path}: rerun python3 -m ammonite_ramp.sizing")

    # load
    try:
        load = {key: table["load"][key] for key in ("top_units", "bottom_units", "reference_units", "reference_cells",
                                                   "vref_v")}
    except KeyError as error:
        raise sizing.SizingError(f"the sizing table {table_path} has no load.{error.args[0]}") from error
    for key, value in load.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise sizing.SizingError(f"the sizing table {table_path} gives load.{key} = {value!r}")
    load["span"] = sizing.ideal_span(load["top_units"], load["bottom_units"], load["reference_units"],
                                     load["reference_cells"], load["vref_v"])
    load["r_unit"] = column("Unit resistor and unit current at each corner", "Corner", every, "R unit (ohm)")
    load["unit_currents"] = {name: sizing.lsb_current(r_unit, load["reference_units"], load["reference_cells"],
                                                      load["vref_v"]) for name, r_unit in load["r_unit"].items()}

    # transfer
    ramp = "Deterministic ramp at each corner"
    bows = column(ramp, "Corner", corners, "Bow INL (LSB)")
    figures = ["largest DNL (LSB)", "largest best-fit INL (LSB)", "largest sigma of one step's DNL (LSB)"]
    monte_carlo = _rows(tables, "Behavioural Monte Carlo", "Figure", figures, report_path)
    percentile = f"{sizing.YIELD_PERCENTILE}th percentile"
    held = {"corner": sizing.worst(bows)[0],
            "dnl": _figure(monte_carlo, figures[0], percentile, "Behavioural Monte Carlo", report_path),
            "inl": _figure(monte_carlo, figures[1], percentile, "Behavioural Monte Carlo", report_path)}

    # clock path and logic
    logic = "Clock path and logic current"
    clock = column(logic, "Corner", every, "Clock path (ns)", 1e-9)
    logic_current = column(logic, "Corner", every, "Logic current (uA)", 1e-6)

    # noise at code 510
    caption = "Output noise at code 510 in uV"
    shares = {share: column(caption, "Corner", corners, header, 1e-6)
              for share, header in (("load", "Load"), ("nmos cells", "NMOS cells"), ("pmos cells", "PMOS cells"),
                                    ("bias", "Bias"))}
    ratios = column(caption, "Corner", corners, "Cell density over 4kT(2/3)gm")
    noise = {}
    for name in corners:
        parts = {share: values[name] for share, values in shares.items()}
        noise[name] = {"total": math.sqrt(sum(value ** 2 for value in parts.values())), "shares": parts,
                       "cell_ratio": ratios[name]}

    # supply
    vdd = {name: corner.vdd for name, corner in {**sign_off, **crossing}.items()}
    supply = {}
    for name in every:
        parts = sizing.supply_parts(load, name, vdd[name], logic_current[name])
        supply[name] = {"total": sum(parts.values()), "parts": parts}

    zout = column("Headroom at the end of the ramp where each polarity has the least", "Corner", every,
                  "NMOS Z (Gohm)", 1e9)
    return {
        "corners": corners, "crossings": crossings, "limits": sizing.specification(), "cells": cells, "load": load,
        "span": column(ramp, "Corner", corners, "Span (V)"), "bow": bows, "yield": held,
        "clock": {name: {"worst_s": value} for name, value in clock.items()},
        "logic": {name: {"total_a": value} for name, value in logic_current.items()},
        "settling": {name: sizing.settling_at(load, name, clock[name]) for name in every},
        "noise": noise, "supply": supply,
        "operating": {"nfet": {name: {"zout_bottom_ohm": value} for name, value in zout.items()}},
        "runtime": sizing.runtime_budget(),
    }
