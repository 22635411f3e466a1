# Extraction fixtures against a fresh extraction

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
FIXTURES = ROOT / "tests" / "fixtures" / "leakage"
FRESH = ROOT / "build" / "extracted"
NAMES = sorted(path.stem for path in FIXTURES.glob("*.spice"))


def difference(fixture, fresh):
    """What keeps a fixture from equalling its fresh extraction; None when the two are equal."""
    if not fixture.is_file():
        return f"{fixture} is missing"
    if not fresh.is_file():
        return f"{fixture} has no fresh counterpart: {fresh} is missing; run make extract"
    old = fixture.read_bytes()
    new = fresh.read_bytes()
    if old == new:
        return None
    old_lines = old.decode(errors="replace").splitlines()
    new_lines = new.decode(errors="replace").splitlines()
    for number, (before, after) in enumerate(zip(old_lines, new_lines), 1):
        if before != after:
            return f"{fixture} line {number} reads {before!r}, fresh {after!r}"
    if len(old_lines) != len(new_lines):
        return f"{fixture} has {len(old_lines)} lines, fresh {len(new_lines)}"
    return f"{fixture} differs from {fresh} in its line ends"


def test_fixture_folder_holds_the_extractions():
    print(f"fixtures: {', '.join(NAMES)}")
    assert {"INV_1", "XOR2_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__xor2_1"} <= set(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_fixture_equals_the_fresh_extraction(name):
    fixture = FIXTURES / f"{name}.spice"
    fresh = FRESH / f"{name}.spice"
    found = difference(fixture, fresh)
    print(f"fixtures: {name} {'equals' if found is None else 'differs from'} {fresh.relative_to(ROOT)}")
    assert found is None, found


# the comparison itself

TEXT = "* INV_1, extracted by Magic\n.subckt INV_1 A Y\nCw0 A Y 6.836e-17\n.ends INV_1\n"


def write(folder, text):
    folder.mkdir(exist_ok=True)
    path = folder / "INV_1.spice"
    path.write_bytes(text.encode())
    return path


def test_equal_files_match(tmp_path):
    assert difference(write(tmp_path / "old", TEXT), write(tmp_path / "new", TEXT)) is None


def test_missing_fresh_extraction_fails(tmp_path):
    found = difference(write(tmp_path / "old", TEXT), tmp_path / "new" / "INV_1.spice")
    assert "has no fresh counterpart" in found and "run make extract" in found


def test_missing_fixture_fails(tmp_path):
    assert difference(tmp_path / "old" / "INV_1.spice", write(tmp_path / "new", TEXT)).endswith("is missing")


@pytest.mark.parametrize("swap", [False, True])
def test_changed_figure_is_named_by_line(tmp_path, swap):
    texts = [TEXT, TEXT.replace("6.836e-17", "1.4199e-16")]
    if swap:
        texts.reverse()
    found = difference(write(tmp_path / "old", texts[0]), write(tmp_path / "new", texts[1]))
    assert " line 3 reads " in found


@pytest.mark.parametrize("swap", [False, True])
def test_extra_line_fails(tmp_path, swap):
    texts = [TEXT, TEXT + "* trailing\n"]
    if swap:
        texts.reverse()
    found = difference(write(tmp_path / "old", texts[0]), write(tmp_path / "new", texts[1]))
    assert found.endswith("has 5 lines, fresh 4" if swap else "has 4 lines, fresh 5")


def test_line_ends_alone_fail(tmp_path):
    found = difference(write(tmp_path / "old", TEXT), write(tmp_path / "new", TEXT.replace("\n", "\r\n")))
    assert found.endswith("in its line ends")
