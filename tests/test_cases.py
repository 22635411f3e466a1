# Layout case tally

import json

import pytest

from valley import cases
from valley.cases import CasesError, main, summary, tally

NAMES = ["CASE_CLEAN", "CASE_BROKEN"]


def item(name, status="pass", text="", pending=None):
    entry = {"name": name, "status": status, "text": text}
    if pending:
        entry["pending"] = pending
    return entry


def write_report(tmp_path, drc, lvs):
    path = tmp_path / "report.json"
    checks = {"drc": {"status": "fail", "items": drc}, "lvs": {"status": "fail", "items": lvs}}
    path.write_text(json.dumps({"verdict": "FAIL", "checks": checks}))
    return path


def mixed(tmp_path, reverse):
    drc = [item("CASE_CLEAN"), item("CASE_BROKEN/poly.1", "fail", "KLayout: 1 of 'poly spacing'")]
    lvs = [item("CASE_CLEAN"), item("CASE_CLEAN/port_order"), item("CASE_BROKEN"), item("CASE_BROKEN/port_order")]
    if reverse:
        drc.reverse()
        lvs.reverse()
    return write_report(tmp_path, drc, lvs)


# clean and failing cases

@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("names", [NAMES, NAMES[::-1]])
def test_one_clean_one_failing(tmp_path, reverse, names):
    print(f"items reversed: {reverse}, names {names}")
    found = {case.name: case for case in tally(mixed(tmp_path, reverse), names)}
    assert found["CASE_CLEAN"].clean
    assert not found["CASE_BROKEN"].clean
    assert [miss.item for miss in found["CASE_BROKEN"].misses] == ["CASE_BROKEN/poly.1"]
    assert summary(found.values())[-1] == "cases: 1 of 2 clean in drc and lvs"


def test_lvs_failure_alone(tmp_path):
    path = write_report(tmp_path, [item("CASE_CLEAN"), item("CASE_BROKEN")],
                        [item("CASE_CLEAN"), item("CASE_BROKEN", "fail", "net Y is open")])
    found = {case.name: case for case in tally(path, NAMES)}
    assert found["CASE_CLEAN"].clean
    assert [miss.check for miss in found["CASE_BROKEN"].misses] == ["lvs"]


def test_pending_failure_is_not_clean(tmp_path):
    path = write_report(tmp_path, [item("CASE_CLEAN"), item("CASE_BROKEN", "error", "no layout", "refused")],
                        [item("CASE_CLEAN"), item("CASE_BROKEN", "error", "no layout", "refused")])
    found = {case.name: case for case in tally(path, NAMES)}
    assert not found["CASE_BROKEN"].clean
    assert all(miss.pending == "refused" for miss in found["CASE_BROKEN"].misses)
    assert summary(found.values())[-1] == "cases: 1 of 2 clean in drc and lvs"


def test_refused_case_is_not_clean(tmp_path):
    path = write_report(tmp_path, [item("CASE_CLEAN"), item("CASE_BROKEN")], [item("CASE_CLEAN"), item("CASE_BROKEN")])
    found = {case.name: case for case in tally(path, NAMES, refused=["CASE_BROKEN"])}
    assert found["CASE_CLEAN"].clean
    assert not found["CASE_BROKEN"].clean
    assert "CASE_BROKEN: refused by the generator" in summary(found.values())


def test_items_of_other_cells_ignored(tmp_path):
    path = write_report(tmp_path, [item("CASE_CLEAN"), item("CASE_CLEANER/poly.1", "fail"), item("TAP_1", "fail"),
                                   item("pending/CASE_CLEAN", "fail")],
                        [item("CASE_CLEAN"), item("TAP_1")])
    assert tally(path, ["CASE_CLEAN"])[0].clean


# missing and garbled input

def test_missing_report(tmp_path):
    with pytest.raises(CasesError, match="no such report"):
        tally(tmp_path / "report.json", NAMES)


def test_garbled_report(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"drc": ')
    with pytest.raises(CasesError, match="not JSON"):
        tally(path, NAMES)


@pytest.mark.parametrize("bad", [
    {"status": "pass", "text": ""},
    {"name": "CASE_CLEAN", "text": ""},
    {"name": "CASE_CLEAN", "status": "passed"},
    {"name": "CASE_CLEAN", "status": "pass", "text": 3},
    "CASE_CLEAN",
])
def test_unparsed_item(tmp_path, bad):
    path = write_report(tmp_path, [item("CASE_CLEAN"), bad], [item("CASE_CLEAN")])
    with pytest.raises(CasesError, match="drc item 1 cannot be read"):
        tally(path, ["CASE_CLEAN"])


def test_report_without_checks(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "FAIL"}))
    with pytest.raises(CasesError, match="no checks table"):
        tally(path, NAMES)


def test_check_not_run(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"drc": {"items": [item("CASE_CLEAN")]}}}))
    with pytest.raises(CasesError, match="the check lvs is not in the report"):
        tally(path, ["CASE_CLEAN"])


def test_case_absent(tmp_path):
    with pytest.raises(CasesError, match=r"absent from the report: CASE_GONE \(drc lvs\)"):
        tally(mixed(tmp_path, False), NAMES + ["CASE_GONE"])


def test_case_absent_from_one_check(tmp_path):
    path = write_report(tmp_path, [item("CASE_CLEAN")], [item("CASE_OTHER")])
    with pytest.raises(CasesError, match=r"CASE_CLEAN \(lvs\)"):
        tally(path, ["CASE_CLEAN"])


def test_name_prefix_is_not_the_case(tmp_path):
    path = write_report(tmp_path, [item("CASE_CLEANER")], [item("CASE_CLEANER")])
    with pytest.raises(CasesError, match="CASE_CLEAN "):
        tally(path, ["CASE_CLEAN"])


def test_check_that_did_not_run(tmp_path):
    path = write_report(tmp_path, [item("run", "error", "Magic crashed")], [item("CASE_CLEAN")])
    with pytest.raises(CasesError, match="drc did not run: Magic crashed"):
        tally(path, ["CASE_CLEAN"])


def test_refused_name_not_a_case(tmp_path):
    with pytest.raises(CasesError, match="not cases: CASE_OTHER"):
        tally(mixed(tmp_path, False), NAMES, refused=["CASE_OTHER"])


def test_case_named_twice(tmp_path):
    with pytest.raises(CasesError, match="named twice: CASE_CLEAN"):
        tally(mixed(tmp_path, False), NAMES + ["CASE_CLEAN"])


# command line

def test_main_counts(tmp_path, capsys):
    status = main(["--report", str(mixed(tmp_path, False)), *NAMES])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "CASE_BROKEN: drc fail CASE_BROKEN/poly.1: KLayout: 1 of 'poly spacing'" in out
    assert out.rstrip().endswith("cases: 1 of 2 clean in drc and lvs")


def test_main_missing_report(tmp_path, capsys):
    status = main(["--report", str(tmp_path / "report.json"), *NAMES])
    captured = capsys.readouterr()
    print(captured.err)
    assert status == 1
    assert captured.err.startswith("valley: error: ")
    assert "clean" not in captured.out


def test_default_report_path():
    assert cases.REPORT == "build/signoff/cases/report.json"
