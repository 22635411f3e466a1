# Column placement of the dual networks

import math
from dataclasses import dataclass, field

from valley.tech import TEMPLATE, rule, snap
from valley.netlist import SUPPLIES


class PlaceError(Exception):
    pass


@dataclass(frozen=True)
class Pick:
    device: object
    model: str
    hvt: bool


@dataclass
class Column:
    kind: str
    x: float
    gate: str = None
    p: object = None
    n: object = None
    p_net: str = None
    n_net: str = None


@dataclass
class Placement:
    cell: object
    role: str
    columns: list = field(default_factory=list)
    picks: dict = field(default_factory=dict)
    diff_right: float = 0.0
    sites: int = 1


def pick_device(device):
    # choose the kit device that the layout draws for a netlist device
    if device.kind == "p":
        return Pick(device, "pfet_01v8_hvt", True)
    return Pick(device, device.model, False)


def _ends(device, flipped):
    return (device.d, device.s) if flipped else (device.s, device.d)


def _order(pairs, limit=6):
    # branch and bound over pair order and the flip of each row
    if len(pairs) > limit:
        raise PlaceError(f"{len(pairs)} gate pairs is more than the {limit} that the order search takes")
    pairs = sorted(pairs, key=lambda pair: (pair[0].name, pair[1].name))
    orientations = [(p_flip, n_flip) for p_flip in (False, True) for n_flip in (False, True)]
    best = [None, None]

    def extend(chain, used, breaks):
        if best[0] is not None and breaks > best[0][0]:
            return
        if len(chain) == len(pairs):
            first_p, first_n = _ends(chain[0][0], chain[0][2])[0], _ends(chain[0][1], chain[0][3])[0]
            starts_on_supply = first_p in SUPPLIES and first_n in SUPPLIES
            key = (breaks, not starts_on_supply,
                   [(p.name, p_flip, n_flip) for p, _, p_flip, n_flip in chain])
            if best[0] is None or key < best[0]:
                best[0], best[1] = key, list(chain)
            return
        for index, (p_device, n_device) in enumerate(pairs):
            if index in used:
                continue
            for p_flip, n_flip in orientations:
                step = 0
                if chain:
                    last_p, last_n = chain[-1][0], chain[-1][1]
                    joined_p = _ends(last_p, chain[-1][2])[1] == _ends(p_device, p_flip)[0]
                    joined_n = _ends(last_n, chain[-1][3])[1] == _ends(n_device, n_flip)[0]
                    step = 0 if joined_p and joined_n else 1
                chain.append((p_device, n_device, p_flip, n_flip))
                extend(chain, used | {index}, breaks + step)
                chain.pop()

    extend([], frozenset(), 0)
    return best[1]


def place(networks, role="logic", template=TEMPLATE):
    cell = networks.cell
    placement = Placement(cell, role)
    if role == "tap":
        if cell.devices or cell.signal_ports:
            raise PlaceError(f"{cell.name}: a well-tie cell has no devices and no signal ports")
        return placement
    if networks.unpaired:
        names = ", ".join(device.name for device in networks.unpaired)
        raise PlaceError(f"{cell.name}: devices {names} have no partner on the same gate net")
    if not networks.pairs:
        raise PlaceError(f"{cell.name}: a logic cell needs at least one device pair")

    # refuse devices wider than their row until the folder exists
    rows = {"n": template.n_row, "p": template.p_row}
    for device in cell.devices:
        low, high = rows[device.kind]
        if device.w > high - low + 1e-9:
            raise PlaceError(f"{cell.name}: device {device.name} is {device.w} um wide, "
                             f"over the {high - low:.3f} um {device.kind} row, and folding is not built")

    placement.picks = {device.name: pick_device(device) for device in cell.devices}
    chain = _order(networks.pairs)

    # walk the chain left to right, sharing diffusion where the nets agree
    contact_half = rule("licon.1") / 2
    to_gate = contact_half + rule("licon.11") + rule("device.l") / 2
    x = snap(template.edge_margin + rule("licon.5a") + contact_half)
    previous = None
    for p_device, n_device, p_flip, n_flip in chain:
        p_left, p_right = _ends(p_device, p_flip)
        n_left, n_right = _ends(n_device, n_flip)
        if previous is not None and (previous[0] != p_left or previous[1] != n_left):
            x = snap(x + contact_half + rule("licon.5a") + rule("difftap.3") + rule("licon.5a") + contact_half)
            placement.columns.append(Column("contact", x, p_net=p_left, n_net=n_left))
        elif previous is None:
            placement.columns.append(Column("contact", x, p_net=p_left, n_net=n_left))
        x = snap(x + to_gate)
        placement.columns.append(Column("gate", x, gate=p_device.g, p=p_device, n=n_device))
        x = snap(x + to_gate)
        placement.columns.append(Column("contact", x, p_net=p_right, n_net=n_right))
        previous = (p_right, n_right)

    placement.diff_right = snap(x + contact_half + rule("licon.5a"))
    placement.sites = math.ceil((placement.diff_right + template.edge_margin) / template.site_width - 1e-9)
    return placement
