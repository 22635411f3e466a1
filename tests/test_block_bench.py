# Block test bench in Icarus Verilog

import os
import shutil
import subprocess

import pytest

VECTORS = 512
CLOSING = "block bench: {passed} passed, {failed} failed"


def _models(root):
    # model folders from VERILOG_MODELS, as the make target takes them
    folders = os.environ.get("VERILOG_MODELS", "verilog").split()
    return [str(root / folder) if not os.path.isabs(folder) else folder for folder in folders]


def _project(root, tmp_path):
    # copy the netlist and the bench, never touching the work tree
    project = tmp_path / "project"
    (project / "block").mkdir(parents=True)
    for name in ("valley_block.v", "valley_block_tb.v"):
        shutil.copy(root / "block" / name, project / "block" / name)
    return project


def _bench(root, tmp_path, project=None, models=None):
    for tool in ("iverilog", "vvp", "make"):
        assert shutil.which(tool), f"{tool} is not installed"
    variables = [f"BENCH_OUT={tmp_path / 'bench'}", f"VERILOG_MODELS={' '.join(models or _models(root))}"]
    if project is not None:
        variables += [f"BLOCK_VERILOG={project / 'block' / 'valley_block.v'}",
                      f"BLOCK_BENCH={project / 'block' / 'valley_block_tb.v'}"]
    print(f"block bench: make block-bench {' '.join(variables)}")
    result = subprocess.run(["make", "--no-print-directory", "block-bench", *variables], cwd=root, capture_output=True,
                            text=True)
    print(result.stdout[-3000:], result.stderr[-3000:])
    return result


def _sums():
    # every input vector with its carries C1 to C4 and its sum
    for a in range(16):
        for b in range(16):
            for carry_in in range(2):
                carries = [carry_in]
                for bit in range(4):
                    x, y, c = (a >> bit) & 1, (b >> bit) & 1, carries[-1]
                    carries.append((x & y) | (c & (x ^ y)))
                yield a, b, carry_in, carries, (a + b + carry_in) & 15


def _swapped_sum_failures():
    return sum(1 for _, _, _, _, total in _sums() if (total >> 1) & 1 != (total >> 2) & 1)


def _c2_c3_overflow_failures():
    return sum(1 for _, _, _, carries, _ in _sums() if carries[2] ^ carries[3] != carries[3] ^ carries[4])


def test_committed_netlist_passes_every_vector(root, tmp_path):
    result = _bench(root, tmp_path)
    assert result.returncode == 0
    assert CLOSING.format(passed=VECTORS, failed=0) in result.stdout.splitlines()
    assert "mismatch" not in result.stdout


def test_overflow_formula_against_the_carries():
    # V = C3 ^ C4 is the bench's (A[3] == B[3]) && (SUM[3] != A[3]) on every vector
    for a, b, _, carries, total in _sums():
        sign_a, sign_b, sign_sum = a >> 3, b >> 3, total >> 3
        assert (carries[3] ^ carries[4]) == int(sign_a == sign_b and sign_sum != sign_a), (a, b)


@pytest.mark.parametrize("patch, output, failures", [
    ("block_sum_bits_swapped", "SUM", _swapped_sum_failures()),
    ("block_overflow_c2_c3", "V", _c2_c3_overflow_failures()),
])
def test_planted_fault_fails_the_bench(root, tmp_path, patch, output, failures):
    assert shutil.which("git"), "git is not installed"
    project = _project(root, tmp_path)
    original = (project / "block" / "valley_block.v").read_text()
    print(f"block bench: planting {patch} in {project}")
    subprocess.run(["git", "apply", str(root / "tests" / "faults" / f"{patch}.patch")], cwd=project, check=True)
    assert (project / "block" / "valley_block.v").read_text() != original
    assert (root / "block" / "valley_block.v").read_text() == original

    result = _bench(root, tmp_path, project)
    assert result.returncode != 0
    assert CLOSING.format(passed=VECTORS - failures, failed=failures) in result.stdout.splitlines()

    # only the faulty output is named
    shown = [line for line in result.stdout.splitlines() if line.startswith("mismatch:") and " at " in line]
    assert shown
    for line in shown:
        assert line.startswith(f"mismatch: {output} at "), line


def test_garbled_netlist_fails(root, tmp_path):
    project = _project(root, tmp_path)
    path = project / "block" / "valley_block.v"
    path.write_text(path.read_text().replace(".COUT(C1));", ".COUT(C1);", 1))
    result = _bench(root, tmp_path, project)
    assert result.returncode != 0
    assert "syntax error" in result.stderr
    assert "passed, 0 failed" not in result.stdout


def test_misspelt_net_fails(root, tmp_path):
    # an undeclared net is an implicit wire, which the target refuses as a warning
    project = _project(root, tmp_path)
    path = project / "block" / "valley_block.v"
    path.write_text(path.read_text().replace(".CIN(C1)", ".CIN(C1X)", 1))
    result = _bench(root, tmp_path, project)
    assert result.returncode != 0
    assert "C1X" in result.stderr
    assert "passed, 0 failed" not in result.stdout


@pytest.mark.parametrize("edit, level", [
    ((".Y(COUT_N)", ".Y()"), "z"),
    (("INV_1 carry_invert (.A(COUT)", "wire FLOAT;\n  INV_1 carry_invert (.A(FLOAT)"), "x"),
])
def test_unknown_output_is_a_mismatch(root, tmp_path, edit, level):
    # COUT_N left open reads Z, and an inverter on an open net drives X
    project = _project(root, tmp_path)
    path = project / "block" / "valley_block.v"
    text = path.read_text()
    assert edit[0] in text
    path.write_text(text.replace(*edit))
    result = _bench(root, tmp_path, project)
    assert result.returncode != 0
    assert CLOSING.format(passed=0, failed=VECTORS) in result.stdout.splitlines()
    shown = [line for line in result.stdout.splitlines() if line.startswith("mismatch: COUT_N at ")]
    assert shown and all(f"COUT_N={level}," in line for line in shown)


@pytest.mark.parametrize("cell", ["FA_1", "XOR2_1", "INV_1"])
def test_missing_cell_model_fails(root, tmp_path, cell):
    models = tmp_path / "models"
    models.mkdir()
    for folder in _models(root):
        for path in sorted(os.listdir(folder)):
            if path.endswith(".v") and path != f"{cell}.v":
                shutil.copy(os.path.join(folder, path), models / path)
    print(f"block bench: models without {cell}: {sorted(os.listdir(models))}")
    result = _bench(root, tmp_path, models=[str(models)])
    assert result.returncode != 0
    assert f"Unknown module type: {cell}" in result.stderr
    assert "passed, 0 failed" not in result.stdout


@pytest.mark.parametrize("closing", [
    "block bench: 511 passed, 1 failed",
    "block bench: 0 passed, 0 failed",
    "",
])
def test_closing_line_decides_when_vvp_returns_zero(root, tmp_path, closing):
    # a bench that ends with $finish leaves vvp's status at 0
    project = tmp_path / "project"
    (project / "block").mkdir(parents=True)
    (project / "block" / "valley_block.v").write_text("module valley_block;\nendmodule\n")
    (project / "block" / "valley_block_tb.v").write_text(
        "`timescale 1ns / 1ps\nmodule valley_block_tb;\n  valley_block dut ();\n"
        f"  initial begin\n    $display(\"{closing}\");\n    $finish;\n  end\nendmodule\n")
    result = _bench(root, tmp_path, project)
    assert result.returncode != 0
    assert "block-bench: the bench failed" in result.stderr
