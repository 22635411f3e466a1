# Flip-flop benches: function, CLK to Q and the topology front

import argparse
import dataclasses
import datetime
import math
import os
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from valley import block, characterise, leakage, library, ngspice, truth
from valley.tech import TEMPLATE
from valley.write import write_text

GENERATOR = "valley.flipflop"
SUPPLY_LEVELS = truth.SUPPLY_LEVELS
PIN_ROLES = ("clock", "data", "set", "reset", "output")
KIT_LEF = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_ROW_UM = 2.72
LIKE = "DFSR_1"

# CLK to Q point: CLK a straight ramp of 0.15 ns from 20% to 80% of the supply, Q loaded with 4 fF, delay
# from CLK to Q at half the supply
SLEW_NS = 0.15
LOAD_PF = 0.004
THRESHOLD = 0.5

# One transient an edge, SET_B and RESET_B high throughout. CLK rises at CAPTURE_NS to give Q the level
# opposite to the one measured, falls at FALL_NS, D takes its new level at DATA_NS, and the measured edge
# starts at EDGE_NS, 1.25 ns after D has settled; the run ends at END_NS.
CAPTURE_NS = 0.1
FALL_NS = 1.0
DATA_NS = 1.5
EDGE_NS = 3.0
END_NS = 5.0
EDGES = ("rise", "fall")


class FlipflopError(Exception):
    pass


@dataclass(frozen=True)
class Subject:
    """A flip-flop to simulate: its pins, its netlist and the ports that the bench leaves open."""
    name: str
    flipflop: truth.Flipflop
    netlist: Path
    ports: list
    devices: int
    open_ports: tuple = ()


# find the cell's pins and netlist

def table_flipflop(name, cells, entries, kit=(), like=LIKE):
    """A cell's flip-flop pins and what Q does on set and reset, from the library table, else from the
    cases' table; a kit cell takes those of the library cell like."""
    if name in cells and cells[name].flipflop:
        entry = cells[name].flipflop
        return truth.Flipflop(**{key: entry[key] for key in (*PIN_ROLES, "both", "together")})
    if name in cells:
        raise FlipflopError(f"{name} is a library cell but not a flip-flop")
    if name in entries and entries[name].flipflop:
        return entries[name].flipflop
    if name in entries:
        raise FlipflopError(f"{name} is in the cases' table but not as a flip-flop")
    if name in kit:
        if like not in cells or not cells[like].flipflop:
            raise FlipflopError(f"kit cell {name} takes the pins of {like}, which is no flip-flop of the library")
        return table_flipflop(like, cells, entries)
    raise FlipflopError(f"{name} is no flip-flop of the library table or the cases' table, nor a kit cell given "
                        "with --kit")


def flipflop_table(flipflop):
    """The flip-flop in the library table's form, for the leakage bench."""
    return {key: value for key, value in dataclasses.asdict(flipflop).items() if value is not None}


def subject(name, flipflop, netlist_path, kit=False):
    """Read a flat netlist and match its ports to the flip-flop's pins."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise FlipflopError(f"{name}: no netlist {netlist_path}")
    try:
        circuit = leakage.read_subcircuit(netlist_path, name)
    except leakage.LeakageError as error:
        raise FlipflopError(str(error)) from None
    pins = [*flipflop.inputs, flipflop.output]
    missing = [pin for pin in pins if pin not in circuit.ports]
    if missing:
        raise FlipflopError(f"{netlist_path}: {name} has no port {', '.join(missing)}")
    spare = tuple(port for port in circuit.ports if port not in pins and port not in SUPPLY_LEVELS)

    # leave a kit cell's extra outputs open, but never an own cell's port
    if spare and not kit:
        raise FlipflopError(f"{netlist_path}: {name} has port {', '.join(spare)}, which the flip-flop table does "
                            "not name, so the bench would leave it open")
    return Subject(name, flipflop, netlist_path, circuit.ports, len(circuit.devices), spare)


def find_file(name, suffix, folders, kind):
    """The first folder's NAME.SUFFIX that exists."""
    for folder in folders:
        path = Path(folder) / f"{name}.{suffix}"
        if path.is_file():
            return path
    raise FlipflopError(f"{name}: no {kind}{name}.{suffix} in {', '.join(str(folder) for folder in folders)}")


