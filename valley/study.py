# Delay and leakage points of extracted cells for the studies

import argparse
import os
import re
import shlex
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from valley import characterise, leakage, library, logic, ngspice
from valley.tech import TEMPLATE

SLEW_NS = 0.07
LOAD_PF = 0.004
SLEW_INDEX = characterise.SLEWS_NS.index(SLEW_NS)
LOAD_INDEX = characterise.LOADS_PF.index(LOAD_PF)

# share of the supply from the final rail that the settling time counts to
SETTLE_SHARE = 0.1

# the sizing rule: leakage no more than the kit cell's at this corner, then the least delay there, with
# delays within TIE_SHARE of the least taken as equal
RULE_CORNER = "ss_100C_1v60"
TIE_SHARE = 0.05

LEF_PATHS = ("build/sizing/lef", "build/lef", "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
ARC = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*):([A-Za-z_][A-Za-z0-9_]*)$")


class StudyError(Exception):
    pass


# cells and arcs

def make_cell(name, functions):
    """A logic cell from OUTPUT=EXPRESSION texts, such as X=A^B."""
    parsed = {}
    for text in functions:
        output, equals, expression = text.partition("=")
        output = output.strip()
        if not equals or not output or not expression.strip():
            raise StudyError(f"--function {text}: expected OUTPUT=EXPRESSION, such as X=A^B")
        if output in parsed:
            raise StudyError(f"--function {text}: {output} is given twice")
        try:
            parsed[output] = logic.Expression(expression.strip())
        except logic.LogicError as error:
            raise StudyError(f"--function {text}: {error}") from None
    if not parsed:
        raise StudyError(f"{name}: no function")
    cell = library.Cell(name, "logic", "", parsed)
    overlap = set(cell.outputs) & set(cell.inputs)
    if overlap:
        raise StudyError(f"{name}: pin {', '.join(sorted(overlap))} is both input and output")
    return cell


def cell_of(name, functions, library_path):
    """The cell with the given functions, or its entry in the library table."""
    if functions:
        return make_cell(name, functions)
    try:
        cells = library.load(library_path)
    except library.LibraryError as error:
        raise StudyError(str(error)) from None
    if name not in cells or cells[name].role != "logic":
        raise StudyError(f"{name} is not a logic cell of {library_path}; give its function with --function")
    return cells[name]


def parse_arcs(texts, cell):
    """The (pin, output) pairs that PIN:OUTPUT texts name, every arc of the cell where none is given."""
    arcs = []
    for text in texts:
        match = ARC.match(text.strip())
        if not match:
            raise StudyError(f"--arc {text}: expected PIN:OUTPUT, such as A:SUM")
        pin, output = match.groups()
        if pin not in cell.inputs:
            raise StudyError(f"--arc {text}: {cell.name} has no input {pin} (inputs {' '.join(cell.inputs)})")
        if output not in cell.outputs:
            raise StudyError(f"--arc {text}: {cell.name} has no output {output} (outputs {' '.join(cell.outputs)})")
        if (pin, output) in arcs:
            raise StudyError(f"--arc {text} is given twice")
        arcs.append((pin, output))
    return arcs


def study_points(cell, arcs=()):
    """The characteriser's points of the arcs at the study's input transition and load, every side state
    in which the pin switches the output and both edges."""
    points = [point for point in characterise.timing_points(cell)
              if (point.slew, point.load) == (SLEW_INDEX, LOAD_INDEX)]
    if not arcs:
        return points
    chosen = [point for point in points if (point.pin, point.output) in arcs]
    for pin, output in arcs:
        if not any((point.pin, point.output) == (pin, output) for point in chosen):
            raise StudyError(f"{cell.name}: {pin} never switches {output}")
    return chosen


def edge_label(entry):
    side = logic.condition(dict(entry["side"]))
    return f"{entry['pin']} {'rise' if entry['rising'] else 'fall'}{', ' + side if side else ''}"


# the deck

def _pwl(name, pairs):
    values = " ".join(f"{moment:.6g} {level:.6g}" for moment, level in pairs)
    return f"alter @v{name}[pwl] = [ {values} ]"


