# One-page cell datasheets

import argparse
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import gdstk

from valley import characterise, liberty, library, logic, netlist, verilog
from valley.tech import LAYERS, TEMPLATE
from valley.write import write_text

GENERATOR = "valley.datasheet (python -m valley.datasheet)"
HEAVY_POINT = (4, 4)
POINTS = (verilog.POINT, HEAVY_POINT)
EDGES = (("rise", "cell_rise", "rise_transition", "rise_power"),
         ("fall", "cell_fall", "fall_transition", "fall_power"))
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}
TOLERANCE = 1e-9

# picture layers, bottom first
PICTURE = (
    ("nwell", {"fill": "#e8dff2", "stroke": "#9a7fbf", "stroke-width": "1"}),
    ("diff", {"fill": "#3fa34d", "fill-opacity": "0.75"}),
    ("tap", {"fill": "#2f7d8c", "fill-opacity": "0.75"}),
    ("poly", {"fill": "#d8343a", "fill-opacity": "0.7"}),
    ("li1", {"fill": "#4f6fd0", "fill-opacity": "0.45"}),
    ("licon", {"fill": "#1f1f1f"}),
    ("met1", {"fill": "#8a63c9", "fill-opacity": "0.35"}),
    ("mcon", {"fill": "#ffffff", "stroke": "#1f1f1f", "stroke-width": "1"}),
)
LABEL_LAYERS = ("li1.label", "met1.label")
BOUNDARY = ("areaid.sc", {"fill": "none", "stroke": "#000000", "stroke-width": "1.5", "stroke-dasharray": "6,4"})
PICTURE_WIDTH_PX = 560
PICTURE_HEIGHT_PX = 300


class DatasheetError(Exception):
    pass


@dataclass
class Corner:
    name: str
    path: Path
    group: liberty.Group
    run: str
    voltage: float
    temperature: float


@dataclass
class Page:
    name: str
    markdown: str
    picture: gdstk.Cell
    scaling: float
    gds: Path


# reading the inputs

def _one(group, kind, name, where):
    found = group.find(kind, name)
    if len(found) != 1:
        what = f"{kind} {name}" if name else kind
        raise DatasheetError(f"{where}: {'no' if not found else len(found)} {what}")
    return found[0]


def _number(group, attribute, where):
    value = group.attributes.get(attribute)
    if value is None:
        raise DatasheetError(f"{where}: no {attribute}")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {attribute} is not a number ({value!r})") from None


def _run(text, path, name):
    match = re.match(r"\s*/\*(.*?)\*/", text, re.DOTALL)
    if not match:
        raise DatasheetError(f"{path}: no header comment naming its run")
    run = " ".join(match.group(1).split())
    run = run.removeprefix(f"{name}:").strip()
    return run.removesuffix("; do not edit").strip()


def read_corner(path, kind):
    path = Path(path)
    try:
        group = liberty.read(path)
        text = path.read_text()
    except liberty.LibertyError as error:
        raise DatasheetError(str(error)) from None
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read: {error.strerror}") from None

    name = group.attributes.get("default_operating_conditions")
    if not isinstance(name, str):
        raise DatasheetError(f"{path}: no default_operating_conditions")
    if not name.startswith(f"{kind}_"):
        raise DatasheetError(f"{path}: its corner is {name}, not a {kind} corner")
    for attribute, unit in UNITS.items():
        if group.attributes.get(attribute) != unit:
            raise DatasheetError(f"{path}: {attribute} is {group.attributes.get(attribute)!r}, not {unit!r}")
    if group.attributes.get("capacitive_load_unit") != [["1", "pf"]]:
        raise DatasheetError(f"{path}: capacitive_load_unit is not (1, pf)")
    conditions = _one(group, "operating_conditions", name, str(path))
    where = f"{path}: operating_conditions {name}"
    return Corner(name, path, group, _run(text, path, group.name), _number(conditions, "voltage", where),
                  _number(conditions, "temperature", where))