def find_netlist(name, folders):
    return find_file(name, "spice", folders, "netlist ")


# the function bench

@dataclass(frozen=True)
class Row:
    index: int
    step: truth.Step
    expected: object
    voltage: float
    passed: bool


def function_rows(steps, measured, output, vdd):
    """Each step with the level expected of Q, its voltage and whether it passed; a step that is not judged
    passes."""
    rows = []
    for index, step in enumerate(steps):
        voltage = measured[truth.key_of(index, output)]
        if not step.judged:
            rows.append(Row(index, step, None, voltage, True))
            continue
        expected = truth.expected_level(steps, index, output, measured, vdd)
        rows.append(Row(index, step, expected, voltage, truth.judge(voltage, expected, vdd)))
    return rows


def run_function(item, corner, spice_options, folder):
    """The function sequence of one flip-flop at one corner, in one transient; return its rows."""
    entry = truth.Entry(item.name, {}, flipflop=item.flipflop)
    steps = truth.flipflop_steps(item.flipflop)
    try:
        measured = truth.simulate(truth.Subcircuit(item.name, item.ports), item.netlist, entry, steps, corner,
                                  spice_options, folder)
    except truth.TruthError as error:
        raise FlipflopError(str(error)) from None
    return function_rows(steps, measured, item.flipflop.output, corner.vdd)


def _expected_text(row):
    if not row.step.judged:
        return "-"
    if row.step.follows is not None:
        return f"{row.expected} (held)" if row.expected is not None else "held"
    if row.expected is None:
        return "either"
    return str(row.expected)


def row_lines(item, corner, rows):
    pins = item.flipflop.inputs
    widths = [max(len(pin), 1) for pin in pins]
    head = (f"{'step':>4}  " + " ".join(f"{pin:>{width}}" for pin, width in zip(pins, widths))
            + f"  {item.flipflop.output + ' expected':>12}  {'measured':>9}  result  purpose")
    lines = [f"{item.name} at {corner.name}: {len(rows)} steps, {item.flipflop.output} read "
             f"{truth.FLIPFLOP_STEP_NS - truth.EDGE_NS:g} ns after each input edge starts", head]
    for row in rows:
        levels = " ".join(f"{row.step.levels[pin]:>{width}}" for pin, width in zip(pins, widths))
        result = "pass" if row.passed else "FAIL"
        if not row.step.judged:
            result = "read"
        lines.append(f"{row.index:>4}  {levels}  {_expected_text(row):>12}  {row.voltage:>7.3f} V  {result:<6}  "
                     f"{row.step.purpose}")
    return lines


def race_lines(item, corner, rows):
    """The level that Q took after each simultaneous release that no table decides."""
    lines = []
    for row in rows:
        if truth.is_race(row.step, item.flipflop.output):
            level = truth.rail(row.voltage, corner.vdd)
            taken = "neither rail" if level is None else f"{item.flipflop.output}={level}"
            clock = item.flipflop.clock
            lines.append(f"{item.name} at {corner.name}: {row.step.purpose} (step {row.index}, {clock}="
                         f"{row.step.levels[clock]}) left {taken}")
    return lines


# the CLK to Q bench

def step_s():
    """The characteriser's largest time step at the grid point of this bench's slew and load."""
    point = characterise.Point(0, "", "", (), True, True, characterise.SLEWS_NS.index(SLEW_NS),
                               characterise.LOADS_PF.index(LOAD_PF))
    return characterise.step_s(point)


def _pwl(pin, pairs, vdd):
    points = " ".join(f"{moment * 1e-9:.6g} {level * vdd:.6g}" for moment, level in pairs)
    return f"alter @v{pin.lower()}[pwl] = [ {points} ]"


