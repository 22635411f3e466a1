# Library cell table

import pytest

from valley import library


def write(tmp_path, text):
    path = tmp_path / "library.toml"
    path.write_text(text)
    return path


def test_library_table_loads(root):
    cells = library.load(root / "cells" / "library.toml")
    assert cells["INV_1"].role == "logic"
    assert cells["INV_1"].inputs == ["A"]
    assert cells["INV_1"].outputs == ["Y"]
    assert cells["TAP_1"].role == "tap"
    assert cells["TAP_1"].inputs == []


def test_every_library_cell_has_a_netlist(root):
    for name in library.load(root / "cells" / "library.toml"):
        assert (root / "cells" / f"{name}.spice").is_file(), name


@pytest.mark.parametrize("text, words", [
    ('[X]\nrole = "logic"\n', "logic cell with no function"),
    ('[X]\nrole = "tap"\nfunction = { Y = "!A" }\n', "role tap and a function"),
    ('[X]\nrole = "gate"\n', "role 'gate'"),
    ('[X]\nrole = "logic"\nfunction = { Y = "!A" }\npins = 2\n', "unknown keys pins"),
    ('[X]\nrole = "logic"\nfunction = { Y = "A &" }\n', "ends too early"),
    ('[X]\nrole = "logic"\nfunction = { Y = "!Y" }\n', "both input and output"),
    ('X = 1\n', "not a table"),
    ('[X\nrole = "logic"\n', "library.toml"),
])
def test_bad_table_fails(tmp_path, text, words):
    with pytest.raises(library.LibraryError, match=words):
        library.load(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(library.LibraryError, match="cannot read"):
        library.load(tmp_path / "none.toml")
