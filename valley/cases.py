# Layout case tally

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

CHECKS = ("drc", "lvs")
STATUSES = ("pass", "fail", "error")
REPORT = "build/signoff/cases/report.json"


class CasesError(Exception):
    pass


@dataclass(frozen=True)
class Miss:
    check: str
    item: str
    status: str
    text: str
    pending: str


@dataclass
class Case:
    name: str
    refused: bool = False
    misses: list = field(default_factory=list)
    checks: set = field(default_factory=set)

    @property
    def clean(self):
        return not self.refused and not self.misses


def _load(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CasesError(f"{path}: no such report; signoff wrote none") from None
    except OSError as error:
        raise CasesError(f"{path}: cannot read: {error.strerror}") from None
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise CasesError(f"{path}: not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise CasesError(f"{path}: no checks table")
    return report


def _items(path, report, check):
    result = report["checks"].get(check)
    if result is None:
        raise CasesError(f"{path}: the check {check} is not in the report")
    items = result.get("items") if isinstance(result, dict) else None
    if not isinstance(items, list):
        raise CasesError(f"{path}: the check {check} has no list of items")
    for position, item in enumerate(items):
        readable = (isinstance(item, dict) and isinstance(item.get("name"), str) and item["name"]
                    and item.get("status") in STATUSES and isinstance(item.get("text", ""), str)
                    and isinstance(item.get("pending", ""), str))
        if not readable:
            raise CasesError(f"{path}: {check} item {position} cannot be read: {json.dumps(item)[:120]}")
    return items


def tally(path, names, refused=()):
    path = Path(path)
    if not names:
        raise CasesError("no case named")
    doubled = sorted({name for name in names if list(names).count(name) > 1})
    if doubled:
        raise CasesError(f"cases named twice: {' '.join(doubled)}")
    strangers = sorted(set(refused) - set(names))
    if strangers:
        raise CasesError(f"refused names that are not cases: {' '.join(strangers)}")
    report = _load(path)
    cases = {name: Case(name, name in refused) for name in names}

    # sort each item to its case
    broken = {}
    for check in CHECKS:
        for item in _items(path, report, check):
            owner = item["name"].split("/", 1)[0]
            if owner == "run" and item["status"] != "pass":
                broken[check] = item.get("text", "")
            case = cases.get(owner)
            if case is None:
                continue
            case.checks.add(check)
            if item["status"] != "pass":
                miss = Miss(check, item["name"], item["status"], item.get("text", ""), item.get("pending", ""))
                case.misses.append(miss)

    # stop on a case that a check left out
    absent = [f"{case.name} ({' '.join(check for check in CHECKS if check not in case.checks)})"
              for case in cases.values() if case.checks != set(CHECKS)]
    if absent:
        causes = "".join(f"; {check} did not run: {text}" for check, text in broken.items())
        raise CasesError(f"{path}: cases absent from the report: {', '.join(absent)}{causes}")
    return list(cases.values())


def summary(cases, width=160):
    lines = []
    for case in cases:
        if case.clean:
            lines.append(f"{case.name}: clean in {' and '.join(CHECKS)}")
            continue
        if case.refused:
            lines.append(f"{case.name}: refused by the generator")
        for miss in case.misses:
            text = miss.text if len(miss.text) <= width else miss.text[:width] + " ..."
            open_row = " [pending]" if miss.pending else ""
            lines.append(f"{case.name}: {miss.check} {miss.status} {miss.item}: {text}{open_row}")
    clean = sum(case.clean for case in cases)
    lines.append(f"cases: {clean} of {len(cases)} clean in {' and '.join(CHECKS)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m valley.cases",
                                     description="Count the layout cases that are clean in drc and lvs.")
    parser.add_argument("cases", nargs="+", help="case names")
    parser.add_argument("--report", default=REPORT, help="signoff's report.json")
    parser.add_argument("--refused", action="append", default=[], metavar="CASE",
                        help="a case that the generator refused")
    arguments = parser.parse_args(argv)

    try:
        cases = tally(arguments.report, arguments.cases, arguments.refused)
    except CasesError as error:
        print(f"valley: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(cases)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