def edge_lines(item, corner, edge, step):
    """One transient: capture the level opposite to the edge's, then the measured CLK edge."""
    flipflop = item.flipflop
    vdd = corner.vdd
    ramp = characterise.ramp_ns(SLEW_NS)
    level = 1 if edge == "rise" else 0
    half = THRESHOLD * vdd
    lines = [
        _pwl(flipflop.clock, [(0, 0), (CAPTURE_NS, 0), (CAPTURE_NS + ramp, 1), (FALL_NS, 1), (FALL_NS + ramp, 0),
                              (EDGE_NS, 0), (EDGE_NS + ramp, 1)], vdd),
        _pwl(flipflop.data, [(0, 1 - level), (DATA_NS, 1 - level), (DATA_NS + ramp, level)], vdd),
    ]
    for pin in (flipflop.set, flipflop.reset):
        if pin:
            lines.append(_pwl(pin, [(0, 1), (END_NS, 1)], vdd))
    clock = flipflop.clock.lower()
    output = flipflop.output.lower()
    lines += [
        f"tran {step:.4g} {END_NS * 1e-9:.6g} 0 {step:.4g}",
        f"meas tran {edge}_delay trig v({clock}) val={half:.6g} td={EDGE_NS * 1e-9:.6g} rise=1 "
        f"targ v({output}) val={half:.6g} td={EDGE_NS * 1e-9:.6g} {edge}=1",
        f"meas tran {edge}_before find v({output}) at={EDGE_NS * 1e-9:.6g}",
        f"let {edge}_after = v({output})[length(time) - 1]",
        f'echo "{edge}.delay = $&{edge}_delay"',
        f'echo "{edge}.before = $&{edge}_before"',
        f'echo "{edge}.after = $&{edge}_after"',
        "destroy all",
    ]
    return lines


def clk2q_deck(item, corner, spice_options, edges=EDGES, step_scale=1.0):
    """A deck of one transient for each edge of Q, at the stated point, with SET_B and RESET_B high."""
    step = step_s() * step_scale
    lines = [f"{item.name} CLK to Q at {corner.name}", *ngspice.header(corner, spice_options),
             f".include {Path(item.netlist).resolve()}"]
    for supply, level in SUPPLY_LEVELS.items():
        lines.append(f"v{supply} {supply} 0 {corner.vdd * level:g}")
    for pin in item.flipflop.inputs:
        lines.append(f"v{pin} {pin} 0 pwl(0 0 1 0)")
    lines += [f"c{item.flipflop.output} {item.flipflop.output} 0 {LOAD_PF}p",
              f"xdut {' '.join(item.ports)} {item.name}", ".control", "set noaskquit", "set num_threads=1"]
    for edge in edges:
        lines += edge_lines(item, corner, edge, step)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _printed(text):
    values = {}
    for name, number in ngspice.values(text):
        values.setdefault(name, number)
    return values


def _number(text):
    try:
        number = float(text)
    except ValueError:
        return math.nan
    return number if math.isfinite(number) else math.nan


def level_faults(values, item, corner, edges):
    """Every printed level of Q that is not at the rail that its edge names: low before a rise and high after
    it, the other way round for a fall."""
    faults = []
    output = item.flipflop.output
    for edge in edges:
        level = 1 if edge == "rise" else 0
        for figure, wanted in (("before", 1 - level), ("after", level)):
            key = f"{edge}.{figure}"
            if key not in values or math.isnan(_number(values[key])):
                continue
            voltage = _number(values[key])
            if not truth.judge(voltage, wanted, corner.vdd):
                moment = "before the CLK edge" if figure == "before" else "at the end of the run"
                faults.append(f"{item.name} at {corner.name}: {output} is {voltage:.3f} V {moment} of its {edge}, "
                              f"not {'high' if wanted else 'low'}")
    return faults


def clk2q_figures(printed, item, corner, edges, deck, log):
    """The delay of each edge, after checking that Q started and ended at the rails that the edge names."""
    values = _printed(printed)
    for edge in edges:
        for figure in ("delay", "before", "after"):
            key = f"{edge}.{figure}"
            if key not in values:
                raise FlipflopError(f"{item.name} at {corner.name}: ngspice printed no {key}; see {deck} and {log}")
            if math.isnan(_number(values[key])):
                raise FlipflopError(f"{item.name} at {corner.name}: cannot read {key} = {values[key]}; see {deck} "
                                    f"and {log}")
    faults = level_faults(values, item, corner, edges)
    if faults:
        raise FlipflopError(f"{faults[0]}; see {deck} and {log}")
    found = {}
    for edge in edges:
        delay = _number(values[f"{edge}.delay"])
        if not delay > 0:
            raise FlipflopError(f"{item.name} at {corner.name}: CLK to {item.flipflop.output} {edge} reads "
                                f"{delay:g} s; see {deck} and {log}")
        found[edge] = delay
    return found


