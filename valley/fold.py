# Fold wide devices into fingers

from dataclasses import replace

from valley import graph
from valley.netlist import NetlistError, series_nets
from valley.tech import GRID, MOST_FINGERS, TEMPLATE, finger_count, grid_units, row_units, rule, split_units

SPECIAL = "special_nfet_01v8"


class FoldError(NetlistError):
    # a netlist fault, so a caller that reports reader errors reports this too
    pass


def _grid_units(cell, device):
    units = grid_units(device.w)
    if abs(units * GRID - device.w) > 1e-9:
        raise FoldError(f"{cell.name}: device {device.name}: W = {device.w} um is not on the "
                        f"{GRID} um grid, so it cannot be split into fingers")
    return units


def _stacks(cell):
    inner = series_nets(cell)
    ends = {}
    for index, device in enumerate(cell.devices):
        for net in (device.s, device.d):
            ends.setdefault(net, []).append(index)

    # join devices through their private inner nets
    parent = list(range(len(cell.devices)))

    def root(index):
        while parent[index] != index:
            index = parent[index]
        return index

    for net in inner:
        first, second = ends[net]
        parent[root(first)] = root(second)

    stacks = {}
    for index, device in enumerate(cell.devices):
        stacks.setdefault(root(index), []).append(device)
    return list(stacks.values())


def _count(cell, device, template):
    # find the fewest fingers that fit the row
    special = device.model == SPECIAL
    row = row_units(device.kind, template) * GRID
    if not special and device.w > row + 1e-9:
        _grid_units(cell, device)
    count = finger_count(device.kind, device.w, template, special)
    if count is not None:
        return count

    # refuse a W off the grid that fits the row whole
    if abs(grid_units(device.w) * GRID - device.w) > 1e-9:
        raise FoldError(f"{cell.name}: device {device.name}: W = {device.w} um is not on the {GRID} um grid, "
                        "so it cannot be drawn")
    where = (f"{cell.name}: device {device.name} ({device.model}, W = {device.w} um) does not fit the "
             f"{row:g} um {device.kind} row")
    if special:
        raise FoldError(f"{where}, and {SPECIAL} is never folded")
    raise FoldError(f"{where} whole or in at most {MOST_FINGERS} fingers of at least {rule('device.w'):g} um")


def fold(networks, template=TEMPLATE):
    cell = networks.cell
    rows = {kind: row_units(kind, template) for kind in ("n", "p")}
    least = grid_units(rule("device.w"))

    # give every member of a stack the largest count
    counts = {}
    for stack in _stacks(cell):
        count = max(_count(cell, device, template) for device in stack)
        for device in stack:
            counts[device.name] = (count, stack)

    # replace each device by its fingers
    devices = []
    for device in cell.devices:
        count, stack = counts[device.name]
        if count == 1:
            devices.append(device)
            continue
        names = ", ".join(member.name for member in stack)
        if device.model == SPECIAL:
            raise FoldError(f"{cell.name}: device {device.name} is {SPECIAL}, which is never folded, "
                            f"but its series stack {names} takes {count} fingers")
        widths = split_units(_grid_units(cell, device), count, least, rows[device.kind])
        if widths is None:
            raise FoldError(f"{cell.name}: device {device.name} (W = {device.w} um) cannot take the {count} "
                            f"fingers of its series stack {names} in fingers from {least * GRID:g} to "
                            f"{rows[device.kind] * GRID:g} um")
        for index, width in enumerate(widths):
            devices.append(replace(device, name=f"{device.name}.{index}", w=round(width * GRID, 3),
                                   origin=device.name))

    return graph.build(replace(cell, devices=devices))
