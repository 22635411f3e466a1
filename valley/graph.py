# Pull-up and pull-down networks as multigraphs

from dataclasses import dataclass

import networkx


@dataclass
class Networks:
    cell: object
    p: networkx.MultiGraph
    n: networkx.MultiGraph
    pairs: list
    unpaired: list


def _network(devices):
    graph = networkx.MultiGraph()
    for device in devices:
        graph.add_edge(device.s, device.d, key=device.name, device=device, gate=device.g)
    return graph


def build(cell):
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

    return Networks(cell, _network(p_devices), _network(n_devices), pairs, unpaired)