def run_clk2q(item, corner, spice_options, folder, edges=EDGES, step_scale=1.0):
    """CLK to Q of each edge at one corner, in seconds."""
    folder = Path(folder)
    deck = folder / f"{item.name}.sp"
    log = folder / f"{item.name}.log"
    try:
        printed = ngspice.run(clk2q_deck(item, corner, spice_options, edges, step_scale), folder, item.name)
    except ngspice.SpiceError as error:
        # A Q that never crosses fails its measurement, so ngspice.run refuses the run; name Q's levels
        # where they show why.
        faults = level_faults(_printed(log.read_text(errors="replace")), item, corner, edges) if log.is_file() else []
        if faults:
            raise FlipflopError(f"{faults[0]}; see {deck} and {log}") from None
        raise FlipflopError(f"{item.name} at {corner.name}: {error}") from None
    return clk2q_figures(printed, item, corner, edges, deck, log)


def clk2q_all(items, corners, spice_options, folder, jobs=1, progress=print):
    """CLK to Q of every cell at every corner, jobs ngspice processes at once."""
    tasks = [(item, corner) for item in items for corner in corners]

    def one(task):
        item, corner = task
        started = time.monotonic()
        figures = run_clk2q(item, corner, spice_options, Path(folder) / corner.name / item.name)
        progress(f"{item.name} at {corner.name}: CLK to {item.flipflop.output} rise {figures['rise'] * 1e9:.4f} ns, "
                 f"fall {figures['fall'] * 1e9:.4f} ns, {time.monotonic() - started:.1f} s")
        return figures

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, tasks))
    found = {}
    for (item, corner), figures in zip(tasks, results):
        found.setdefault(item.name, {})[corner.name] = figures
    return found


# the front

def macro_size(path, name):
    """The SIZE of one MACRO in a LEF file, in um, as the block report reads it."""
    try:
        sizes = block.read_sizes([path])
    except block.ReportError as error:
        raise FlipflopError(str(error)) from None
    if name not in sizes:
        raise FlipflopError(f"{path}: no macro {name}")
    return sizes[name]


def find_lef(name, folders):
    return find_file(name, "lef", folders, "")


def sites(width, name):
    count = width / TEMPLATE.site_width
    if abs(count - round(count)) > 1e-6:
        raise FlipflopError(f"{name} is {width:g} um wide, not a whole number of {TEMPLATE.site_width:g} um sites")
    return round(count)


@dataclass
class FrontRow:
    name: str
    transistors: int
    sites: int
    width: float
    height: float
    leakage: dict
    clk2q: dict

    @property
    def area(self):
        return None if self.width is None else self.width * self.height


def front_rows(items, kit, sizes, corners, spice_options, folder, jobs=1, progress=print):
    """A row of every candidate and of the kit cell: size, leakage and CLK to Q at every corner."""
    bench = getattr(leakage, "flipflop_leakage", None)
    if bench is None:
        raise FlipflopError("valley.leakage has no flipflop_leakage, so the front cannot measure leakage")
    everyone = [*items, kit]
    delays = clk2q_all(everyone, corners, spice_options, Path(folder) / "clk2q", jobs, progress)
    rows = []
    for item in everyone:
        figures = bench(item.name, item.netlist, corners, spice_options, Path(folder) / "leakage" / item.name,
                        jobs=jobs, progress=progress, flipflop=flipflop_table(item.flipflop))
        for corner in corners:
            if corner.name not in figures or not all(key in figures[corner.name] for key in ("mean", "worst")):
                raise FlipflopError(f"{item.name}: the leakage bench gave no mean and worst at {corner.name}")
            for key in ("mean", "worst"):
                value = figures[corner.name][key]
                if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                    raise FlipflopError(f"{item.name}: the leakage bench gave {key} = {value!r} at {corner.name}")
        if sizes[item.name] is None:
            rows.append(FrontRow(item.name, item.devices, None, None, None, figures, delays[item.name]))
            continue
        width, height = sizes[item.name]
        rows.append(FrontRow(item.name, item.devices, sites(width, item.name), width, height, figures,
                             delays[item.name]))
    return rows[:-1], rows[-1]


