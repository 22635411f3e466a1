# Netlist to GDS and LEF for each library cell

import argparse
import sys
import time
from pathlib import Path

from valley import check, draw, graph, library, mag, netlist, place, route, write
from valley.tech import TEMPLATE, TemplateError

ERRORS = (netlist.NetlistError, place.PlaceError, route.RouteError, check.InvariantError, TemplateError,
          mag.MagError)


def layout_cell(name, role, source):
    cell = netlist.read(source, name)
    networks = graph.build(cell)
    placement = place.place(networks, role)
    routing = route.route(placement) if role == "logic" else None
    layout = draw.draw(placement, routing)
    check.check(layout)
    return cell, layout


def build_cell(name, role, source, out):
    cell, layout = layout_cell(name, role, source)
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m valley.build", description="Lay out library cells.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every library cell)")
    parser.add_argument("--cells-dir", default="cells", help="folder of the cell netlists")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--library", default="cells/library.toml", help="library cell table")
    parser.add_argument("--role", choices=library.ROLES, help="role of a cell outside the library table")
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
            layout = build_cell(name, role, source, out)
        except ERRORS as error:
            print(f"valley: error: {error}", file=sys.stderr)
            failed.append(name)
            continue
        except OSError as error:
            print(f"valley: error: {name}: cannot write its views: {error}", file=sys.stderr)
            failed.append(name)
            continue
        seconds = time.perf_counter() - start
        sites = round(layout.width / TEMPLATE.site_width)
        print(f"{name}: {sites} sites, {layout.width:.2f} x {layout.height:.2f} um, {seconds:.2f} s")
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