def settle_level(point, vdd):
    """The level that the output must pass to come within SETTLE_SHARE of its final rail."""
    return (1 - SETTLE_SHARE) * vdd if point.output_rises else SETTLE_SHARE * vdd


def point_lines(point, cell, corner):
    vdd = corner.vdd
    start = characterise.START_NS * 1e-9
    ramp = characterise.ramp_ns(SLEW_NS) * 1e-9
    step = characterise.step_s(point)
    before, after = (0.0, vdd) if point.rising else (vdd, 0.0)
    lines = [_pwl(point.pin, [(0, before), (start, before), (start + ramp, after)])]
    for pin, value in sorted(characterise.after_state(point, cell).items()):
        if pin != point.pin:
            level = vdd if value else 0.0
            lines.append(_pwl(pin, [(0, level), (1, level)]))

    # Stop once the ramp is over, every output is on its rail and VPWR is quiet. The study reads delays only,
    # which end before the stop, so it keeps this simpler rule than the characteriser's.
    conditions = [f"when time > {start + ramp:.6g}", f"when vvpwr#branch > {-characterise.QUIET:.6g}",
                  f"when vvpwr#branch < {characterise.QUIET:.6g}"]
    for output, level in characterise.settled_levels(point, cell, vdd).items():
        if level:
            conditions.append(f"when v({output.lower()}) > {(1 - characterise.SETTLED) * vdd:.6g}")
        else:
            conditions.append(f"when v({output.lower()}) < {characterise.SETTLED * vdd:.6g}")
    lines.append(f"stop {' '.join(conditions)}")
    saved = [f"v({name.lower()})" for name in (*cell.inputs, *cell.outputs)] + ["vvpwr#branch"]
    lines.append(f"save {' '.join(saved)}")

    # The settling time takes the output's last entry into its band, so that an output that leaves the
    # band again after a first entry is counted from its final one.
    edge_in = "rise" if point.rising else "fall"
    edge_out = "rise" if point.output_rises else "fall"
    half = characterise.DELAY_THRESHOLD * vdd
    pin = point.pin.lower()
    output = point.output.lower()
    key = point.key
    lines += [
        f"tran {step:.4g} {characterise.window_s(point):.6g} 0 {step:.4g}",
        "let end = time[length(time) - 1]",
        f"meas tran delay trig v({pin}) val={half:.6g} {edge_in}=1 targ v({output}) val={half:.6g} {edge_out}=1",
        f"meas tran settle trig v({pin}) val={half:.6g} {edge_in}=1 "
        f"targ v({output}) val={settle_level(point, vdd):.6g} {edge_out}=last",
        f'echo "{key}.delay = $&delay"',
        f'echo "{key}.settle = $&settle"',
        f'echo "{key}.end = $&end"',
    ]
    return lines + characterise.closing_lines(key, cell)


def deck(cell, corner, netlist, ports, spice_options, points):
    """One ngspice deck with a transient a point, LOAD_PF on every output."""
    lines = [f"{cell.name} delay study at {corner.name}"]
    lines += ngspice.header(corner, spice_options)
    lines.append(f".include {Path(netlist).resolve()}")
    for supply, level in characterise.SUPPLIES.items():
        lines.append(f"v{supply} {supply} 0 {corner.vdd if level == 'vdd' else 0}")
    for pin in cell.inputs:
        lines.append(f"v{pin} {pin} 0 pwl(0 0 1 0)")
    for output in cell.outputs:
        lines.append(f"c{output} {output} 0 {LOAD_PF}p")
    lines.append(f"xdut {' '.join(ports)} {cell.name}")
    lines += [".control", "set noaskquit", "set num_threads=1"]
    for point in points:
        lines += point_lines(point, cell, corner)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# read what ngspice printed

def read_printed(text, deck_path, log_path):
    printed = {}
    for name, value in ngspice.values(text):
        if name in printed:
            raise StudyError(f"ngspice printed {name} twice; see {deck_path} and {log_path}")
        printed[name] = value
    return printed


def number(printed, key, deck_path, log_path):
    try:
        return characterise.printed_number(printed, key, deck_path, log_path)
    except characterise.CharacteriseError as error:
        raise StudyError(str(error)) from None