def _pw(watts):
    return f"{watts * 1e12:.3f}"


def _ns(seconds):
    return f"{seconds * 1e9:.4f}"


def front_text(rows, kit, corners, command, date):
    names = ", ".join(row.name for row in rows)
    placed = [row for row in rows if row.sites is not None]
    unplaced = [row.name for row in rows if row.sites is None]
    lines = [
        f"<!-- Generated by {GENERATOR} ({command}) on {date}; do not edit -->",
        "# Flip-flop topology front",
        "",
        f"The candidates ({names}) are rising-edge master-slave flip-flops with asynchronous active-low SET_B and "
        f"RESET_B and Q alone. Each is compared here with the kit's {kit.name} by transistor count, area, leakage "
        f"and CLK-to-Q delay. The figures come from `{command}`, run on {date}.",
        "",
        "## Size and leakage",
        "",
        f"The transistor count is that of the netlist simulated. Width and area come from the SIZE of each LEF "
        f"abstract, in sites {TEMPLATE.site_width:g} um wide, on the library's {placed[0].height:g} um row and on the "
        f"kit's {kit.height:g} um row. Leakage is the mean over the states that the flip-flop bench of valley.leakage "
        f"holds, beside its worst state, and the ratio is a cell's mean over the mean of {kit.name} at the same "
        f"corner.",
        "",
    ]
    if unplaced:
        lines[-1:-1] = [
            "",
            f"The generator could not lay out {', '.join(unplaced)}, so "
            f"{'its row gives' if len(unplaced) == 1 else 'their rows give'} the figures of the schematic netlist, "
            f"with no diffusion areas and no wiring, so its leakage at ss_100C_1v60 and its delays read lower than an "
            f"extracted cell's would.",
        ]
    head = ["Cell", "Transistors", "Width (sites)", "Area (um2)"]
    for corner in corners:
        head += [f"Mean {corner.name} (pW)", f"Worst {corner.name} (pW)", f"Ratio {corner.name}"]
    lines += ["| " + " | ".join(head) + " |", "| " + " | ".join("---" for _ in head) + " |"]
    for row in [*rows, kit]:
        if row.sites is None:
            cells = [f"{row.name} (schematic)", str(row.transistors), "not laid out", "none"]
        else:
            cells = [row.name, str(row.transistors), str(row.sites), f"{row.area:.3f}"]
        for corner in corners:
            figures = row.leakage[corner.name]
            ratio = figures["mean"] / kit.leakage[corner.name]["mean"]
            cells += [_pw(figures["mean"]), _pw(figures["worst"]), f"{ratio:.2f}"]
        lines.append("| " + " | ".join(cells) + " |")

    ramp = characterise.ramp_ns(SLEW_NS)
    lines += [
        "",
        "## CLK to Q",
        "",
        f"CLK rises as a straight ramp of {ramp:g} ns ({SLEW_NS:g} ns from 20% to 80% of the supply), Q carries "
        f"{LOAD_PF * 1000:g} fF, D has settled {EDGE_NS - DATA_NS - ramp:g} ns before the edge, and SET_B and RESET_B "
        f"are high. The delay runs from CLK to Q at half the supply, and any other output of a kit cell is left "
        f"open. A rise is Q going high. The time step is at most {step_s() * 1e12:.3g} ps, the characteriser's at "
        f"this slew and load.",
        "",
    ]
    head = ["Cell"]
    for corner in corners:
        head += [f"Rise {corner.name} (ns)", f"Fall {corner.name} (ns)"]
    lines += ["| " + " | ".join(head) + " |", "| " + " | ".join("---" for _ in head) + " |"]
    for row in [*rows, kit]:
        cells = [row.name if row.sites is not None else f"{row.name} (schematic)"]
        for corner in corners:
            cells += [_ns(row.clk2q[corner.name]["rise"]), _ns(row.clk2q[corner.name]["fall"])]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# command line

