# ngspice decks: the model section, failed analyses

import pytest

from valley import ngspice


def library_file(folder, text):
    path = folder / "models.lib.spice"
    path.write_text(text)
    return path


def test_section_gives_its_lines_with_absolute_includes(tmp_path):
    path = library_file(tmp_path, "* models\n.lib tt\n.param corner=1\n.include parts/fet_tt.spice\n"
                                  ".inc \"parts/res.spice\"\n.include /abs/cap.spice\n.endl tt\n"
                                  ".lib ss\n.include parts/fet_ss.spice\n.endl ss\n")
    lines = ngspice.section(path, "tt")
    print("\n".join(lines))
    assert lines == [".param corner=1", f".include {tmp_path}/parts/fet_tt.spice",
                     f".include {tmp_path}/parts/res.spice", ".include /abs/cap.spice"]
    assert ngspice.section(path, "ss") == [f".include {tmp_path}/parts/fet_ss.spice"]


def test_missing_section_is_named(tmp_path):
    path = library_file(tmp_path, ".lib tt\n.endl tt\n")
    with pytest.raises(ngspice.SpiceError, match="no section nokit_corner"):
        ngspice.section(path, "nokit_corner")


def test_section_without_its_end_fails(tmp_path):
    path = library_file(tmp_path, ".lib tt\n.include a.spice\n")
    with pytest.raises(ngspice.SpiceError, match="section tt has no .endl"):
        ngspice.section(path, "tt")


def test_section_that_calls_another_library_is_refused(tmp_path):
    path = library_file(tmp_path, ".lib tt\n.lib other.lib.spice tt\n.endl tt\n")
    with pytest.raises(ngspice.SpiceError, match="section tt holds '.lib other.lib.spice tt'"):
        ngspice.section(path, "tt")


def test_section_include_of_more_than_one_word_is_refused(tmp_path):
    path = library_file(tmp_path, ".lib tt\n.include \"parts/fet tt.spice\"\n.endl tt\n")
    with pytest.raises(ngspice.SpiceError, match="section tt holds '.include \"parts/fet tt.spice\"'"):
        ngspice.section(path, "tt")


def test_missing_library_file_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="cannot read"):
        ngspice.section(tmp_path / "none.lib.spice", "tt")


def test_kit_section_holds_the_corner_files(pdk_root):
    lines = ngspice.section(pdk_root / ngspice.MODELS, "ss")
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    print(f"ngspice: section ss includes {len(includes)} files")
    assert f"{pdk_root}/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice" in includes
    assert all(path.startswith("/") for path in includes)


def test_analysis_that_gives_up_fails(tmp_path):
    # a diode-like source with a steep law: the step shrinks until ngspice gives up at 1 ns
    deck = ("* a transient that gives up\nv1 a 0 pwl(0 0 1n 0 1.000001n 5)\nb1 b 0 i = 1e-3 * (exp(40 * v(a, b)) - 1)\n"
            "c1 b 0 1f\n.control\ntran 1p 3n\necho \"done = 1\"\nquit\n.endc\n.end\n")
    with pytest.raises(ngspice.SpiceError) as error:
        ngspice.run(deck, tmp_path / "run", "gives_up")
    message = str(error.value)
    print(f"ngspice: {message}")
    assert "Timestep too small" in message
    assert message.endswith(f"see {tmp_path / 'run' / 'gives_up.log'}")


def test_counted_run_gives_the_cpu_time(tmp_path):
    deck = "* one resistor\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\nlet va = v(a)\necho \"va = $&va\"\nquit\n.endc\n.end\n"
    output, seconds = ngspice.run_counted(deck, tmp_path / "run", "resistor")
    print(f"ngspice: {seconds:.3f} s of CPU")
    assert dict(ngspice.values(output))["va"] == "1"
    assert seconds > 0
    assert not (tmp_path / "run" / "resistor.out").exists()


def test_section_gives_the_same_currents_as_the_library_call(tmp_path, pdk_root):
    # one nfet_01v8 and one pfet_01v8_hvt at the slow corner, read through '.lib FILE ss' and line by line
    corner = ngspice.Corner("ss_100C_1v60", "ss", 1.6, 100)
    devices = ["vd d 0 1.6", "vg g 0 0.8", "vb b 0 0",
               "xn d g 0 b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
               "xp 0 g d d sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15",
               ".control", "op", "let id = vd#branch", "echo \"id = $&id\"", "quit", ".endc", ".end"]
    by_section = ["* read line by line", *ngspice.header(corner, "gmin=1e-15"), *devices]
    by_library = ["* read by the library call", f".lib {pdk_root / ngspice.MODELS} ss", ".option gmin=1e-15",
                  ".temp 100", *devices]
    first = dict(ngspice.values(ngspice.run("\n".join(by_section) + "\n", tmp_path / "section", "deck")))
    second = dict(ngspice.values(ngspice.run("\n".join(by_library) + "\n", tmp_path / "library", "deck")))
    print(f"ngspice: drain current {first['id']} A line by line, {second['id']} A by the library call")
    assert first["id"] == second["id"]
    assert abs(float(first["id"])) > 1e-6