def lef_size(path):
    try:
        return liberty.lef_size(path)
    except liberty.LibertyError as error:
        raise DatasheetError(str(error)) from None


def read_layout(path, name):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        found = [cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name]
    except (OSError, RuntimeError) as error:
        raise DatasheetError(f"{path}: cannot read the GDS ({error})") from None
    if not found:
        raise DatasheetError(f"{path}: no cell {name}")
    return found[0]


def read_devices(path, name):
    try:
        return netlist.read(path, name).devices
    except netlist.NetlistError as error:
        raise DatasheetError(str(error)) from None


# figures from Liberty

def _at(group, table_name, point, where):
    found = group.find(table_name)
    if len(found) != 1:
        raise DatasheetError(f"{where}: {'no' if not found else len(found)} {table_name} table{'s' if found else ''}")
    table = found[0]
    try:
        first, second, rows = liberty.table(table)
    except liberty.LibertyError as error:
        raise DatasheetError(f"{where}: {error}") from None
    slew, load = characterise.SLEWS_NS[point[0]], characterise.LOADS_PF[point[1]]
    if (len(first) <= point[0] or len(second) <= point[1] or abs(first[point[0]] - slew) > TOLERANCE
            or abs(second[point[1]] - load) > TOLERANCE):
        raise DatasheetError(f"{where}: {table_name} has no entry at {slew:g} ns and {load:g} pF")
    return rows[point[0]][point[1]]


def _expression(group, attribute, where):
    text = group.attributes.get(attribute)
    if not isinstance(text, str):
        raise DatasheetError(f"{where}: no {attribute}")
    try:
        return logic.Expression(text)
    except logic.LogicError as error:
        raise DatasheetError(f"{where}: {attribute} {text!r}: {error}") from None


def _same_function(first, second):
    pins = sorted(set(first.inputs) | set(second.inputs))
    return all(first.value(state) == second.value(state) for state in logic.states(pins))


def _cell_group(corner, cell):
    where = f"{corner.path}: cell {cell.name}"
    group = _one(corner.group, "cell", cell.name, str(corner.path))
    pins = {pin.name for pin in group.find("pin")}
    expected = set(cell.inputs) | set(cell.outputs)
    if pins != expected:
        raise DatasheetError(f"{where}: pins {', '.join(sorted(pins)) or 'none'} differ from "
                             f"{', '.join(sorted(expected)) or 'none'} in the library cell table")
    return group, where


def _pins(cell, groups):
    rows = []
    for pin in cell.inputs + cell.outputs:
        direction = "input" if pin in cell.inputs else "output"
        row = {"pin": pin, "direction": direction, "capacitance": [], "max_capacitance": []}
        for group, where in groups:
            entry = _one(group, "pin", pin, where)
            here = f"{where} pin {pin}"
            if entry.attributes.get("direction") != direction:
                raise DatasheetError(f"{here}: direction is {entry.attributes.get('direction')!r}, not {direction}")
            if direction == "input":
                row["capacitance"].append(_number(entry, "capacitance", here))
                continue
            row["max_capacitance"].append(_number(entry, "max_capacitance", here))
            function = _expression(entry, "function", here)
            text = function.text
            if not _same_function(function, cell.functions[pin]):
                raise DatasheetError(f"{here}: function {text!r} differs from {cell.functions[pin].text!r} "
                                     f"in the library cell table")
            row["function"] = text
        rows.append(row)
    return rows


