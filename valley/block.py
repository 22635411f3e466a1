# Block report from the routed DEF

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from valley.write import write_text

GENERATOR = "valley.block (python -m valley.block)"
ROUTING_LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")


class ReportError(Exception):
    pass


@dataclass
class Design:
    name: str = ""
    units: int = 0
    die: tuple = ()
    rows: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    wire: Counter = field(default_factory=Counter)
    special: Counter = field(default_factory=Counter)
    vias: Counter = field(default_factory=Counter)


def _statements(text, start, path):
    match = re.search(rf"^{start}\b.*?;(.*?)^END {start}\b", text, re.S | re.M)
    if match is None:
        raise ReportError(f"{path} has no {start} section")
    body = match.group(1)
    return [statement.split() for statement in body.split(";") if statement.strip()]


def _point(tokens, i, previous, where):
    # read ( x y [extension] ) where * repeats the previous coordinate
    if tokens[i] != "(":
        raise ReportError(f"{where}: expected a point, found '{tokens[i]}'")
    try:
        close = tokens.index(")", i)
    except ValueError:
        raise ReportError(f"{where}: a point has no closing parenthesis") from None
    values = tokens[i + 1:close]
    if len(values) not in (2, 3):
        raise ReportError(f"{where}: cannot read the point ( {' '.join(values)} )")
    point = []
    for axis, value in enumerate(values[:2]):
        if value == "*":
            if previous is None:
                raise ReportError(f"{where}: '*' in the first point of a path")
            point.append(previous[axis])
        else:
            try:
                point.append(int(value))
            except ValueError:
                raise ReportError(f"{where}: cannot read the coordinate '{value}'") from None
    return tuple(point), close + 1


def _routes(tokens, where, lengths, vias, special):
    # walk each ROUTED or NEW path and add its segment lengths by layer
    i = 0
    while i < len(tokens):
        if tokens[i] not in ("ROUTED", "NEW", "FIXED", "COVER"):
            i += 1
            continue
        i += 1
        if i >= len(tokens):
            raise ReportError(f"{where}: a path has no layer")
        layer = tokens[i]
        i += 1
        if special:
            if i >= len(tokens) or not tokens[i].isdigit():
                raise ReportError(f"{where}: a special path on {layer} has no width")
            i += 1
        previous = None
        via_seen = False
        while i < len(tokens) and tokens[i] != "NEW":
            token = tokens[i]
            if token == "+":
                if i + 2 < len(tokens) and tokens[i + 1] in ("SHAPE", "MASK", "STYLE"):
                    i += 3
                    continue
                break
            if token == "(":
                if via_seen:
                    raise ReportError(f"{where}: a path goes on after a via, which the report cannot follow")
                point, i = _point(tokens, i, previous, where)
                if previous is not None:
                    lengths[layer] += abs(point[0] - previous[0]) + abs(point[1] - previous[1])
                previous = point
            elif token == "RECT":
                if i + 6 >= len(tokens) or tokens[i + 1] != "(" or tokens[i + 6] != ")":
                    raise ReportError(f"{where}: cannot read a RECT patch")
                i += 7
            elif token in ("TAPER", "TAPERRULE", "VIRTUAL", "DO"):
                raise ReportError(f"{where}: {token} in a path, which the report cannot follow")
            elif token in ("MASK", "STYLE"):
                i += 2
            elif re.match(r"^[A-Za-z_][\w\[\]$.]*$", token) and previous is not None:
                vias[token] += 1
                via_seen = True
                i += 1
            else:
                raise ReportError(f"{where}: cannot read '{token}' in a path")