def measure(point, printed, cell, corner, deck_path, log_path):
    """Delay and settling time of one point, once its run has settled on the rails."""
    key = point.key
    figures = {name: number(printed, f"{key}.{name}", deck_path, log_path) for name in ("delay", "settle", "end")}
    entry = {"pin": point.pin, "output": point.output, "side": point.side, "rising": point.rising,
             "output_rises": point.output_rises}
    where = f"in point {key} ({edge_label(entry)}); see {deck_path} and {log_path}"
    if figures["end"] >= characterise.window_s(point) * (1 - 1e-6):
        raise StudyError(f"{cell.name} has not settled after {characterise.STEP_LIMIT} steps {where}")
    for output, level in characterise.settled_levels(point, cell, corner.vdd).items():
        final = number(printed, f"{key}.final.{output}", deck_path, log_path)
        if abs(final - level) > characterise.SETTLED * corner.vdd * (1 + 1e-5):
            raise StudyError(f"{cell.name} {output} ends at {final:.4g} V, not {level:g} V, {where}")
    if figures["delay"] <= 0:
        raise StudyError(f"{cell.name} delay reads {figures['delay']:.4g} s {where}")
    if figures["settle"] < figures["delay"]:
        raise StudyError(f"{cell.name} reaches its settling band {figures['settle']:.4g} s after the input, "
                         f"before its delay of {figures['delay']:.4g} s, {where}")
    entry.update(delay=figures["delay"], settle=figures["settle"])
    return entry


def worst(entries, figure):
    """The entry with the largest figure; the first of equal ones."""
    if not entries:
        raise StudyError(f"no edge to take the worst {figure} from")
    found = entries[0]
    for entry in entries[1:]:
        if entry[figure] > found[figure]:
            found = entry
    return found


def by_arc(entries):
    """Entries grouped by (pin, output), in the order of their first entry."""
    grouped = {}
    for entry in entries:
        grouped.setdefault((entry["pin"], entry["output"]), []).append(entry)
    return grouped


# runs

@dataclass
class Delays:
    cell: object
    corner: ngspice.Corner
    netlist: Path
    folder: Path
    spice_options: str
    points: list
    entries: list = field(default_factory=list)
    seconds: float = 0.0

    @property
    def name(self):
        return f"{self.cell.name}__{self.corner.name}"

    def run(self):
        started = time.monotonic()
        ports = ports_of(self.netlist, self.cell)
        text = deck(self.cell, self.corner, self.netlist, ports, self.spice_options, self.points)
        deck_path = self.folder / f"{self.name}.sp"
        log_path = self.folder / f"{self.name}.log"
        output = ngspice.run(text, self.folder, self.name)
        printed = read_printed(output, deck_path, log_path)
        self.entries = [measure(point, printed, self.cell, self.corner, deck_path, log_path)
                        for point in self.points]
        self.seconds = time.monotonic() - started
        return self


def ports_of(netlist, cell):
    """The subcircuit's ports, which must be the cell's pins and the four supplies."""
    try:
        ports = characterise.subcircuit_ports(netlist, cell.name)
    except characterise.CharacteriseError as error:
        raise StudyError(str(error)) from None
    expected = set(cell.inputs) | set(cell.outputs) | set(characterise.SUPPLIES)
    if set(ports) != expected:
        missing = sorted(expected - set(ports))
        extra = sorted(set(ports) - expected)
        raise StudyError(f"{netlist}: {cell.name} ports differ from its function's pins"
                         f" (missing {' '.join(missing) or 'none'}, unknown {' '.join(extra) or 'none'})")
    return ports


@dataclass
class Leakage:
    cell: object
    corner: ngspice.Corner
    netlist: Path
    folder: Path
    spice_options: str
    label: str = ""
    worst: float = 0.0
    mean: float = 0.0
    seconds: float = 0.0

    def run(self):
        started = time.monotonic()
        circuit = leakage.read_subcircuit(self.netlist, self.cell.name)
        leakage.drive(circuit, self.cell.inputs, self.cell.name)
        result = leakage.simulate(self.cell.name, circuit, self.cell.inputs, self.corner, self.spice_options,
                                  self.folder)
        self.label, self.worst, self.mean = leakage.summary([(state.label, state.total) for state in result.states])
        self.seconds = time.monotonic() - started
        return self


