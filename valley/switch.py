# Switch-level evaluation with strengths

from dataclasses import dataclass
from itertools import product

SOURCES = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
STRONG = 2
WEAK = 1
INPUT_LIMIT = 12
FIXPOINT_LIMIT = 4096
ORDER = ("FIGHTS", "FLOATS", "WEAK", "UNSETTLED")


class SwitchError(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    kind: str
    net: str
    state: tuple
    devices: tuple
    level: int = None
    held: tuple = ()
    before: tuple = ()

    @property
    def when(self):
        if self.before:
            pin, level = self.before
            return f"{_when(self.state)} after {pin}={level}"
        if not self.held:
            return _when(self.state)
        levels = " ".join(f"{net}={level}" for net, level in self.held)
        return f"{_when(self.state)} while the feedback holds {levels}"

    def message(self):
        if self.kind == "FIGHTS":
            return (f"FIGHTS: net {self.net} joins VPWR to VGND {self.when} "
                    f"(through devices {' and '.join(self.devices)})")
        if self.kind == "FLOATS":
            charge = ", keeping its last level only as charge" if self.before else ""
            return (f"FLOATS: net {self.net} floats {self.when}{charge} (every device on it is off, for example "
                    f"{self.devices[0]})")
        if self.kind == "WEAK":
            device, kind = self.devices
            return (f"WEAK: net {self.net} settles only to a weak {self.level} {self.when} "
                    f"(passed by {kind} device {device})")
        return (f"UNSETTLED: net {self.net} holds neither level {self.when} "
                f"(gate of device {self.devices[0]})")


@dataclass
class Drive:
    strength: int
    degraded: str
    last: str


@dataclass
class Settled:
    levels: dict
    status: dict
    sure: dict


def _when(state):
    if not state:
        return "in the cell's only state"
    return "when " + " ".join(f"{pin}={level}" for pin, level in state)


def _passes(device, level):
    # an n device passes a one weakly, a p device a zero
    return STRONG if (device.kind == "p") == (level == 1) else WEAK


def _conduction(devices, levels):
    found = {}
    for device in devices:
        gate = levels.get(device.g)
        if gate is None:
            found[device.name] = "maybe"
        else:
            found[device.name] = "on" if gate == (1 if device.kind == "n" else 0) else "off"
    return found


def _reach(devices, conduction, sources, level, allowed):
    """Best strength at which one level reaches each net through the devices allowed to conduct."""
    best = {net: Drive(STRONG, None, None) for net, value in sources.items() if value == level}
    changed = True
    while changed:
        changed = False
        for device in devices:
            if conduction[device.name] not in allowed:
                continue
            for start, end in ((device.s, device.d), (device.d, device.s)):
                if start not in best or end in sources:
                    continue
                here = best[start]
                strength = min(here.strength, _passes(device, level))
                degraded = here.degraded
                if strength < here.strength:
                    degraded = device.name
                if end not in best or strength > best[end].strength:
                    best[end] = Drive(strength, degraded, device.name)
                    changed = True
    return best


class Evaluator:
    """Every input state of one cell, each settled from unknown levels with feedback iterated."""

    def __init__(self, cell, inputs, outputs):
        self.cell = cell
        self.inputs = list(inputs)
        if len(self.inputs) > INPUT_LIMIT:
            raise SwitchError(f"{cell.name}: {len(self.inputs)} inputs, more than the {INPUT_LIMIT} "
                              "whose states the switch-level check evaluates")
        for pin in self.inputs + list(outputs):
            if pin not in cell.signal_ports:
                raise SwitchError(f"{cell.name}: {pin} is not a signal port "
                                  f"(signal ports: {', '.join(cell.signal_ports) or 'none'})")
        self.devices = list(cell.devices)
        fixed = set(SOURCES) | set(self.inputs)

        # nets in netlist order
        nets = []
        for device in self.devices:
            for net in (device.d, device.g, device.s):
                if net not in fixed and net not in nets:
                    nets.append(net)
        self.nets = nets
        gates = {device.g for device in self.devices}
        self.gates = [net for net in nets if net in gates]
        self.checked = [net for net in nets if net in gates or net in outputs]
        self.checked += [net for net in outputs if net not in self.checked]
        self.limit = len(nets) + 2
        self.changes = self.limit

    def findings(self):
        """Every finding, state by state, in the order that check reports them, then the nets that float
        after one input changes."""
        found = []
        leaves = {}
        for values in product((0, 1), repeat=len(self.inputs)):
            leaves[values], problems = self.evaluate(values)
            found.extend(problems)
        if found:
            return found
        for values, stable in leaves.items():
            for levels in stable:
                for index, pin in enumerate(self.inputs):
                    after = values[:index] + (1 - values[index],) + values[index + 1:]
                    found.extend(self.transition(levels, after, (pin, values[index])))
        unique = []
        for problem in found:
            if all((problem.net, problem.state) != (seen.net, seen.state) for seen in unique):
                unique.append(problem)
        return unique

    def transition(self, levels, values, before):
        """Nets that keep a level only as charge once one input changes. Start from a stable state of the
        previous inputs, let every gate net that the new inputs drive take its driven level, and repeat; a
        gate net or output that no device drives at the end holds its old level on its capacitance alone,
        which a static cell never relies on."""
        state = tuple(zip(self.inputs, values))
        pins = {net: levels[net] for net in self.gates if levels.get(net) is not None}
        for _ in range(self.changes):
            settled = self._settle(state, pins)
            moved = {net: settled.status[net][1] for net in pins
                     if settled.status[net][0] == "driven" and settled.status[net][1] != pins[net]}
            if not moved:
                break
            pins.update(moved)
        else:
            # levels that still move after every pass settle nowhere
            net = next(iter(moved))
            gate = next(device.name for device in self.devices if device.g == net)
            return [Finding("UNSETTLED", net, state, (gate,), before=before)]
        problems = []
        for net in self.checked:
            if net in pins and settled.status[net][0] == "floats":
                problems.append(Finding("FLOATS", net, state, (self._device_on(net),), before=before))
        return problems

    def evaluate(self, values):
        """The stable levels of one input state, and what is wrong in it."""
        state = tuple(zip(self.inputs, values))
        self.fixpoints = 0
        leaves, problems = self._explore(state, {})
        unique = []
        for problem in problems:
            if all((problem.kind, problem.net) != (seen.kind, seen.net) for seen in unique):
                unique.append(problem)
        unique.sort(key=lambda problem: (ORDER.index(problem.kind), self.checked.index(problem.net)
                                         if problem.net in self.checked else len(self.checked)))
        return leaves, unique

    def _settle(self, state, pins):
        sources = dict(SOURCES, **dict(state))
        levels = dict(sources)
        levels.update(pins)
        for _ in range(self.limit):
            conduction = _conduction(self.devices, levels)
            sure = {level: _reach(self.devices, conduction, sources, level, ("on",)) for level in (0, 1)}
            maybe = {level: _reach(self.devices, conduction, sources, level, ("on", "maybe")) for level in (0, 1)}
            status = {}
            new = dict(sources)
            for net in self.nets:
                status[net] = self._resolve(net, sure, maybe)
                new[net] = pins[net] if net in pins else (status[net][1] if status[net][0] == "driven" else None)
            if new == levels:
                return Settled(levels, status, sure)
            levels = new
        raise SwitchError(f"{self.cell.name}: the switch-level evaluation did not settle within "
                          f"{self.limit} passes {_when(state)}")

    @staticmethod
    def _resolve(net, sure, maybe):
        if net in sure[1] and net in sure[0]:
            return ("fights", None)
        if net in sure[1] and net not in maybe[0]:
            return ("driven", 1)
        if net in sure[0] and net not in maybe[1]:
            return ("driven", 0)
        if net in maybe[1] or net in maybe[0]:
            return ("unknown", None)
        return ("floats", None)

    def _explore(self, state, pins, loose=frozenset()):
        self.fixpoints += 1
        if self.fixpoints > FIXPOINT_LIMIT:
            raise SwitchError(f"{self.cell.name}: the switch-level evaluation needed more than {FIXPOINT_LIMIT} "
                              f"fixpoints {_when(state)}")
        settled = self._settle(state, pins)

        # an assumed level that the net's own drivers contradict is no stable state
        for net, level in pins.items():
            kind, found = settled.status[net]
            if kind == "driven" and found != level and net not in loose:
                return [], []

        # without assumed levels, fights and floating nets are final
        if not pins:
            problems = self._faults(state, settled)
            if problems:
                return [], problems

        # Assume each level in turn on the first gate net still unknown. A net that floats or fights under
        # the levels assumed so far is assumed too, as loose, so that the nets it drives settle, but no
        # driver of its own need hold it.
        unknown = [net for net in self.gates if settled.levels[net] is None and net not in pins]
        if unknown:
            net = unknown[0]
            if settled.status[net][0] in ("floats", "fights"):
                loose = loose | {net}
            leaves, problems = [], []
            for level in (0, 1):
                found, trouble = self._explore(state, dict(pins, **{net: level}), loose)
                leaves += found
                problems += trouble
            if not pins and not leaves and not problems:
                gate = next(device.name for device in self.devices if device.g == net)
                problems.append(Finding("UNSETTLED", net, state, (gate,)))
            return leaves, problems

        # Keep a held state only where each assumed level is driven, or reaches its net strong against a
        # strong fight. A fight with a weak side is no held state: a pass network can bring an assumed level
        # weakly back to the very net that a static stage drives. Where loose nets are assumed, judge the
        # state with them unknown again, since an assumed level is no drive, but keep it too where the
        # loose levels drive every assumed level: a floating net can then hold the state.
        held = {net: level for net, level in pins.items() if net not in loose}
        loosely = settled
        if loose:
            settled = self._settle(state, held)
        for net, level in held.items():
            if settled.status[net] == ("driven", level):
                continue
            kind, _ = settled.status[net]
            if kind == "fights" and min(settled.sure[side][net].strength for side in (0, 1)) == STRONG:
                continue
            if kind == "unknown" and all(loosely.status[net] == ("driven", level) for net, level in held.items()):
                continue
            return [], []
        feedback = self._feedback(state, held)
        problems = self._faults(state, settled, feedback)

        # every net that drives something settles strong
        for net in self.checked:
            kind, level = settled.status.get(net, ("floats", None))
            if kind == "driven" and settled.sure[level][net].strength < STRONG:
                drive = settled.sure[level][net]
                device = next(device for device in self.devices if device.name == drive.degraded)
                problems.append(Finding("WEAK", net, state, (device.name, device.kind), level, feedback))
        return [settled.levels], problems

    def _feedback(self, state, held):
        """The assumed levels that the feedback holds: each net whose drivers no longer hold its level
        once the level on its own gates is turned over."""
        kept = []
        for net, level in held.items():
            settled = self._settle(state, dict(held, **{net: 1 - level}))
            if settled.status[net] != ("driven", level):
                kept.append((net, level))
        return tuple(kept)

    def _faults(self, state, settled, held=()):
        problems = []
        for net in self.nets:
            kind, _ = settled.status[net]
            if kind == "fights":
                devices = (settled.sure[1][net].last, settled.sure[0][net].last)
                problems.append(Finding("FIGHTS", net, state, tuple(name for name in devices if name), held=held))
            elif kind == "floats" and net in self.checked:
                problems.append(Finding("FLOATS", net, state, (self._device_on(net),), held=held))
        return problems

    def _device_on(self, net):
        for device in self.devices:
            if net in (device.s, device.d):
                return device.name
        return next(device.name for device in self.devices if device.g == net)


def findings(cell, inputs, outputs):
    return Evaluator(cell, inputs, outputs).findings()


def check(cell, inputs, outputs):
    """Raise on the first net that floats, fights, settles weakly or holds no level in some input state."""
    found = findings(cell, inputs, outputs)
    if found:
        raise SwitchError(f"{cell.name}: {found[0].message()}")