def read_def(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    design = Design()

    # header
    match = re.search(r"^DESIGN\s+(\S+)\s*;", text, re.M)
    if match is None:
        raise ReportError(f"{path} has no DESIGN statement")
    design.name = match.group(1)
    match = re.search(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if match is None:
        raise ReportError(f"{path} has no UNITS DISTANCE MICRONS statement")
    design.units = int(match.group(1))
    match = re.search(r"^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", text, re.M)
    if match is None:
        raise ReportError(f"{path} has no rectangular DIEAREA")
    design.die = tuple(int(value) for value in match.groups())

    # rows
    for match in re.finditer(r"^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+(\d+)\s+(\d+)", text, re.M):
        name, site, x, y, orient, count_x, count_y, step_x, step_y = match.groups()
        design.rows.append((name, site, int(x), int(y), int(count_x), int(step_x)))
    if not design.rows:
        raise ReportError(f"{path} has no ROW statement")

    # placed instances
    for tokens in _statements(text, "COMPONENTS", path):
        if tokens[0] != "-" or len(tokens) < 3:
            raise ReportError(f"{path}: cannot read the component '{' '.join(tokens[:4])}'")
        if "PLACED" not in tokens and "FIXED" not in tokens:
            raise ReportError(f"{path}: {tokens[1]} is not placed")
        design.instances.append((tokens[1], tokens[2]))

    # routed wires
    for tokens in _statements(text, "NETS", path):
        _routes(tokens, f"{path}: net {tokens[1]}", design.wire, design.vias, special=False)
    for tokens in _statements(text, "SPECIALNETS", path):
        _routes(tokens, f"{path}: special net {tokens[1]}", design.special, design.vias, special=True)
    return design


def read_sizes(lef_paths):
    sizes = {}
    for path in lef_paths:
        try:
            text = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise ReportError(f"cannot read {path}: {error}") from None
        for match in re.finditer(r"^(MACRO|SITE)\s+(\S+)(.*?)^END\s+\2\b", text, re.S | re.M):
            kind, name, body = match.groups()
            size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
            if size is None:
                raise ReportError(f"{path}: {kind.lower()} {name} has no SIZE")
            sizes[name] = (float(size.group(1)), float(size.group(2)))
    return sizes


def count_violations(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read the router's violation report {path}: {error}") from None
    return sum(1 for line in text.splitlines() if line.startswith("violation type"))


def role(instance):
    if instance.startswith("TAP_TAPCELL"):
        return "tap"
    if instance.startswith("FILLER_"):
        return "filler"
    return "netlist"


def report_text(design, sizes, violations, run):
    units = design.units
    x0, y0, x1, y1 = design.die
    die_width, die_height = (x1 - x0) / units, (y1 - y0) / units

    masters = {master for _, master in design.instances}
    sites = {site for _, site, _, _, _, _ in design.rows}
    missing = sorted((masters | sites) - set(sizes))
    if missing:
        raise ReportError(f"no LEF size for {', '.join(missing)}")

    # core as the rows' bounding box
    boxes = [(x, y, x + count * step, y + sizes[site][1] * units) for _, site, x, y, count, step in design.rows]
    core_x0 = min(box[0] for box in boxes) / units
    core_y0 = min(box[1] for box in boxes) / units
    core_x1 = max(box[2] for box in boxes) / units
    core_y1 = max(box[3] for box in boxes) / units
    core_area = sum((box[2] - box[0]) * (box[3] - box[1]) for box in boxes) / units / units

    # instances by cell and role
    counts = Counter((master, role(name)) for name, master in design.instances)
    used = sum(sizes[master][0] * sizes[master][1] for name, master in design.instances if role(name) != "filler")
    utilization = used / core_area

    lines = [
        f"<!-- Generated by {GENERATOR} from {run['def']}; do not edit -->",
        "# Block report",
        "",
        f"The block `{design.name}` was placed and routed by OpenROAD on unitvs rows and streamed by KLayout."
        f" This report was written from the routed DEF of one run: {run['command']}"
        f" ({run['tools']}), with netlist {run['netlist']}, one thread and fixed seeds.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Die | {die_width:.2f} x {die_height:.2f} um |",
        f"| Core | {core_x1 - core_x0:.2f} x {core_y1 - core_y0:.2f} um, {len(design.rows)} rows |",
        f"| Core area | {core_area:.1f} um2 |",
        f"| Utilisation (netlist cells and taps over core area) | {100 * utilization:.1f}% |",
        f"| Router violations | {violations} |",
        "",
        "## Instances",
        "",
        "| Cell | Netlist | Taps | Fillers | Total |",
        "|---|---|---|---|---|",
    ]
    for master in sorted(masters):
        netlist, taps, fillers = (counts[(master, kind)] for kind in ("netlist", "tap", "filler"))
        lines.append(f"| {master} | {netlist} | {taps} | {fillers} | {netlist + taps + fillers} |")
    total = [sum(counts[(master, kind)] for master in masters) for kind in ("netlist", "tap", "filler")]
    lines.append(f"| all | {total[0]} | {total[1]} | {total[2]} | {sum(total)} |")

    # wire length by layer
    lines += [
        "",
        "## Wire length",
        "",
        "Lengths are the sums of the routed path segments in the DEF, signal nets apart from the power grid.",
        "",
        "| Layer | Signal (um) | Power grid (um) |",
        "|---|---|---|",
    ]
    layers = [layer for layer in ROUTING_LAYERS if layer in design.wire or layer in design.special]
    layers += sorted((set(design.wire) | set(design.special)) - set(layers))
    for layer in layers:
        lines.append(f"| {layer} | {design.wire[layer] / units:.2f} | {design.special[layer] / units:.2f} |")
    lines.append(f"| all | {sum(design.wire.values()) / units:.2f} | {sum(design.special.values()) / units:.2f} |")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m valley.block", description="Write the block report from the routed DEF.")
    parser.add_argument("--def", dest="def_path", required=True, help="routed DEF")
    parser.add_argument("--lef", nargs="+", required=True, help="site and cell LEFs")
    parser.add_argument("--violations", required=True, help="the detailed router's violation report")
    parser.add_argument("--netlist", required=True, help="block netlist that was routed")
    parser.add_argument("--tools", required=True, help="tool versions of the run")
    parser.add_argument("--command", default="make block", help="command of the run")
    parser.add_argument("--out", required=True, help="report to write")
    arguments = parser.parse_args(argv)
    try:
        design = read_def(arguments.def_path)
        sizes = read_sizes(arguments.lef)
        violations = count_violations(arguments.violations)
        run = {"def": arguments.def_path, "command": f"`{arguments.command}`", "tools": arguments.tools, "netlist": arguments.netlist}
        text = report_text(design, sizes, violations, run)
        write_text(arguments.out, text)
    except ReportError as error:
        print(f"valley: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"valley: error: cannot write {arguments.out}: {error}", file=sys.stderr)
        return 1
    print(f"{design.name}: report written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