def _power_pins(corners, groups):
    names = None
    rows = {}
    for corner, (group, where) in zip(corners, groups):
        found = group.find("pg_pin")
        if not found:
            raise DatasheetError(f"{where}: no pg_pin")
        if names is None:
            names = [pin.name for pin in found]
        elif sorted(names) != sorted(pin.name for pin in found):
            raise DatasheetError(f"{where}: pg_pin {', '.join(pin.name for pin in found)} differ from the other "
                                 f"corner's {', '.join(names)}")
        voltages = {arguments[0]: arguments[1] for arguments in corner.group.attributes.get("voltage_map", [])
                    if len(arguments) == 2}
        for pin in found:
            here = f"{where} pg_pin {pin.name}"
            kind = pin.attributes.get("pg_type")
            voltage_name = pin.attributes.get("voltage_name")
            if not isinstance(kind, str) or not isinstance(voltage_name, str):
                raise DatasheetError(f"{here}: no pg_type or voltage_name")
            if voltage_name not in voltages:
                raise DatasheetError(f"{corner.path}: no voltage_map for {voltage_name}")
            row = rows.setdefault(pin.name, {"pin": pin.name, "type": kind, "voltage": []})
            if row["type"] != kind:
                raise DatasheetError(f"{here}: pg_type {kind} differs from the other corner's {row['type']}")
            try:
                row["voltage"].append(float(voltages[voltage_name]))
            except ValueError:
                raise DatasheetError(f"{corner.path}: voltage_map of {voltage_name} is not a number") from None
    return [rows[name] for name in names]


def _related(pin_group, kind, pin, here):
    """The groups of a kind related to pin, by their when condition ("" for none)."""
    found = {}
    for entry in pin_group.find(kind):
        if entry.attributes.get("related_pin") != pin:
            continue
        when = entry.attributes.get("when", "")
        if when in found:
            raise DatasheetError(f"{here}: two {kind} groups related to {pin} "
                                 + (f"when {when!r}" if when else "without a when"))
        found[when] = entry
    return found


def _where(here, pin, when):
    return f"{here} related_pin {pin}" + (f" when {when!r}" if when else "")


def _timing(cell, groups):
    """Timing rows and energy rows: each timing or internal_power group at both points and edges."""
    timing_rows = []
    energy_rows = []
    for output in cell.outputs:
        for pin in cell.functions[output].inputs:
            timings = []
            powers = []
            for group, where in groups:
                pin_group = _one(group, "pin", output, where)
                here = f"{where} pin {output}"
                arcs = _related(pin_group, "timing", pin, here)
                energies = _related(pin_group, "internal_power", pin, here)
                if "" not in arcs:
                    raise DatasheetError(f"{here}: no timing group related to {pin} without a when")
                if not energies:
                    raise DatasheetError(f"{here}: no internal_power group related to {pin}")
                if timings and (set(arcs) != set(timings[0][0]) or set(energies) != set(powers[0][0])):
                    raise DatasheetError(f"{here}: the when conditions related to {pin} differ between the corners")
                timings.append((arcs, here))
                powers.append((energies, here))

            for when in timings[0][0]:
                senses = {arcs[when].attributes.get("timing_sense") for arcs, _ in timings}
                if len(senses) != 1 or None in senses:
                    raise DatasheetError(f"{_where(timings[0][1], pin, when)}: timing_sense missing or different "
                                         f"between the corners")
                sense = senses.pop()
                for point in POINTS:
                    for edge, delay, transition, _ in EDGES:
                        row = {"pin": pin, "output": output, "when": when, "sense": sense, "edge": edge,
                               "point": point, "delay": [], "transition": []}
                        for arcs, here in timings:
                            row["delay"].append(_at(arcs[when], delay, point, _where(here, pin, when)))
                            row["transition"].append(_at(arcs[when], transition, point, _where(here, pin, when)))
                        timing_rows.append(row)
            for when in powers[0][0]:
                for point in POINTS:
                    for edge, _, _, energy in EDGES:
                        row = {"pin": pin, "output": output, "when": when, "edge": edge, "point": point,
                               "energy": [_at(energies[when], energy, point,
                                              f"{_where(here, pin, when)} internal_power")
                                          for energies, here in powers]}
                        energy_rows.append(row)
    return timing_rows, energy_rows