def describe(job):
    if isinstance(job, Leakage):
        return (f"{job.cell.name} at {job.corner.name}: leakage worst {job.label} {job.worst * 1e12:.3f} pW, "
                f"mean {job.mean * 1e12:.3f} pW, {job.seconds:.1f} s")
    slowest = worst(job.entries, "delay")
    return (f"{job.cell.name} at {job.corner.name}: {len(job.entries)} edges, worst delay "
            f"{slowest['delay'] * 1e9:.3f} ns ({edge_label(slowest)}), {job.seconds:.1f} s")


def execute(jobs, workers, progress=print):
    """Run every job over at most workers ngspice processes; raise the first error once all have ended."""
    lock = threading.Lock()

    def one(job):
        try:
            job.run()
        except (StudyError, leakage.LeakageError, ngspice.SpiceError, OSError) as error:
            return error
        with lock:
            progress(describe(job))
        return None

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        errors = [error for error in pool.map(one, jobs) if error is not None]
    if errors:
        raise StudyError(str(errors[0]))
    return jobs


# width

def sites(name, paths, site_width=TEMPLATE.site_width):
    """Width of a cell in sites, from the first LEF file or folder of paths that holds its macro."""
    for path in paths:
        path = Path(os.path.expandvars(str(path)))
        files = [path / f"{name}.lef"] if path.is_dir() else [path]
        for candidate in files:
            if not candidate.is_file():
                continue
            width = macro_width(candidate, name)
            if width is None:
                continue
            count = width / site_width
            if abs(count - round(count)) > 1e-6:
                raise StudyError(f"{candidate}: {name} is {width:g} um wide, not a whole number of "
                                 f"{site_width:g} um sites")
            return round(count)
    raise StudyError(f"no LEF of {name} in {', '.join(str(path) for path in paths)}")


def macro_width(path, name):
    """The SIZE width of one MACRO in a LEF file, or None where the file has no such macro."""
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO":
            inside = len(words) > 1 and words[1] == name
        elif inside and words[0] == "SIZE":
            if len(words) < 4 or words[2] != "BY":
                raise StudyError(f"{path}: cannot read '{line.strip()}' of {name}")
            try:
                return float(words[1])
            except ValueError:
                raise StudyError(f"{path}: cannot read '{line.strip()}' of {name}") from None
        elif inside and words[:2] == ["END", name]:
            raise StudyError(f"{path}: {name} has no SIZE")
    return None


# the sizing rule

@dataclass
class Row:
    name: str
    sites: int = 0
    delay: dict = field(default_factory=dict)
    settle: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    refused: bool = False


def choose(rows, kit, corner=RULE_CORNER, tie=TIE_SHARE):
    """The sizing that the rule picks and why.

    A sizing whose mean leakage at the corner is at most the kit cell's is admissible. Among those, every
    one whose worst delay at the corner is within tie of the least is taken as equally fast, and the
    narrowest of them is chosen, then the one with the least mean leakage there. Where no sizing is
    admissible, the one with the least mean leakage is chosen."""
    measured = [row for row in rows if not row.refused]
    if not measured:
        raise StudyError("no measured sizing to choose from")
    for row in [*measured, kit]:
        if corner not in row.delay or corner not in row.leakage:
            raise StudyError(f"{row.name} has no figures at {corner}")
    limit = kit.leakage[corner].mean
    admissible = [row for row in measured if row.leakage[corner].mean <= limit]
    if not admissible:
        chosen = min(measured, key=lambda row: row.leakage[corner].mean)
        return chosen, (f"no sizing leaks at most the {kit.name} mean at {corner}, so the least mean leakage "
                        f"there is taken")
    fastest = min(row.delay[corner]["delay"] for row in admissible)
    equal = [row for row in admissible if row.delay[corner]["delay"] <= fastest * (1 + tie)]
    chosen = min(equal, key=lambda row: (row.sites, row.leakage[corner].mean))
    names = ", ".join(row.name for row in admissible)
    return chosen, (f"admissible at {corner} (mean leakage at most {kit.name}'s {limit * 1e12:.3f} pW): {names}; "
                    f"least worst delay {fastest * 1e9:.3f} ns; within {tie:.0%} of it: "
                    f"{', '.join(row.name for row in equal)}")