def _common(parser):
    parser.add_argument("--library", default="cells/library.toml", help="library cell table")
    parser.add_argument("--table", default="tests/cases/functions.toml", help="the cases' function table")
    parser.add_argument("--limits", default="signoff/valley.limits.toml", help="specification with the corners")
    parser.add_argument("--config", default="signoff/valley.toml", help="sign-off configuration with the spice options")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--like", default=LIKE, help=f"library flip-flop whose pins a kit cell takes (default: {LIKE})")


def _setup(arguments):
    cells = library.load(arguments.library)
    entries = truth.load_table(arguments.table)
    corners = ngspice.corners(arguments.limits)
    unknown = [name for name in arguments.corner or [] if name not in corners]
    if unknown:
        raise FlipflopError(f"no corner {', '.join(unknown)} in {arguments.limits}")
    if arguments.jobs < 1:
        raise FlipflopError("--jobs must be at least 1")
    chosen = [corners[name] for name in arguments.corner] if arguments.corner else list(corners.values())
    return cells, entries, chosen, ngspice.options(arguments.config)


def function_command(arguments):
    cells, entries, corners, spice_options = _setup(arguments)
    flipflop = table_flipflop(arguments.cell, cells, entries)
    path = Path(arguments.netlist or Path("build/extracted") / f"{arguments.cell}.spice")
    item = subject(arguments.cell, flipflop, path)

    def one(corner):
        started = time.monotonic()
        print(f"{item.name} at {corner.name}: running {len(truth.flipflop_steps(flipflop))} steps of "
              f"{truth.FLIPFLOP_STEP_NS:g} ns on {item.netlist}", flush=True)
        rows = run_function(item, corner, spice_options, Path(arguments.out) / "function" / corner.name / item.name)
        return rows, time.monotonic() - started

    failed = []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [(corner, pool.submit(one, corner)) for corner in corners]
        for corner, future in futures:
            try:
                rows, seconds = future.result()
            except FlipflopError as error:
                print(f"flipflop: error: {error}", file=sys.stderr)
                failed.append(f"{corner.name} (no result)")
                continue
            for line in row_lines(item, corner, rows):
                print(line)
            for line in race_lines(item, corner, rows):
                print(line)
            misses = [row for row in rows if not row.passed]
            for row in misses:
                print(f"flipflop: {item.name} at {corner.name}: step {row.index} ({row.step.purpose}): "
                      f"{item.flipflop.output} is {row.voltage:.3f} V, expected {_expected_text(row)}",
                      file=sys.stderr)
                failed.append(f"{corner.name} step {row.index}")
            print(f"{item.name} at {corner.name}: {len(rows)} steps, {'fail' if misses else 'pass'}, {seconds:.1f} s")
    if failed:
        print(f"flipflop: {item.name} failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def _subjects(names, kit, arguments, cells, entries):
    items = []
    for name in names:
        flipflop = table_flipflop(name, cells, entries, kit, arguments.like)
        items.append(subject(name, flipflop, find_netlist(name, arguments.netlist_dir or ["build/extracted"]),
                             kit=name in kit))
    for item in items:
        for port in item.open_ports:
            print(f"{item.name}: port {port} left open")
    return items


def clk2q_command(arguments):
    cells, entries, corners, spice_options = _setup(arguments)
    kit = arguments.kit or []
    names = [*arguments.cells, *[name for name in kit if name not in arguments.cells]]
    if not names:
        raise FlipflopError("no cell given")
    items = _subjects(names, kit, arguments, cells, entries)
    print(f"flipflop: CLK to Q of {len(items)} cells at {len(corners)} corners, time step {step_s() * 1e12:.3g} ps")
    delays = clk2q_all(items, corners, spice_options, Path(arguments.out) / "clk2q", arguments.jobs)
    for item in items:
        for corner in corners:
            figures = delays[item.name][corner.name]
            print(f"{item.name} {corner.name} rise {_ns(figures['rise'])} ns fall {_ns(figures['fall'])} ns")
    return 0


def front_command(arguments, argv):
    cells, entries, corners, spice_options = _setup(arguments)
    if not arguments.cell:
        raise FlipflopError("no --cell given")
    if arguments.kit in arguments.cell:
        raise FlipflopError(f"{arguments.kit} is both a --cell and the --kit")
    both = set(arguments.cell) & set(arguments.unplaced)
    if both:
        raise FlipflopError(f"{', '.join(sorted(both))}: both a --cell and --unplaced")
    items = _subjects(arguments.cell, [], arguments, cells, entries)
    (kit,) = _subjects([arguments.kit], [arguments.kit], arguments, cells, entries)
    lef_dirs = arguments.lef_dir or ["build/lef", "build/cases/lef"]
    sizes = {item.name: macro_size(find_lef(item.name, lef_dirs), item.name) for item in items}

    # a candidate with no layout runs on its schematic and has no size
    for name in arguments.unplaced:
        flipflop = table_flipflop(name, cells, entries)
        items.append(subject(name, flipflop, Path(arguments.cells_dir) / f"{name}.spice"))
        sizes[name] = None
    sizes[kit.name] = macro_size(os.path.expandvars(arguments.kit_lef), kit.name)
    if abs(sizes[kit.name][1] - KIT_ROW_UM) > 1e-6:
        raise FlipflopError(f"{kit.name} is {sizes[kit.name][1]:g} um high, not on the kit's {KIT_ROW_UM:g} um row")
    rows, kit_row = front_rows(items, kit, sizes, corners, spice_options, Path(arguments.run), arguments.jobs)
    command = " ".join(["python -m valley.flipflop", *map(shlex.quote, argv)])
    write_text(arguments.out, front_text(rows, kit_row, corners, command, datetime.date.today().isoformat()))
    print(f"flipflop: front of {len(rows)} cells beside {kit.name} written to {arguments.out}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m valley.flipflop",
                                     description="Flip-flop benches: function, CLK to Q and the topology front.")
    commands = parser.add_subparsers(dest="command", required=True)

    function = commands.add_parser("function", help="run the function sequence at every corner")
    function.add_argument("cell", help="flip-flop of the library table or the cases' table")
    function.add_argument("--netlist", help="flat netlist (default: build/extracted/CELL.spice)")
    function.add_argument("--out", default="build/flipflop", help="folder of the ngspice runs")
    _common(function)

    clk2q = commands.add_parser("clk2q", help="measure CLK to Q at the stated point")
    clk2q.add_argument("cells", nargs="*", help="flip-flops of the library table or the cases' table")
    clk2q.add_argument("--kit", action="append", help="kit flip-flop, taking the pins of --like")
    clk2q.add_argument("--netlist-dir", action="append",
                       help="folder of flat netlists, searched in the order given (default: build/extracted)")
    clk2q.add_argument("--out", default="build/flipflop", help="folder of the ngspice runs")
    _common(clk2q)

    front = commands.add_parser("front", help="write the front of the candidates beside a kit flip-flop")
    front.add_argument("--cell", action="append", help="candidate flip-flop")
    front.add_argument("--unplaced", action="append", default=[],
                       help="candidate that the generator cannot lay out, measured on its schematic netlist in "
                            "--cells-dir")
    front.add_argument("--cells-dir", default="tests/cases", help="folder of the unplaced candidates' netlists")
    front.add_argument("--kit", required=True, help="kit flip-flop, taking the pins of --like")
    front.add_argument("--out", required=True, help="report to write")
    front.add_argument("--lef-dir", action="append",
                       help="folder of the candidates' LEF, searched in the order given "
                            "(default: build/lef, then build/cases/lef)")
    front.add_argument("--kit-lef", default=KIT_LEF, help="the kit's LEF")
    front.add_argument("--netlist-dir", action="append",
                       help="folder of flat netlists, searched in the order given (default: build/extracted)")
    front.add_argument("--run", default="build/flipflop", help="folder of the ngspice runs")
    _common(front)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "function":
            return function_command(arguments)
        if arguments.command == "clk2q":
            return clk2q_command(arguments)
        return front_command(arguments, argv)
    except (FlipflopError, truth.TruthError, library.LibraryError, ngspice.SpiceError) as error:
        print(f"flipflop: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
