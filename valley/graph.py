# Pull-up and pull-down networks as multigraphs

from dataclasses import dataclass, field
from itertools import product

import networkx

from valley.netlist import MODELS, SUPPLIES, NetlistError

GATE_LIMIT = 12
LEVELS = {"VPWR": True, "VPB": True, "VGND": False, "VNB": False}
RAIL = {"p": "VPWR", "n": "VGND"}


class GraphError(NetlistError):
    # a netlist fault, so a caller that reports reader errors reports this too
    pass


@dataclass
class Group:
    kind: str
    output: str
    p: list
    n: list


@dataclass
class Networks:
    cell: object
    p: networkx.MultiGraph
    n: networkx.MultiGraph
    pairs: list
    unpaired: list
    groups: list = field(default_factory=list)


def _network(devices):
    graph = networkx.MultiGraph()
    for device in devices:
        graph.add_edge(device.s, device.d, key=device.name, device=device, gate=device.g)
    return graph


def _conducts(devices, rail, output, levels):
    # join the ends of every device that is on
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for device in devices:
        # an n device is on at a high gate, a p device at a low one
        if levels[device.g] == (device.kind == "n"):
            parent[root(device.s)] = root(device.d)
    return root(rail) == root(output)


def _complementary(cell, output, devices):
    for device in devices:
        for net in (device.s, device.d):
            if net in SUPPLIES and net != RAIL[device.kind]:
                return False

    nets = sorted({device.g for device in devices} - set(LEVELS))
    if len(nets) > GATE_LIMIT:
        raise GraphError(f"{cell.name}: the stage of {output} has {len(nets)} gate nets, "
                         f"more than the {GATE_LIMIT} that the dual check takes")

    # try every assignment of the gate nets
    p_devices = [device for device in devices if device.kind == "p"]
    n_devices = [device for device in devices if device.kind == "n"]
    for values in product((False, True), repeat=len(nets)):
        levels = dict(LEVELS, **dict(zip(nets, values)))
        if _conducts(p_devices, "VPWR", output, levels) == _conducts(n_devices, "VGND", output, levels):
            return False
    return True


def _regions(cell):
    # an inner net of a pull network touches one kind of device only
    kinds = {}
    for device in cell.devices:
        for net in (device.s, device.d):
            kinds.setdefault(net, set()).add(device.kind)
    gates = {device.g for device in cell.devices}
    private = {net for net, found in kinds.items() if len(found) == 1}
    private -= set(cell.ports) | gates | set(SUPPLIES)

    # join devices that share a private net
    parent = list(range(len(cell.devices)))

    def root(index):
        while parent[index] != index:
            index = parent[index]
        return index

    first = {}
    for index, device in enumerate(cell.devices):
        for net in (device.s, device.d):
            if net in private:
                if net in first:
                    parent[root(index)] = root(first[net])
                else:
                    first[net] = index

    regions = {}
    for index in range(len(cell.devices)):
        regions.setdefault(root(index), []).append(index)
    return sorted(regions.values()), private


def _distances(devices, driven):
    # count pass devices from the nearest two-sided stage
    distance = {net: 0 for net in driven}
    nets = list(driven)
    while nets:
        net = nets.pop(0)
        for device in devices:
            if net in (device.s, device.d):
                other = device.d if net == device.s else device.s
                if other not in distance:
                    distance[other] = distance[net] + 1
                    nets.append(other)
    return distance


def _pass_output(device, distance):
    # take the end farther from a driving stage, else the drain
    far = len(distance) + 1
    drain, source = distance.get(device.d, far), distance.get(device.s, far)
    return device.s if source > drain else device.d


def _groups(cell):
    devices = cell.devices
    regions, private = _regions(cell)

    # sort regions into stages and pass devices
    stages = {}
    passes = []
    for region in regions:
        ends = {net for index in region for net in (devices[index].s, devices[index].d)} - private
        supplies = ends & set(SUPPLIES)
        nets = sorted(ends - supplies)
        names = ", ".join(devices[index].name for index in region)
        if not supplies:
            passes.extend(region)
        elif len(nets) == 1:
            stages.setdefault(nets[0], []).extend(region)
        elif not nets:
            raise GraphError(f"{cell.name}: devices {names} join only the supplies {', '.join(sorted(supplies))}")
        else:
            raise GraphError(f"{cell.name}: devices {names} join the nets {', '.join(nets)} to "
                             f"{', '.join(sorted(supplies))} through private nets; a stage drives one net")

    # name each stage by its sides
    groups = []
    for output, members in stages.items():
        members = sorted(members)
        p = [devices[index].name for index in members if devices[index].kind == "p"]
        n = [devices[index].name for index in members if devices[index].kind == "n"]
        if p and n:
            kind = "dual" if _complementary(cell, output, [devices[index] for index in members]) else "static"
        else:
            kind = "pull-up" if p else "pull-down"
        groups.append((members[0], Group(kind, output, p, n)))
    driven = sorted({group.output for _, group in groups if group.kind in ("dual", "static")})
    distance = _distances([devices[index] for index in sorted(passes)], driven)

    # pair p and n pass devices on the same two nets
    free = [index for index in sorted(passes) if devices[index].kind == "n"]
    for index in sorted(passes):
        device = devices[index]
        if device.kind == "n":
            continue
        match = next((other for other in free if {devices[other].s, devices[other].d} == {device.s, device.d}), None)
        if match is None:
            groups.append((index, Group("pass", _pass_output(device, distance), [device.name], [])))
            continue
        free.remove(match)
        groups.append((min(index, match), Group("transmission", _pass_output(device, distance),
                                                [device.name], [devices[match].name])))
    for index in free:
        groups.append((index, Group("pass", _pass_output(devices[index], distance), [], [devices[index].name])))

    return [group for _, group in sorted(groups, key=lambda item: item[0])]


def build(cell):
    for device in cell.devices:
        if device.model not in MODELS:
            raise GraphError(f"{cell.name}: device {device.name} has unknown model {device.model}")
        if device.s == device.d:
            raise GraphError(f"{cell.name}: device {device.name} has source and drain both on net {device.s}")
    p_devices = [device for device in cell.devices if device.kind == "p"]
    n_devices = [device for device in cell.devices if device.kind == "n"]

    # pair p and n devices that share a gate net
    pairs = []
    unpaired = []
    free_n = list(n_devices)
    for p_device in p_devices:
        match = next((n for n in free_n if n.g == p_device.g), None)
        if match is None:
            unpaired.append(p_device)
            continue
        free_n.remove(match)
        pairs.append((p_device, match))
    unpaired.extend(free_n)

    return Networks(cell, _network(p_devices), _network(n_devices), pairs, unpaired, _groups(cell))
