# Timing, power and leakage of extracted cells in ngspice

import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from valley import library, logic, ngspice
from valley.write import write_text

SLEWS_NS = (0.01, 0.03, 0.07, 0.15, 0.35, 0.75, 1.5)
LOADS_PF = (0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15)
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
MAX_TRANSITION_NS = 1.5
CAPACITANCE_POINT = (3, 0)
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# time scale of one run: ramp start, a drive resistance and a floor for the settling window, steps per edge
START_NS = 0.02
SETTLE_OHMS = 20e3
SETTLE_NS = 2.0
STEPS_PER_EDGE = 50
SETTLED = 0.02


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    index: int
    pin: str
    output: str
    side: tuple
    rising: bool
    output_rises: bool
    slew: int
    load: int

    @property
    def key(self):
        return f"p{self.index}"


def subcircuit_ports(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharacteriseError(f"{path}: no .subckt {name}")


def ramp_ns(slew_ns):
    """Full length of a straight ramp whose threshold-to-threshold time is slew_ns."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def timing_points(cell):
    points = []
    arcs = []
    for output, function in sorted(cell.functions.items()):
        for pin, side, output_high in logic.arcs(function, function.inputs):
            arcs.append((pin, output, tuple(side.items()), output_high))
    for pin, output, side, output_high in arcs:
        for rising in (True, False):
            output_rises = output_high if rising else not output_high
            for slew in range(len(SLEWS_NS)):
                for load in range(len(LOADS_PF)):
                    points.append(Point(len(points), pin, output, side, rising, output_rises, slew, load))
    return points


def _pwl(name, pairs):
    values = " ".join(f"{time:.6g} {level:.6g}" for time, level in pairs)
    return f"alter @v{name}[pwl] = [ {values} ]"


def _level(value, vdd):
    return vdd if value else 0.0


def point_lines(point, cell, corner):
    vdd = corner.vdd
    ramp = ramp_ns(SLEWS_NS[point.slew]) * 1e-9
    start = START_NS * 1e-9
    load = LOADS_PF[point.load] * 1e-12
    settle = SETTLE_NS * 1e-9 + 6 * SETTLE_OHMS * load
    stop = start + ramp + settle
    step = max(0.5e-12, min(ramp, 20e-12 + SETTLE_OHMS * load / 4) / STEPS_PER_EDGE)
    before, after = (0.0, vdd) if point.rising else (vdd, 0.0)
    lines = [_pwl(point.pin, [(0, before), (start, before), (start + ramp, after)])]
    for pin, value in point.side:
        lines.append(_pwl(pin, [(0, _level(value, vdd)), (1, _level(value, vdd))]))
    for output in cell.outputs:
        capacitance = load if output == point.output else LOADS_PF[0] * 1e-12
        lines.append(f"alter c{output} c={capacitance:.6g}")

    edge_in = "rise" if point.rising else "fall"
    edge_out = "rise" if point.output_rises else "fall"
    first, second = (SLEW_LOW, SLEW_HIGH) if point.output_rises else (SLEW_HIGH, SLEW_LOW)
    pin = point.pin.lower()
    output = point.output.lower()
    key = point.key
    lines += [
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        f"meas tran delay trig v({pin}) val={DELAY_THRESHOLD * vdd:.6g} {edge_in}=1 "
        f"targ v({output}) val={DELAY_THRESHOLD * vdd:.6g} {edge_out}=1",
        f"meas tran slew trig v({output}) val={first * vdd:.6g} {edge_out}=1 "
        f"targ v({output}) val={second * vdd:.6g} {edge_out}=1",
        f"meas tran qpwr integ i(vvpwr) from=0 to={stop:.6g}",
        f"meas tran qpb integ i(vvpb) from=0 to={stop:.6g}",
        f"meas tran qin integ i(v{pin}) from=0 to={stop:.6g}",
        f"meas tran final find v({output}) at={stop * 0.999:.6g}",
        f'echo "{key}.delay = $&delay"',
        f'echo "{key}.slew = $&slew"',
        f'echo "{key}.qpwr = $&qpwr"',
        f'echo "{key}.qpb = $&qpb"',
        f'echo "{key}.qin = $&qin"',
        f'echo "{key}.final = $&final"',
        f'echo "{key}.stop = {stop:.6g}"',
        "destroy all",
    ]
    return lines


def leakage_lines(index, state, cell, corner):
    lines = [_pwl(pin, [(0, _level(value, corner.vdd)), (1, _level(value, corner.vdd))])
             for pin, value in state.items()]
    lines.append("op")
    key = f"s{index}"
    for source in ["vpwr", "vpb"] + [pin.lower() for pin in state]:
        lines += [f"let i_{source} = v{source}#branch", f'echo "{key}.{source} = $&i_{source}"']
    lines.append("destroy all")
    return lines


def deck(cell, corner, netlist, ports, spice_options):
    vdd = corner.vdd
    lines = [f"{cell.name} characterisation at {corner.name}"]
    lines += ngspice.header(corner, spice_options)
    lines.append(f".include {Path(netlist).resolve()}")
    for supply, level in SUPPLIES.items():
        lines.append(f"v{supply} {supply} 0 {vdd if level == 'vdd' else 0}")
    for pin in cell.inputs:
        lines.append(f"v{pin} {pin} 0 pwl(0 0 1 0)")
    for output in cell.outputs:
        lines.append(f"c{output} {output} 0 {LOADS_PF[0]}p")
    lines.append(f"xdut {' '.join(ports)} {cell.name}")
    lines += [".control", "set noaskquit", "set num_threads=1"]

    states = list(logic.states(cell.inputs))
    for index, state in enumerate(states):
        lines += leakage_lines(index, state, cell, corner)
    points = timing_points(cell)
    for point in points:
        lines += point_lines(point, cell, corner)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), states, points


def _number(printed, key, deck_path, log_path):
    text = printed.get(key)
    if text is None:
        raise CharacteriseError(f"measurement {key} is missing; see {deck_path} and {log_path}")
    try:
        return float(text)
    except ValueError:
        raise CharacteriseError(f"measurement {key} reads {text!r}; see {deck_path} and {log_path}") from None


def pick_worst(candidates):
    """The candidate with the largest delay; the first of equal ones."""
    if not candidates:
        raise CharacteriseError("no side state to pick from")
    worst = candidates[0]
    for candidate in candidates[1:]:
        if candidate["delay"] > worst["delay"]:
            worst = candidate
    return worst


def leakage(states, printed, corner, deck_path, log_path):
    table = []
    for index, state in enumerate(states):
        currents = {pin: _number(printed, f"s{index}.{pin.lower()}", deck_path, log_path)
                    for pin in ["VPWR", "VPB", *state]}
        total, inputs = ngspice.delivered(state, currents, corner.vdd)
        table.append({"state": state, "supply_w": total - inputs, "input_w": inputs, "power_w": total})
    return table


def _supply_leakage(table, state):
    for row in table:
        if row["state"] == state:
            return row["supply_w"]
    raise CharacteriseError(f"no leakage state {state}")


def measure(point, printed, cell, corner, leakage_table, deck_path, log_path):
    vdd = corner.vdd
    key = point.key
    number = {name: _number(printed, f"{key}.{name}", deck_path, log_path)
              for name in ("delay", "slew", "qpwr", "qpb", "qin", "final", "stop")}
    target = vdd if point.output_rises else 0.0
    if abs(number["final"] - target) > SETTLED * vdd:
        raise CharacteriseError(f"{cell.name} {point.output} ends at {number['final']:.3g} V, not {target:g} V, "
                                f"in point {key} ({point.pin} {'rise' if point.rising else 'fall'}); "
                                f"see {deck_path} and {log_path}")
    side = dict(point.side)
    before = {**side, point.pin: 0 if point.rising else 1}
    after = {**side, point.pin: 1 if point.rising else 0}
    leak = (_supply_leakage(leakage_table, before) + _supply_leakage(leakage_table, after)) / 2
    load = LOADS_PF[point.load] * 1e-12
    energy = -vdd * (number["qpwr"] + number["qpb"]) - leak * number["stop"]
    if point.output_rises:
        energy -= load * vdd * vdd
    charge = -number["qin"] if point.rising else number["qin"]
    return {
        "state": side,
        "delay": number["delay"],
        "slew": number["slew"],
        "energy": energy,
        "capacitance": charge / vdd,
    }


def _edge_tables(grid, rows, columns):
    """Delay, transition, state and energy tables of one output edge: the slowest candidate at each point."""
    worst = [[pick_worst(grid[i][j]) for j in range(columns)] for i in range(rows)]
    return (
        [[entry["delay"] * 1e9 for entry in row] for row in worst],
        [[entry["slew"] * 1e9 for entry in row] for row in worst],
        [[logic.condition(entry["state"]) for entry in row] for row in worst],
        [[sum(entry["energy"] for entry in grid[i][j]) / len(grid[i][j]) * 1e12 for j in range(columns)]
         for i in range(rows)],
    )


def tables(points, measured):
    """Liberty tables by arc: the slowest side state at each grid point, and each side state's own."""
    rows = len(SLEWS_NS)
    columns = len(LOADS_PF)
    grouped = {}
    for point in points:
        edge = "rise" if point.output_rises else "fall"
        for key in ((point.pin, point.output, None), (point.pin, point.output, point.side)):
            arc = grouped.setdefault(key, {})
            cell = arc.setdefault(edge, [[[] for _ in range(columns)] for _ in range(rows)])
            cell[point.slew][point.load].append(measured[point.index])

    arcs = []
    for (pin, output, side), edges in grouped.items():
        if side is not None:
            continue
        arc = {"pin": pin, "output": output}
        for edge, grid in edges.items():
            delay, transition, state, energy = _edge_tables(grid, rows, columns)
            arc.update({f"cell_{edge}": delay, f"{edge}_transition": transition, f"{edge}_state": state,
                        f"{edge}_power": energy})

        # give each side state its own tables where the pin has more than one
        sides = [key[2] for key in grouped if key[:2] == (pin, output) and key[2] is not None]
        if len(sides) > 1:
            arc["states"] = []
            for side in sides:
                entry = {"state": dict(side), "when": logic.condition(dict(side))}
                for edge, grid in grouped[pin, output, side].items():
                    delay, transition, _, energy = _edge_tables(grid, rows, columns)
                    entry.update({f"cell_{edge}": delay, f"{edge}_transition": transition, f"{edge}_power": energy})
                arc["states"].append(entry)
        arcs.append(arc)
    return sorted(arcs, key=lambda arc: (arc["pin"], arc["output"]))


def pin_capacitance(points, measured):
    found = {}
    slew, load = CAPACITANCE_POINT
    for point in points:
        if (point.slew, point.load) != (slew, load):
            continue
        edge = "rise_capacitance" if point.rising else "fall_capacitance"
        value = measured[point.index]["capacitance"] * 1e12
        pin = found.setdefault(point.pin, {})
        pin[edge] = max(pin.get(edge, value), value)
    return found


def max_capacitance(arcs):
    """Load at which the slowest output transition reaches the library's limit, from the tables."""
    found = {}
    for arc in arcs:
        limit = LOADS_PF[-1]
        for edge in ("rise", "fall"):
            table = arc.get(f"{edge}_transition")
            if table is None:
                continue
            worst = [max(row[j] for row in table) for j in range(len(LOADS_PF))]
            for j in range(1, len(LOADS_PF)):
                if worst[j] > MAX_TRANSITION_NS:
                    low, high = worst[j - 1], worst[j]
                    if low >= MAX_TRANSITION_NS:
                        share = 0.0
                    else:
                        share = (MAX_TRANSITION_NS - low) / (high - low)
                    limit = min(limit, LOADS_PF[j - 1] + share * (LOADS_PF[j] - LOADS_PF[j - 1]))
                    break
        found[arc["output"]] = min(found.get(arc["output"], limit), limit)
    return found


def characterise(cell, corner, netlist, folder, spice_options):
    """Run every point of one cell at one corner in one ngspice process; return the results."""
    ports = subcircuit_ports(netlist, cell.name)
    expected = set(cell.inputs) | set(cell.outputs) | set(SUPPLIES)
    if set(ports) != expected:
        missing = sorted(expected - set(ports))
        extra = sorted(set(ports) - expected)
        raise CharacteriseError(f"{netlist}: {cell.name} ports differ from the library entry"
                                f" (missing {' '.join(missing) or 'none'}, unknown {' '.join(extra) or 'none'})")
    text, states, points = deck(cell, corner, netlist, ports, spice_options)
    folder = Path(folder)
    name = f"{cell.name}__{corner.name}"
    try:
        output = ngspice.run(text, folder, name)
    except ngspice.SpiceError as error:
        raise CharacteriseError(f"{cell.name} at {corner.name}: {error}") from None
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    printed = dict(ngspice.values(output))

    leakage_table = leakage(states, printed, corner, deck_path, log_path)
    measured = {point.index: measure(point, printed, cell, corner, leakage_table, deck_path, log_path)
                for point in points}
    arcs = tables(points, measured)
    return {
        "cell": cell.name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "netlist": str(netlist),
        "simulator": ngspice.version(),
        "options": spice_options,
        "points": len(points) + len(states),
        "inputs": pin_capacitance(points, measured),
        "arcs": arcs,
        "max_capacitance": max_capacitance(arcs),
        "leakage": leakage_table,
    }


def run_job(cell, corner, extracted, out, spice_options):
    start = time.perf_counter()
    netlist = Path(extracted) / f"{cell.name}.spice"
    folder = Path(out) / corner.name / cell.name
    target = Path(out) / corner.name / f"{cell.name}.json"

    # drop the last result first, so a failed run leaves none for the Liberty writer
    target.unlink(missing_ok=True)
    result = characterise(cell, corner, netlist, folder, spice_options)
    write_text(target, json.dumps(result, indent=1) + "\n")
    return result["points"], time.perf_counter() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m valley.characterise",
                                     description="Characterise extracted cells at the specification's corners.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every library cell)")
    parser.add_argument("--library", default="cells/library.toml", help="library cell table")
    parser.add_argument("--limits", default="signoff/valley.limits.toml", help="specification with the corners")
    parser.add_argument("--config", default="signoff/valley.toml", help="sign-off configuration with [spice]")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--extracted", default="build/extracted", help="folder of extracted netlists")
    parser.add_argument("--out", default="build/char", help="folder for run folders and results")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    arguments = parser.parse_args(argv)

    try:
        cells = library.load(arguments.library)
        corners = ngspice.corners(arguments.limits)
        spice_options = ngspice.options(arguments.config)
    except (library.LibraryError, ngspice.SpiceError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    names = arguments.cells or list(cells)
    unknown = [name for name in names if name not in cells]
    unknown_corners = [name for name in arguments.corner or [] if name not in corners]
    if unknown or unknown_corners:
        for name in unknown:
            print(f"characterise: error: {name} is not in {arguments.library}", file=sys.stderr)
        for name in unknown_corners:
            print(f"characterise: error: no corner {name} in {arguments.limits}", file=sys.stderr)
        return 1
    if arguments.jobs < 1:
        print("characterise: error: --jobs must be at least 1", file=sys.stderr)
        return 1

    jobs = [(cells[name], corners[corner]) for name in names for corner in (arguments.corner or corners)]
    failed = 0
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [(cell, corner, pool.submit(run_job, cell, corner, arguments.extracted, arguments.out,
                                              spice_options)) for cell, corner in jobs]
        for cell, corner, future in futures:
            try:
                count, seconds = future.result()
            except (CharacteriseError, ngspice.SpiceError, OSError) as error:
                print(f"characterise: error: {error}", file=sys.stderr)
                failed += 1
                continue
            print(f"{cell.name} {corner.name}: {count} points in {seconds:.1f} s")
    if failed:
        print(f"characterise: {failed} of {len(jobs)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