def _leakage(cell, groups):
    states = list(logic.states(cell.inputs))
    rows = [{"state": logic.condition(state), "power": []} for state in states] if cell.inputs else []
    means = []
    for group, where in groups:
        means.append(_number(group, "cell_leakage_power", where))
        found = group.find("leakage_power")
        if not cell.inputs:
            if found:
                raise DatasheetError(f"{where}: leakage_power states in a cell with no inputs")
            continue
        values = [None] * len(states)
        for entry in found:
            condition = _expression(entry, "when", f"{where} leakage_power")
            text = condition.text
            matches = [index for index, state in enumerate(states)
                       if set(condition.inputs) <= set(state) and condition.value(state)]
            if len(matches) != 1 or values[matches[0]] is not None:
                raise DatasheetError(f"{where}: leakage_power when {text!r} is not one state of its own")
            values[matches[0]] = _number(entry, "value", f"{where} leakage_power when {text!r}")
        missing = [logic.condition(state) for state, value in zip(states, values) if value is None]
        if missing:
            raise DatasheetError(f"{where}: no leakage_power when {', '.join(repr(text) for text in missing)}")
        for row, value in zip(rows, values):
            row["power"].append(value)
    return rows, means


def _size(cell, corners, groups, lef_path, layout, gds_path):
    width, height = lef_size(lef_path)
    areas = [_number(group, "area", where) for group, where in groups]
    for corner, area in zip(corners, areas):
        if abs(area - width * height) > 1e-5 * width * height:
            raise DatasheetError(f"{corner.path}: cell {cell.name} has area {area:g} um2, but the SIZE "
                                 f"{width:.3f} BY {height:.3f} in {lef_path} makes {width * height:.6g} um2")
    sites = width / TEMPLATE.site_width
    if abs(sites - round(sites)) > 1e-6:
        raise DatasheetError(f"{lef_path}: width {width:.3f} um is not a whole number of "
                             f"{TEMPLATE.site_width} um sites")

    number, datatype = LAYERS["areaid.sc"]
    markers = layout.get_polygons(layer=number, datatype=datatype)
    if not markers:
        raise DatasheetError(f"{gds_path}: {cell.name} has no areaid.sc boundary")
    (left, bottom), (right, top) = gdstk.Cell("boundary").add(*markers).bounding_box()
    if max(abs(left), abs(bottom), abs(right - width), abs(top - height)) > 1e-6:
        raise DatasheetError(f"{gds_path}: the areaid.sc boundary of {cell.name} ({left:g} {bottom:g} {right:g} "
                             f"{top:g}) is not the SIZE {width:.3f} BY {height:.3f} of {lef_path}")
    return {"width": width, "height": height, "sites": round(sites), "area": areas}


# picture

def picture(layout):
    cell = gdstk.Cell(layout.name)
    for layer, _ in PICTURE + (BOUNDARY,):
        number, datatype = LAYERS[layer]
        cell.add(*layout.get_polygons(layer=number, datatype=datatype))
    for layer in LABEL_LAYERS:
        number, texttype = LAYERS[layer]
        cell.add(*[gdstk.Label(label.text, label.origin, layer=number, texttype=texttype)
                   for label in layout.get_labels(layer=number, texttype=texttype)])
    (left, bottom), (right, top) = cell.bounding_box()
    scaling = min(PICTURE_WIDTH_PX / (right - left), PICTURE_HEIGHT_PX / (top - bottom))
    return cell, scaling