# tables

def _ns(seconds):
    return f"{seconds * 1e9:.3f}"


def _pw(watts):
    return f"{watts * 1e12:.3f}"


def sizing_table(rows, corners):
    heading = ["Cell", "Sites"]
    for corner in corners:
        heading += [f"{corner.name} worst delay (ns)", f"{corner.name} worst 10% time (ns)",
                    f"{corner.name} leakage mean / worst (pW)"]
    lines = [f"| {' | '.join(heading)} |", f"|{'---|' * len(heading)}"]
    for row in rows:
        if row.refused:
            lines.append(f"| {row.name} | not routed | {' | '.join(['-'] * (len(heading) - 2))} |")
            continue
        cells = [row.name, str(row.sites)]
        for corner in corners:
            delay = row.delay[corner.name]
            settle = row.settle[corner.name]
            leak = row.leakage[corner.name]
            cells += [f"{_ns(delay['delay'])} ({edge_label(delay)})", f"{_ns(settle['settle'])} ({edge_label(settle)})",
                      f"{_pw(leak.mean)} / {_pw(leak.worst)}"]
        lines.append(f"| {' | '.join(cells)} |")
    return lines


def delay_table(cell, runs, arcs=()):
    """Worst figures of each arc at each corner, in the order of arcs where given."""
    heading = ["Cell", "Arc", "Corner", "Worst delay (ns)", "Output rise (ns)", "Output fall (ns)",
               "Worst 10% time (ns)"]
    lines = [f"| {' | '.join(heading)} |", f"|{'---|' * len(heading)}"]
    for pin, output in arcs or by_arc(runs[0].entries):
        for run in runs:
            entries = by_arc(run.entries)[pin, output]
            slowest = worst(entries, "delay")
            edges = []
            for rises in (True, False):
                chosen = [entry for entry in entries if entry["output_rises"] == rises]
                edges.append(f"{_ns(worst(chosen, 'delay')['delay'])}" if chosen else "-")
            settle = worst(entries, "settle")
            lines.append(f"| {cell.name} | {pin} to {output} | {run.corner.name} | "
                         f"{_ns(slowest['delay'])} ({edge_label(slowest)}) | {edges[0]} | {edges[1]} | "
                         f"{_ns(settle['settle'])} ({edge_label(settle)}) |")
    return lines


# commands

def _common(parser):
    parser.add_argument("--function", action="append", default=[], metavar="OUTPUT=EXPRESSION",
                        help="an output's function, such as X=A^B (default: the cell's entry in --library)")
    parser.add_argument("--extracted", default="build/extracted", help="folder of extracted netlists")
    parser.add_argument("--run", default="build/study", help="folder of the ngspice runs")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--library", default="cells/library.toml", help="library cell table")
    parser.add_argument("--limits", default="signoff/valley.limits.toml", help="specification with the corners")
    parser.add_argument("--config", default="signoff/valley.toml", help="sign-off configuration with [spice]")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")


def _corners(arguments):
    every = ngspice.corners(arguments.limits)
    names = arguments.corner or list(every)
    unknown = [name for name in names if name not in every]
    if unknown:
        raise StudyError(f"no corner {', '.join(unknown)} in {arguments.limits}")
    return [every[name] for name in names]


def delays_command(arguments):
    cell = cell_of(arguments.cell, arguments.function, arguments.library)
    arcs = parse_arcs(arguments.arc, cell)
    points = study_points(cell, arcs)
    corners = _corners(arguments)
    spice_options = ngspice.options(arguments.config)
    netlist = Path(arguments.netlist or Path(arguments.extracted) / f"{cell.name}.spice")
    if not netlist.is_file():
        raise StudyError(f"{cell.name}: no netlist {netlist}; extract it with `signoff extract`")
    print(f"study: {cell.name}, {len(points)} edges at {len(corners)} corners, input transition {SLEW_NS} ns, "
          f"{LOAD_PF * 1e3:g} fF on every output")
    runs = [Delays(cell, corner, netlist, Path(arguments.run) / cell.name / corner.name, spice_options, points)
            for corner in corners]
    execute(runs, arguments.jobs)
    print()
    print("\n".join(delay_table(cell, runs, arcs)))


