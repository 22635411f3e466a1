# Netlist to GDS and LEF for each library cell

import argparse
import sys
import time
from pathlib import Path

from valley import check, draw, fold, graph, library, mag, netlist, place, route, write
from valley.tech import TEMPLATE, TemplateError

ERRORS = (netlist.NetlistError, place.PlaceError, route.RouteError, check.InvariantError, TemplateError,
          mag.MagError)


# gate pitches added to every boundary when no placement routes at the least one, and how many
# placements are routed at each
SPREADS = ((0.0, 6), (0.25, 2), (0.45, 2), (0.6, 2))
WIDER = 2

# then a placement whose search charges each net for every column that it stays open (um a column a net),
# widened by a step at each boundary where the routing clashes, for a fixed count of rounds
OPEN_COST = 0.05
WIDEN_STEP = 0.15
WIDEN_ROUNDS = 40

# router passes that all the attempts of one cell draw from, negotiation and second order alike; FA_1
# needs 463, the most of the library cells and layout cases
PASSES = 500


def layout_cell(name, role, source, inputs=None, outputs=None, passes=PASSES):
    cell = netlist.read(source, name)
    if role in place.EMPTY_ROLES:
        placement = place.place_tap(cell, role)
        layout = draw.draw(placement)
        check.check(layout)
        return cell, layout
    netlist.check_convention(cell, inputs, outputs)
    networks = fold.fold(graph.build(cell))
    placement, routing = arrange(networks, role, passes)
    layout = draw.draw(placement, routing)
    check.check(layout)
    layout.least = place.least_sites(networks.cell)
    return cell, layout


def arrange(networks, role, passes=PASSES):
    """The first placement that routes within the router passes: the best few at each gate pitch, narrowest
    first, then wider cells."""
    if passes < 1:
        raise route.RouteError(f"{networks.cell.name}: the budget holds no router pass")
    budget = route.Passes(passes)
    failures = []
    for placement, sites in _trials(networks, role, failures):
        try:
            return placement, route.route(placement, sites=sites, passes=budget)
        except route.RouteError as error:
            failures.append(error)
        if budget.left < 1:
            break

    # name the first attempt's unrouted nets, and what was tried
    first = failures[0]
    placements = f"{len(failures)} placement{'s' if len(failures) != 1 else ''}"
    hint = "; give more with --passes" if budget.left < 1 else ""
    error = route.RouteError(f"{first}; {placements} and {budget.spent} of {budget.count} router passes tried{hint}")

    # keep the first failure's clash places and drawing
    error.__dict__.update(first.__dict__)
    raise error


def _trials(networks, role, failures):
    """Each placement to route and its sites, in turn; the widening reads the failure of the trial before."""
    first = None
    for spread, tries in SPREADS:
        for placement in place.candidates(networks, role, spread=spread, limit=place.CANDIDATES):
            if tries == 0:
                break
            tries -= 1
            check.check_devices(placement)
            first = first or placement
            yield placement, None

    # keep the nets of one stage together, and widen the boundaries where the routing clashes
    staged = next(place.candidates(networks, role, limit=1, open_cost=OPEN_COST))
    extra = [0.0] * (len(staged.slots) - 1)
    for _ in range(WIDEN_ROUNDS if extra else 0):
        trial = place.widened(staged, extra)
        check.check_devices(trial)
        yield trial, None
        crowded = place.boundaries_at(trial, getattr(failures[-1], "clash_xs", ()))
        if not crowded:
            break
        for index in crowded:
            extra[index] = round(extra[index] + WIDEN_STEP, 3)

    # give the best placement spare sites at its right
    for extra in range(1, WIDER + 1):
        yield first, first.sites + extra


def build_cell(name, role, source, out, inputs=None, outputs=None, passes=PASSES):
    cell, layout = layout_cell(name, role, source, inputs, outputs, passes)
    lef = write.lef_text(layout, cell, source)
    magic = mag.mag_text(layout)
    gds = out / "gds" / f"{name}.gds"
    view = out / "mag" / f"{name}.mag"
    write.write_gds(layout, gds)
    try:
        write.write_text(view, magic)
        write.write_text(out / "lef" / f"{name}.lef", lef)
    except OSError:
        gds.unlink(missing_ok=True)
        view.unlink(missing_ok=True)
        raise
    return layout


def pass_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"a cell needs at least 1 router pass, not {count}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m valley.build", description="Lay out library cells.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every library cell)")
    parser.add_argument("--cells-dir", default="cells", help="folder of the cell netlists")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--library", default="cells/library.toml", help="library cell table")
    parser.add_argument("--role", choices=library.ROLES, help="role of a cell outside the library table")
    parser.add_argument("--passes", type=pass_count,
                        help=f"router passes that each cell may spend (default: the cell's passes in the library "
                             f"table, else {PASSES})")
    arguments = parser.parse_args(argv)

    try:
        cells = library.load(arguments.library)
    except library.LibraryError as error:
        print(f"valley: error: {error}", file=sys.stderr)
        return 1
    names = arguments.cells or list(cells)
    out = Path(arguments.out)
    failed = []
    for name in names:
        role = arguments.role or (cells[name].role if name in cells else None)
        if role is None:
            print(f"valley: error: {name} is not a library cell; give --role", file=sys.stderr)
            failed.append(name)
            continue
        source = f"{arguments.cells_dir}/{name}.spice"
        start = time.perf_counter()
        try:
            known = cells.get(name)
            passes = arguments.passes or (known.passes if known and known.passes else PASSES)
            layout = build_cell(name, role, source, out, known.inputs if known else None,
                                known.outputs if known else None, passes)
            refusal = None
        except ERRORS as error:
            refusal = str(error)
        except OSError as error:
            refusal = f"{name}: cannot write its views: {error}"
        seconds = time.perf_counter() - start

        # a failed cell prints its time too
        if refusal is not None:
            print(f"valley: error: {refusal}", file=sys.stderr)
            print(f"{name}: failed, {seconds:.2f} s", file=sys.stderr)
            failed.append(name)
            continue
        sites = round(layout.width / TEMPLATE.site_width)
        least = f" (netlist least {layout.least})" if layout.least else ""
        print(f"{name}: {sites} sites{least}, {layout.width:.2f} x {layout.height:.2f} um, {seconds:.2f} s")
    try:
        write.write_text(out / "lef" / "unitvs.lef", write.site_lef_text())
    except OSError as error:
        print(f"valley: error: cannot write the site LEF: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"valley: {len(failed)} of {len(names)} cells failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