def _write_svg(page, path):
    order = {LAYERS[layer]: index for index, (layer, _) in enumerate(PICTURE + (BOUNDARY,))}
    shape_style = {LAYERS[layer]: style for layer, style in PICTURE + (BOUNDARY,)}
    label_style = {LAYERS[layer]: {"fill": "#000000", "font-size": "14px", "font-family": "sans-serif",
                                   "stroke": "#ffffff", "stroke-width": "3", "paint-order": "stroke"}
                   for layer in LABEL_LAYERS}
    page.picture.write_svg(str(path), scaling=page.scaling, precision=4, shape_style=shape_style,
                           label_style=label_style, background="#ffffff", pad=8,
                           sort_function=lambda first, second: (order.get((first.layer, first.datatype), -1)
                                                                < order.get((second.layer, second.datatype), -1)))

    # drop the memory addresses that gdstk writes as ids, so a rerun gives the same file
    text = re.sub(r' id="0x[0-9a-fA-F]+"', "", Path(path).read_text())
    declaration, _, body = text.partition("\n")
    comment = f"<!-- Generated by {GENERATOR} from {page.gds}; do not edit -->"
    Path(path).write_text(f"{declaration}\n{comment}\n{body}")


# page text

def _figure(value, scale=1.0):
    """A figure to three significant digits, in fixed notation."""
    value *= scale
    if value == 0:
        return "0"
    digits = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{digits}f}"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def _point_text(point):
    return f"an input transition of {characterise.SLEWS_NS[point[0]]:g} ns and a load of " \
           f"{characterise.LOADS_PF[point[1]] * 1e3:g} fF"


def _library_figure(corners, attributes):
    """One value of library attributes that every corner and edge must share."""
    values = {_number(corner.group, attribute, str(corner.path)) for corner in corners for attribute in attributes}
    if len(values) != 1:
        raise DatasheetError(f"{_list([str(corner.path) for corner in corners])}: {_list(list(attributes))} "
                             f"differ, and the page gives one value")
    return values.pop()


