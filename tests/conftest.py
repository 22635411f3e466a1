# Shared cells and netlist writers

import os
import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

from valley import build, check, draw, fold, graph, library, netlist
from valley.build import arrange, layout_cell
from valley.tech import TEMPLATE

ROOT = Path(__file__).resolve().parents[1]


def inverter_text(name, n_width=0.52, p_width=0.79, n_model="nfet_01v8", p_model="pfet_01v8_hvt", length=0.15):
    return (
        f"* {name} inverter\n"
        f".subckt {name} A VGND VNB VPB VPWR Y\n"
        f"XMN Y A VGND VNB sky130_fd_pr__{n_model} w={n_width} l={length}\n"
        f"XMP Y A VPWR VPB sky130_fd_pr__{p_model} w={p_width} l={length}\n"
        ".ends\n"
    )


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def write_cell(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()

    def write(name, text):
        path = folder / f"{name}.spice"
        path.write_bytes(text if isinstance(text, bytes) else text.encode())
        return path

    return write


def cell_of(write_cell, name, ports, devices):
    """A cell from lines of 'name d g s kind', every device 0.42 um wide."""
    text = f"* {name} small case\n.subckt {name} {ports}\n"
    for line in devices:
        device, d, g, s, kind = line.split()
        model, body = ("pfet_01v8_hvt", "VPB") if kind == "p" else ("nfet_01v8", "VNB")
        text += f"{device} {d} {g} {s} {body} sky130_fd_pr__{model} w=0.42 l=0.15\n"
    return netlist.read(write_cell(name, text + ".ends\n"), name)


@pytest.fixture
def inverter():
    return inverter_text


@pytest.fixture(scope="session")
def inv_1():
    return layout_cell("INV_1", "logic", ROOT / "cells" / "INV_1.spice")


@dataclass
class Built:
    cell: object
    placement: object
    routing: object
    layout: object


@pytest.fixture(scope="session")
def xor2_1():
    # lay out XOR2_1 once, as layout_cell does, keeping the placement and routing
    print("laying out XOR2_1")
    cell = netlist.read(ROOT / "cells" / "XOR2_1.spice", "XOR2_1")
    netlist.check_convention(cell)
    placement, routing = arrange(fold.fold(graph.build(cell)), "logic")
    layout = draw.draw(placement, routing)
    check.check(layout)
    print(f"XOR2_1: {placement.sites} sites placed, {round(routing.width / TEMPLATE.site_width)} sites routed, "
          f"{routing.iterations} iterations")
    return Built(cell, placement, routing, layout)


@pytest.fixture(scope="session")
def library_build(tmp_path_factory):
    # Lay out the block's cells once, for the tests that read built GDS and LEF. DFSR_1 is left out: no test
    # reads its views, and its layout alone takes over five minutes.
    out = tmp_path_factory.mktemp("library")
    names = [name for name, cell in library.load(ROOT / "cells" / "library.toml").items() if not cell.sequential]
    print(f"laying out {' '.join(names)} into {out}")
    assert build.main([*names, "--out", str(out)]) == 0
    return out


@pytest.fixture(scope="session")
def tap_1():
    return layout_cell("TAP_1", "tap", ROOT / "cells" / "TAP_1.spice")


@pytest.fixture(scope="session")
def fill_1():
    return layout_cell("FILL_1", "fill", ROOT / "cells" / "FILL_1.spice")


@pytest.fixture
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    assert Path(root, "sky130A").is_dir(), f"{root} has no sky130A"
    return Path(root)


@pytest.fixture
def tech_lef(pdk_root):
    path = pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    assert path.is_file(), f"{path} is missing"
    return path


@pytest.fixture
def flow_home():
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME is not set"
    assert shutil.which("klayout"), "klayout is not installed"
    return Path(home)
