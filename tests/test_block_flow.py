# Bad input to the block flow

import shutil
import subprocess

import pytest


def _block(root, tmp_path, library_build, **settings):
    # run the flow on the library built once for the session
    assert shutil.which("openroad"), "openroad is not installed"
    out = tmp_path / "block"
    report = tmp_path / "block.md"
    variables = [f"BLOCK_OUT={out}", f"BLOCK_REPORT={report}", f"CELLS_OUT={library_build}"]
    variables += [f"{key}={value}" for key, value in settings.items()]
    result = subprocess.run(["make", "--no-print-directory", "block-flow", *variables], cwd=root, capture_output=True,
                            text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    return result, out, report


def _nothing_written(out, report):
    written = [path.name for path in out.iterdir() if path.suffix in (".gds", ".def", ".odb")]
    assert written == [], f"a failed flow left {written}"
    assert not report.exists()


def test_a_cell_with_no_lef_stops_the_flow(root, tmp_path, library_build):
    result, out, report = _block(root, tmp_path, library_build, BLOCK_VERILOG=root / "tests/cases/block_unknown_cell.v", BLOCK_TOP="unknown_cell")
    assert result.returncode != 0
    assert "instance second LEF master NAND2_9 not found" in result.stderr
    assert "flow: error: cannot link unknown_cell" in result.stderr
    _nothing_written(out, report)


@pytest.mark.parametrize("die, message", [
    ("0 0 12 12", "the die 0 0 12 12 is too small for the cells of valley_block"),
    ("0 0 18 16", "the cells need 137.94 um2 but the rows hold 127.00 um2"),
    ("0 0 17 18", "the cells need 137.94 um2 but the rows hold 147.80 um2"),
    ("0 0 21 14", "flow: error: detailed placement failed (DPL-0036)"),
    ("0 0 5 5", "the die 0 0 5 5 is too small for the cells of valley_block"),
    ("0 0 5", "DIE_AREA must be four numbers"),
])
def test_a_small_die_stops_the_flow(root, tmp_path, library_build, die, message):
    result, out, report = _block(root, tmp_path, library_build, DIE_AREA=die)
    assert result.returncode != 0
    assert message in result.stderr
    _nothing_written(out, report)
