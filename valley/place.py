# Column placement of the dual networks

import itertools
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


def _chain_cost(chain):
    # count diffusion breaks in either row
    breaks = 0
    for (p_a, n_a, flip_a), (p_b, n_b, flip_b) in zip(chain, chain[1:]):
        if _ends(p_a, flip_a)[1] != _ends(p_b, flip_b)[0] or _ends(n_a, flip_a)[1] != _ends(n_b, flip_b)[0]:
            breaks += 1
    return breaks


def _order(pairs, limit=8):
    if len(pairs) > limit:
        raise PlaceError(f"{len(pairs)} gate pairs is more than the {limit} that the order search takes")
    best = None
    for order in itertools.permutations(pairs):
        for flips in itertools.product((False, True), repeat=len(order)):
            chain = [(p, n, flip) for (p, n), flip in zip(order, flips)]
            first_p, first_n = _ends(chain[0][0], chain[0][2])[0], _ends(chain[0][1], chain[0][2])[0]
            starts_on_supply = first_p in SUPPLIES and first_n in SUPPLIES
            key = (_chain_cost(chain), not starts_on_supply, [(p.name, flip) for p, _, flip in chain])
            if best is None or key < best[0]:
                best = (key, chain)
    return best[1]


def place(networks, role="logic", template=TEMPLATE):
    cell = networks.cell
    placement = Placement(cell, role)
    if role == "tap":
        if cell.devices:
            raise PlaceError(f"{cell.name}: a well-tie cell has no devices")
        return placement
    if networks.unpaired:
        names = ", ".join(device.name for device in networks.unpaired)
        raise PlaceError(f"{cell.name}: devices {names} have no partner on the same gate net")
    if not networks.pairs:
        raise PlaceError(f"{cell.name}: a logic cell needs at least one device pair")

    placement.picks = {device.name: pick_device(device) for device in cell.devices}
    chain = _order(networks.pairs)

    # walk the chain left to right, sharing diffusion where the nets agree
    contact_half = rule("licon.1") / 2
    to_gate = contact_half + rule("licon.11") + rule("device.l") / 2
    x = snap(template.edge_margin + rule("licon.5a") + contact_half)
    previous = None
    for p_device, n_device, flip in chain:
        p_left, p_right = _ends(p_device, flip)
        n_left, n_right = _ends(n_device, flip)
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