def sizing_command(arguments):
    names = arguments.cells
    if arguments.kit in names or len(set(names)) != len(names):
        raise StudyError("every cell is named once, and the kit cell only with --kit")
    corners = _corners(arguments)
    if arguments.rule_corner not in [corner.name for corner in corners]:
        raise StudyError(f"the rule's corner {arguments.rule_corner} is not among the corners run")
    spice_options = ngspice.options(arguments.config)
    lefs = arguments.lef or list(LEF_PATHS)
    rows = []
    jobs = []
    for name in [*names, arguments.kit]:
        row = Row(name, refused=name in arguments.refused)
        rows.append(row)
        if row.refused:
            continue
        cell = cell_of(name, arguments.function, arguments.library)
        netlist = Path(arguments.extracted) / f"{name}.spice"
        if not netlist.is_file():
            raise StudyError(f"{name}: no netlist {netlist}; extract it with `signoff extract`, or name a cell "
                             "that the build refused with --refused")
        row.sites = sites(name, lefs)
        points = study_points(cell)
        for corner in corners:
            folder = Path(arguments.run) / name / corner.name
            jobs.append((row, Delays(cell, corner, netlist, folder, spice_options, points)))
            jobs.append((row, Leakage(cell, corner, netlist, folder / "leakage", spice_options)))
    unknown = [name for name in arguments.refused if name not in names]
    if unknown:
        raise StudyError(f"--refused {', '.join(unknown)} is not among the cells")
    print(f"study: {len(rows) - len(arguments.refused)} cells at {len(corners)} corners, "
          f"input transition {SLEW_NS} ns, {LOAD_PF * 1e3:g} fF load")
    execute([job for _, job in jobs], arguments.jobs)

    # gather each row
    for row, job in jobs:
        if isinstance(job, Delays):
            row.delay[job.corner.name] = worst(job.entries, "delay")
            row.settle[job.corner.name] = worst(job.entries, "settle")
        else:
            row.leakage[job.corner.name] = job
    kit = rows[-1]
    chosen, reason = choose(rows[:-1], kit, arguments.rule_corner, TIE_SHARE)
    print()
    print("\n".join(sizing_table(rows, corners)))
    print()
    print(f"study: {reason}")
    print(f"study: chosen {chosen.name}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m valley.study",
                                     description="Delay and leakage points of extracted cells for the studies.")
    commands = parser.add_subparsers(dest="command", required=True)
    delays = commands.add_parser("delays", help="worst delay and 10%% time of chosen arcs of one cell")
    delays.add_argument("--cell", required=True, help="cell name, as in its extracted netlist")
    delays.add_argument("--arc", action="append", default=[], metavar="PIN:OUTPUT",
                        help="an arc to run, such as A:SUM (default: every arc)")
    delays.add_argument("--netlist", help="extracted netlist (default: EXTRACTED/CELL.spice)")
    _common(delays)
    sizing = commands.add_parser("sizing", help="delay, leakage and width of sizings beside a kit cell, and the "
                                                "sizing that the rule picks")
    sizing.add_argument("cells", nargs="+", help="the sizings' cell names, the current one first")
    sizing.add_argument("--kit", required=True, help="the kit cell that the rule compares with")
    sizing.add_argument("--refused", action="append", default=[], help="a sizing that the build refused")
    sizing.add_argument("--lef", action="append", help="LEF file or folder for the widths (default: "
                                                       + ", ".join(LEF_PATHS) + ")")
    sizing.add_argument("--rule-corner", default=RULE_CORNER, help="corner of the sizing rule")
    _common(sizing)
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        print("study: error: --jobs must be at least 1", file=sys.stderr)
        return 1

    started = time.monotonic()
    print(f"study: python -m valley.study {' '.join(map(shlex.quote, argv))}")
    try:
        if arguments.command == "delays":
            delays_command(arguments)
        else:
            sizing_command(arguments)
    except (StudyError, ngspice.SpiceError, leakage.LeakageError, OSError) as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 1
    print(f"study: done in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
