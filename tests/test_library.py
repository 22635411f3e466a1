# Library cell table

import pytest

from valley import library


FLOP = ('clock = "CLK", data = "D", set = "SET_B", reset = "RESET_B", output = "Q", both = "reset", '
        'together = "race"')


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
    assert cells["FILL_1"].role == "fill"
    assert cells["FILL_1"].inputs == [] and cells["FILL_1"].outputs == []


def test_flipflop_entry(tmp_path, root):
    cells = library.load(write(tmp_path, f'[F]\nrole = "logic"\nflipflop = {{ {FLOP} }}\npasses = 1200\n'))
    flop = cells["F"]
    assert flop.sequential and flop.passes == 1200
    assert flop.inputs == ["CLK", "D", "RESET_B", "SET_B"] and flop.outputs == ["Q"]
    assert library.load(root / "cells" / "library.toml")["DFSR_1"].sequential
    assert not library.load(root / "cells" / "library.toml")["INV_1"].sequential


def test_views_leave_out_sequential_cells(tmp_path, capsys):
    cells = library.load(write(tmp_path, f'[INV]\nrole = "logic"\nfunction = {{ Y = "!A" }}\n'
                                         f'[F]\nrole = "logic"\nflipflop = {{ {FLOP} }}\n'))
    assert library.modelled(cells, None, "liberty") == ["INV"]
    assert "liberty: F left out" in capsys.readouterr().out
    assert library.modelled(cells, ["INV"], "liberty") == ["INV"]
    with pytest.raises(library.LibraryError, match="F: verilog does not model sequential cells yet"):
        library.modelled(cells, ["INV", "F"], "verilog")


def test_every_library_cell_has_a_netlist(root):
    for name in library.load(root / "cells" / "library.toml"):
        assert (root / "cells" / f"{name}.spice").is_file(), name


@pytest.mark.parametrize("text, words", [
    ('[X]\nrole = "logic"\n', "logic cell with no function or flipflop"),
    ('[X]\nrole = "tap"\nfunction = { Y = "!A" }\n', "role tap and a function"),
    ('[X]\nrole = "fill"\nfunction = { Y = "!A" }\n', "role fill and a function"),
    ('[X]\nrole = "gate"\n', "role 'gate'"),
    ('[X]\nrole = "logic"\nfunction = { Y = "!A" }\npins = 2\n', "unknown keys pins"),
    ('[X]\nrole = "logic"\nfunction = { Y = "A &" }\n', "ends too early"),
    ('[X]\nrole = "logic"\nfunction = { Y = "!Y" }\n', "both input and output"),
    ('X = 1\n', "not a table"),
    ('[X]\nrole = "logic"\nfunction = { Y = "!A" }\npasses = 0\n', "passes must be a whole number of at least 1"),
    ('[X]\nrole = "logic"\nfunction = { Y = "!A" }\npasses = "500"\n', "passes must be a whole number"),
    ('[X]\nrole = "logic"\nfunction = { Y = "!A" }\npasses = true\n', "passes must be a whole number"),
    (f'[X]\nrole = "logic"\nflipflop = {{ {FLOP}, extra = "E" }}\n', "unknown extra"),
    ('[X]\nrole = "logic"\nflipflop = { clock = "CLK", data = "D", set = "S", reset = "R", output = "Q", '
     'both = "reset" }\n', "missing together"),
    ('[X]\nrole = "logic"\nflipflop = { ' + FLOP.replace('both = "reset"', 'both = "race"') + ' }\n',
     "both = 'race'"),
    ('[X]\nrole = "logic"\nflipflop = { ' + FLOP.replace('together = "race"', 'together = "X"') + ' }\n',
     "together = 'X'"),
    ('[X]\nrole = "logic"\nflipflop = { ' + FLOP.replace('set = "SET_B"', 'set = "d"') + ' }\n',
     "five different names"),
    (f'[X]\nrole = "logic"\nfunction = {{ Y = "!A" }}\nflipflop = {{ {FLOP} }}\n', "both a function and a flipflop"),
    (f'[X]\nrole = "tap"\nflipflop = {{ {FLOP} }}\n', "role tap and a function"),
    ('[X\nrole = "logic"\n', "library.toml"),
])
def test_bad_table_fails(tmp_path, text, words):
    with pytest.raises(library.LibraryError, match=words):
        library.load(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(library.LibraryError, match="cannot read"):
        library.load(tmp_path / "none.toml")