def _list(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def page_text(cell, corners, sources, figures):
    names = [corner.name for corner in corners]
    size = figures["size"]
    description = cell.description.rstrip(".")
    lines = [f"<!-- Generated by {GENERATOR} from {', '.join(str(path) for path in sources)}; do not edit -->",
             f"# {cell.name}", "", f"{description}."]

    # function
    if cell.role == "logic":
        lines += ["", _table(["Output", "Function"], [[row["pin"], f"`{row['function']}`"]
                                                      for row in figures["pins"] if row["direction"] == "output"])]
    else:
        lines += ["", f"{cell.name} has no logic and no signal pins."]

    # picture and size
    layers = _list([layer for layer, _ in PICTURE])
    lines += ["", f"![Layout of {cell.name}]({cell.name}.svg)", "",
              f"The picture shows the {layers} shapes of the GDS and the pin labels, with the cell boundary "
              f"(areaid.sc) dashed.", "",
              "## Size", "",
              _table(["Figure", "Value"], [
                  ["Width (sites)", str(size["sites"])],
                  ["Width (um)", f"{size['width']:.3f}"],
                  ["Height (um)", f"{size['height']:.3f}"],
                  *[[f"Area at {name} (um2)", f"{area:g}"] for name, area in zip(names, size["area"])],
              ]), "",
              f"The width and height are the SIZE of the LEF abstract, and the area is that of the Liberty "
              f"cell at each corner, which equals their product. A site is {TEMPLATE.site_width:g} um wide."]

    # pin tables
    lines += ["", "## Pins", ""]
    if figures["pins"]:
        header = ["Pin", "Direction"] + [f"Capacitance at {name} (fF)" for name in names] \
            + [f"Max capacitance at {name} (fF)" for name in names]
        rows = []
        for row in figures["pins"]:
            capacitance = [_figure(value, 1e3) for value in row["capacitance"]] or ["n/a"] * len(names)
            limit = [_figure(value, 1e3) for value in row["max_capacitance"]] or ["n/a"] * len(names)
            rows.append([row["pin"], row["direction"], *capacitance, *limit])
        limit = _library_figure(corners, ["default_max_transition"])
        lines += [_table(header, rows), "",
                  f"An output's max capacitance is the largest load at which its slowest transition stays within "
                  f"the library's max transition of {limit:g} ns, so keep the load that you connect below it.", ""]
    lines += [_table(["Power pin", "Type"] + [f"Voltage at {name} (V)" for name in names],
                     [[row["pin"], row["type"], *[f"{value:g}" for value in row["voltage"]]]
                      for row in figures["power"]])]

    # devices
    lines += ["", "## Devices", ""]
    if figures["devices"]:
        lines += [_table(["Device", "Model", "W (um)", "L (um)"],
                         [[device.name, netlist.PREFIX + device.model, f"{device.w:g}", f"{device.l:g}"]
                          for device in figures["devices"]])]
    else:
        lines += [f"The netlist of {cell.name} holds no devices."]

    # timing and energy
    timing, energy = figures["timing"]
    if timing:
        delay = _library_figure(corners, [f"{side}_threshold_pct_{edge}" for side in ("input", "output")
                                          for edge in ("rise", "fall")])
        low = _library_figure(corners, ["slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"])
        high = _library_figure(corners, ["slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"])
        lines += ["", "## Timing", "",
                  f"Each figure is the Liberty table entry at one of two index points. The first is "
                  f"{_point_text(POINTS[0])}, the point of the Verilog model's specify delays. The second is "
                  f"{_point_text(POINTS[1])}. The edge is that of the output. Delay is measured from "
                  f"{delay:g}% of the supply at the input to {delay:g}% at the output, and transition between "
                  f"{low:g}% and {high:g}% of the supply."]
        heavy = characterise.LOADS_PF[HEAVY_POINT[1]]
        for row in figures["pins"]:
            over = [name for name, limit in zip(names, row["max_capacitance"]) if limit < heavy]
            if over:
                lines[-1] += f" Note that the second load is above the max capacitance of {row['pin']} at " \
                             f"{_list(over)}."
        conditional = any(row["when"] for row in timing + energy)
        if conditional:
            lines += ["", "Where an arc depends on the level of another input, Liberty gives a timing group for "
                          "each side state (its when condition) and one without a condition, which holds the "
                          "slowest side state at each entry. The side state of that group is shown as any."]

        def arc(row):
            return [f"{row['pin']} to {row['output']}"] + ([f"`{row['when']}`" if row["when"] else "any"]
                                                           if conditional else [])

        def point(row):
            slew, load = row["point"]
            return [f"{characterise.SLEWS_NS[slew]:g}", _figure(characterise.LOADS_PF[load], 1e3)]

        header = ["Arc"] + (["Side state"] if conditional else [])
        edges = ["Edge", "Input transition (ns)", "Load (fF)"]
        lines += ["", _table(header + ["Sense"] + edges + [f"Delay at {name} (ps)" for name in names]
                             + [f"Transition at {name} (ps)" for name in names],
                             [[*arc(row), row["sense"], row["edge"], *point(row),
                               *[_figure(value, 1e3) for value in row["delay"]],
                               *[_figure(value, 1e3) for value in row["transition"]]]
                              for row in timing])]
        lines += ["", "## Internal energy", "",
                  "Internal energy is the energy drawn from VPWR and VPB in one output edge, less the leakage "
                  "over the same time and, on a rising output, less the energy that charges the load. Because "
                  "these are taken out, a figure can be negative. Each figure is the Liberty rise_power or "
                  "fall_power entry at the two points above" + (", for each side state." if conditional else "."),
                  "",
                  _table(header + edges + [f"Energy at {name} (fJ)" for name in names],
                         [[*arc(row), row["edge"], *point(row), *[_figure(value, 1e3) for value in row["energy"]]]
                          for row in energy])]

    # leakage
    rows, means = figures["leakage"]
    lines += ["", "## Leakage", ""]
    if rows:
        lines += ["Leakage is given for every input state, and the mean over the states is the Liberty "
                  "cell_leakage_power.", ""]
    else:
        lines += [f"{cell.name} has no inputs, so its one leakage figure is the Liberty cell_leakage_power.", ""]
    lines += [_table(["State"] + [f"Leakage at {name} (pW)" for name in names],
                     [[f"`{row['state']}`", *[_figure(value, 1e3) for value in row["power"]]] for row in rows]
                     + [["mean", *[_figure(value, 1e3) for value in means]]])]

    # source
    lines += ["", "## Source", "",
              f"This page was written by {GENERATOR} from the two Liberty files below, the LEF abstract "
              f"({sources[2]}), the GDS ({sources[3]}) and the netlist ({sources[4]}).", "",
              _table(["Corner", "Voltage (V)", "Temperature (C)", "Liberty file", "Run named in its header"],
                     [[corner.name, f"{corner.voltage:g}", f"{corner.temperature:g}", str(corner.path), corner.run]
                      for corner in corners])]
    return "\n".join(lines) + "\n"


def make_page(cell, corners, gds_folder, lef_folder, cells_folder):
    lef_path = Path(lef_folder) / f"{cell.name}.lef"
    gds_path = Path(gds_folder) / f"{cell.name}.gds"
    spice_path = Path(cells_folder) / f"{cell.name}.spice"
    groups = [_cell_group(corner, cell) for corner in corners]
    layout = read_layout(gds_path, cell.name)
    figures = {
        "size": _size(cell, corners, groups, lef_path, layout, gds_path),
        "pins": _pins(cell, groups),
        "power": _power_pins(corners, groups),
        "devices": read_devices(spice_path, cell.name),
        "timing": _timing(cell, groups),
        "leakage": _leakage(cell, groups),
    }
    sources = [corner.path for corner in corners] + [lef_path, gds_path, spice_path]
    text = page_text(cell, corners, sources, figures)
    drawing, scaling = picture(layout)
    return Page(cell.name, text, drawing, scaling, gds_path)


def write_pages(pages, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    pictures = []
    try:
        # draw every picture beside its target before any page is replaced
        for page in pages:
            handle, temporary = tempfile.mkstemp(dir=out, prefix=f".{page.name}.svg.", suffix=".tmp")
            os.close(handle)
            pictures.append((temporary, out / f"{page.name}.svg"))
            _write_svg(page, temporary)
        for temporary, path in pictures:
            os.replace(temporary, path)
        for page in pages:
            write_text(out / f"{page.name}.md", page.markdown)
    finally:
        for temporary, _ in pictures:
            Path(temporary).unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m valley.datasheet",
                                     description="Write a one-page datasheet with a layout picture for each cell.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every library cell)")
    parser.add_argument("--library", default="cells/library.toml", help="library cell table")
    parser.add_argument("--cells-dir", default="cells", help="folder of the cell netlists")
    parser.add_argument("--lib-tt", default="lib/valley__tt_025C_1v80.lib", help="typical Liberty file")
    parser.add_argument("--lib-ss", default="lib/valley__ss_100C_1v60.lib", help="slow Liberty file")
    parser.add_argument("--gds", default="build/gds", help="folder of the cell GDS files")
    parser.add_argument("--lef", default="lef", help="folder of the cell LEF files")
    parser.add_argument("--out", default="doc/datasheets", help="folder for the datasheets")
    arguments = parser.parse_args(argv)

    try:
        cells = library.load(arguments.library)
        names = library.modelled(cells, arguments.cells, "datasheet")
        unknown = [name for name in names if name not in cells]
        if unknown:
            raise DatasheetError(f"{arguments.library}: no cell {', '.join(unknown)}")
        corners = [read_corner(arguments.lib_tt, "tt"), read_corner(arguments.lib_ss, "ss")]
        pages = []
        for name in names:
            pages.append(make_page(cells[name], corners, arguments.gds, arguments.lef, arguments.cells_dir))
            print(f"datasheet: read {name}")
        write_pages(pages, arguments.out)
        for page in pages:
            print(f"datasheet: wrote {Path(arguments.out) / page.name}.md and {page.name}.svg")
    except (library.LibraryError, DatasheetError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"datasheet: error: cannot write: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
