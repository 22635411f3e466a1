# Command line build

import contextlib
import io
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import inverter_text
from valley import build

ROOT = Path(__file__).resolve().parents[1]


def run(*arguments, seed="0"):
    """Run the build command in a new process with the given hash seed."""
    environment = dict(os.environ, PYTHONHASHSEED=seed)
    result = subprocess.run([sys.executable, "-m", "valley.build", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    print(result.stdout + result.stderr)
    return result


def run_here(*arguments):
    """Run the build command in this process, from the project's root, with its output captured."""
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.chdir(ROOT), contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        code = build.main([str(argument) for argument in arguments])
    result = SimpleNamespace(returncode=code, stdout=stdout.getvalue(), stderr=stderr.getvalue())
    print(result.stdout + result.stderr)
    return result


def assert_failed(result, out, name, message):
    assert result.returncode != 0
    assert "Traceback" not in result.stdout + result.stderr
    errors = [line for line in result.stderr.splitlines() if line.startswith("valley: error: ")]
    assert any(message in line for line in errors)
    assert not (out / "gds" / f"{name}.gds").exists()
    assert not (out / "lef" / f"{name}.lef").exists()


FAILURES = {
    "garbled": ("* BAD\n.subckt BAD A VGND VNB VPB VPWR Y\nnot spice at all\n.ends\n",
                ":3: cannot read 'not spice at all'"),
    "unknown model": (inverter_text("BAD", n_model="nokit_fet"),
                      ":3: device XMN: unknown model sky130_fd_pr__nokit_fet"),
    "nfet_01v8 0.415": (inverter_text("BAD", n_width=0.415),
                        ":3: device XMN: W = 0.415 um is under the 0.42 um minimum of nfet_01v8"),
    "special_nfet_01v8 0.355": (inverter_text("BAD", n_width=0.355, n_model="special_nfet_01v8"),
                                ":3: device XMN: W = 0.355 um is under the 0.36 um minimum of special_nfet_01v8"),
    "pfet_01v8_hvt 0.415": (inverter_text("BAD", p_width=0.415),
                            ":4: device XMP: W = 0.415 um is under the 0.42 um minimum of pfet_01v8_hvt"),
    "subcircuit not in file": (inverter_text("OTHER"), ": no subcircuit named BAD (found: OTHER)"),
}


@pytest.mark.parametrize("case", list(FAILURES))
def test_bad_netlist(write_cell, tmp_path, case):
    text, message = FAILURES[case]
    path = write_cell("BAD", text)
    out = tmp_path / "out"
    result = run_here("BAD", "--cells-dir", path.parent, "--out", out, "--role", "logic")
    assert_failed(result, out, "BAD", f"{path}{message}")


def test_missing_file(tmp_path):
    out = tmp_path / "out"
    result = run_here("NONE", "--cells-dir", tmp_path, "--out", out, "--role", "logic")
    assert_failed(result, out, "NONE", f"{tmp_path}/NONE.spice: no such file")


def test_inverter_pair_takes_a_spare_site(tmp_path):
    # no pin lands on an outer track, so four pins crowd the two inner tracks of the four sites placed
    out = tmp_path / "out"
    result = run_here("INV_PAIR", "--cells-dir", "tests/cases", "--out", out, "--role", "logic")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert re.match(r"INV_PAIR: 5 sites \(netlist least 4\), 2\.30 x 2\.38 um, ", result.stdout)
    assert (out / "gds" / "INV_PAIR.gds").is_file()


def test_cell_without_role(tmp_path):
    out = tmp_path / "out"
    result = run_here("INV_PAIR", "--cells-dir", "tests/cases", "--out", out)
    assert_failed(result, out, "INV_PAIR", "INV_PAIR is not a library cell; give --role")


def test_netlist_not_utf8(write_cell, tmp_path):
    path = write_cell("BAD", b"* BAD inverter, W in \xb5m\n" + inverter_text("BAD").encode())
    out = tmp_path / "out"
    result = run_here("BAD", "--cells-dir", path.parent, "--out", out, "--role", "logic")
    assert_failed(result, out, "BAD", str(path))


def test_tap_with_signal_ports(write_cell, tmp_path):
    path = write_cell("BAD", "* BAD well tie with signal ports\n.subckt BAD A VGND VNB VPB VPWR Y\n.ends\n")
    out = tmp_path / "out"
    result = run_here("BAD", "--cells-dir", path.parent, "--out", out, "--role", "tap")
    assert_failed(result, out, "BAD", "BAD: ")


def test_out_is_a_file(tmp_path):
    out = tmp_path / "out"
    out.write_text("")
    result = run_here("INV_1", "--out", out)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert "valley: error:" in result.stderr


def test_library_cells(tmp_path):
    out = tmp_path / "out"
    result = run("INV_1", "TAP_1", "FILL_1", "--out", out)
    assert result.returncode == 0
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert len(lines) == 3
    assert re.fullmatch(r"INV_1: 3 sites \(netlist least 3\), 1\.38 x 2\.38 um, \d+\.\d\d s", lines[0])
    assert re.fullmatch(r"TAP_1: 2 sites, 0\.92 x 2\.38 um, \d+\.\d\d s", lines[1])
    assert re.fullmatch(r"FILL_1: 1 sites, 0\.46 x 2\.38 um, \d+\.\d\d s", lines[2])
    for name in ("INV_1", "TAP_1", "FILL_1"):
        assert (out / "gds" / f"{name}.gds").stat().st_size > 0
        assert (out / "lef" / f"{name}.lef").read_text().startswith("# Generated by valley.write")
    assert (out / "lef" / "unitvs.lef").is_file()


def without_dates(data):
    # blank the modification and access dates of the BGNLIB and BGNSTR records
    data = bytearray(data)
    position = 0
    while position + 4 <= len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        if length < 4:
            break
        if data[position + 2:position + 4] in (b"\x01\x02", b"\x05\x02"):
            data[position + 4:position + length] = bytes(length - 4)
        position += length
    return bytes(data)


@pytest.fixture(scope="module")
def built_twice(tmp_path_factory):
    # build in separate processes with different hash seeds, at least a second apart
    outs = []
    for seed in ("0", "4242"):
        out = tmp_path_factory.mktemp(f"seed{seed}")
        print(f"building INV_1 and TAP_1 with PYTHONHASHSEED={seed}")
        assert run("INV_1", "TAP_1", "--out", out, seed=seed).returncode == 0
        outs.append(out)
        time.sleep(1.1)
    return outs


@pytest.mark.parametrize("name", ["INV_1", "TAP_1"])
def test_gds_built_twice_is_identical(built_twice, name):
    first, second = ((out / "gds" / f"{name}.gds").read_bytes() for out in built_twice)
    assert first == second


@pytest.mark.parametrize("name", ["INV_1", "TAP_1"])
def test_views_built_twice_agree(built_twice, name):
    first, second = ((out / "gds" / f"{name}.gds").read_bytes() for out in built_twice)
    assert len(first) == len(second)
    assert without_dates(first) == without_dates(second)
    assert without_dates(first) != first
    for view in (f"mag/{name}.mag", f"lef/{name}.lef"):
        assert (built_twice[0] / view).read_bytes() == (built_twice[1] / view).read_bytes()
