# The router passes of one cell

import contextlib
import io
import re
import time
from pathlib import Path

import pytest

from test_build import run_here
from valley import build, fold, graph, place, route
from valley.netlist import read

ROOT = Path(__file__).resolve().parents[1]
HINT = "; give more with --passes"


def networks_of(folder, name):
    return fold.fold(graph.build(read(ROOT / folder / f"{name}.spice", name)))


def tried(budget, placements):
    return f"; {placements} placement{'s' * (placements > 1)} and {budget} of {budget} router passes tried"


@pytest.fixture
def budgets(monkeypatch):
    """Every Passes object that arrange() makes, kept for the test to read."""
    made = []
    real = route.Passes

    def kept(count):
        made.append(real(count))
        return made[-1]

    monkeypatch.setattr(route, "Passes", kept)
    return made


@pytest.fixture
def passes(monkeypatch):
    """The passes of every negotiation, counted apart from the Passes object."""
    counted = []
    real = route.negotiate

    def counting(problem, cell, routing, first_order=route.most_first, limit=None, passes=None):
        try:
            return real(problem, cell, routing, first_order, limit, passes)
        finally:
            counted.append(routing.iterations)

    monkeypatch.setattr(route, "negotiate", counting)
    return counted


@pytest.fixture
def always_clash(monkeypatch):
    """A router whose every pass leaves each owned node clashing, so that no attempt settles."""
    calls = []
    real = route._clashes

    def clashing(problem, owners):
        calls.append(1)
        return real(problem, owners) | {node for node, here in enumerate(owners) if here}

    monkeypatch.setattr(route, "_clashes", clashing)
    return calls


def test_the_library_routes_within_the_budget():
    # FA_1 needed the most passes of every library cell and case on 2026-12-20
    print(f"default {build.PASSES} router passes, FA_1 needed 463")
    assert build.PASSES >= 463


@pytest.mark.parametrize("budget, placements, message", [
    (50, 3, "routing did not settle in 21 iterations"),
    (42, 2, "routing did not settle in 21 iterations"),
    (43, 3, "routing did not settle in 21 iterations"),
    (15, 1, "the 15 router passes ran out before the routing settled"),
])
def test_a_cell_that_never_routes_stops_at_the_budget(budgets, always_clash, budget, placements, message):
    # every attempt stalls after 21 passes, until the passes run out
    with pytest.raises(route.RouteError) as caught:
        build.arrange(networks_of("cells", "INV_1"), "logic", passes=budget)
    print(caught.value)
    print(f"{len(always_clash)} passes run")
    assert len(always_clash) == budget
    assert budgets[-1].spent == budget
    assert str(caught.value).startswith(f"INV_1: {message}; unrouted nets: ")
    assert str(caught.value).endswith(tried(budget, placements) + HINT)


@pytest.mark.parametrize("budget, first, placements", [(70, 60, 2), (50, 50, 1)])
def test_the_lesser_of_the_attempt_limit_and_the_budget_stops_an_attempt(monkeypatch, budgets, passes,
                                                                         always_clash, budget, first, placements):
    # no stall, so an attempt runs to its own limit of 60 passes or to the end of the budget
    monkeypatch.setattr(route, "STALL", 10 ** 6)
    with pytest.raises(route.RouteError) as caught:
        build.arrange(networks_of("cells", "INV_1"), "logic", passes=budget)
    print(f"budget {budget}: {passes} passes an attempt; {caught.value}")
    assert passes[0] == first
    assert sum(passes) == budget == budgets[-1].spent
    assert str(caught.value).endswith(tried(budget, placements) + HINT)


def test_the_budget_counts_passes_not_seconds(monkeypatch, always_clash):
    messages = []
    for step in (0.0, 3600.0):
        clock = [time.perf_counter()]

        # a clock that moves on an hour at every reading
        def jumping():
            clock[0] += step
            return clock[0]

        if step:
            for name in ("perf_counter", "monotonic", "time"):
                monkeypatch.setattr(time, name, jumping)
        always_clash.clear()
        with pytest.raises(route.RouteError) as caught:
            build.arrange(networks_of("cells", "INV_1"), "logic", passes=50)
        print(f"clock step {step} s: {len(always_clash)} passes, {caught.value}")
        messages.append((len(always_clash), str(caught.value)))
    assert messages[0] == messages[1]


@pytest.mark.parametrize("folder, name", [("cells", "INV_1"), ("tests/cases", "CASE_NAND2")])
def test_just_inside_and_just_past_the_budget(budgets, passes, folder, name):
    networks = networks_of(folder, name)

    # the passes that the cell needs, with room to spare
    _, routing = build.arrange(networks, "logic", passes=10 ** 6)
    needed = budgets[-1].spent
    print(f"{name}: {len(passes)} negotiations, {needed} passes")
    assert needed == sum(passes)
    assert len(passes) >= 2

    # exactly that count gives the same routing
    again = build.arrange(networks, "logic", passes=needed)
    assert again[1] == routing
    assert budgets[-1].spent == needed

    # one pass fewer cuts the second-order passes of the attempt that routed, and the cell fails
    second = passes[-1]
    passes.clear()
    with pytest.raises(route.RouteError) as caught:
        build.arrange(networks, "logic", passes=needed - 1)
    print(caught.value)
    assert passes[-1] == second - 1
    assert re.search(rf"; \d+ placements? and {needed - 1} of {needed - 1} router passes tried{HINT}$",
                     str(caught.value))
    assert budgets[-1].spent == needed - 1


def test_a_cut_in_the_first_order_passes_fails(budgets, passes):
    networks = networks_of("cells", "INV_1")
    build.arrange(networks, "logic", passes=10 ** 6)
    first, second = passes
    print(f"INV_1: {first} passes to settle, {second} in the second order")

    # one pass short of settling
    with pytest.raises(route.RouteError) as caught:
        build.arrange(networks, "logic", passes=first - 1)
    print(caught.value)
    assert str(caught.value).startswith(f"INV_1: the {first - 1} router passes ran out before the routing "
                                        "settled; unrouted nets: ")
    assert str(caught.value).endswith(tried(first - 1, 1) + HINT)

    # settled, with no pass left for the second order
    with pytest.raises(route.RouteError) as caught:
        build.arrange(networks, "logic", passes=first)
    print(caught.value)
    assert str(caught.value).startswith(f"INV_1: all {first} router passes are spent; unrouted nets: ")
    assert str(caught.value).endswith(tried(first, 1) + HINT)
    assert budgets[-1].spent == first


@pytest.mark.parametrize("budget", [0, -1])
def test_an_empty_budget_fails(passes, budget):
    with pytest.raises(route.RouteError, match="^INV_1: the budget holds no router pass$"):
        build.arrange(networks_of("cells", "INV_1"), "logic", passes=budget)
    assert passes == []


def test_a_routing_without_passes_is_not_bounded():
    networks = networks_of("cells", "INV_1")
    with pytest.raises(route.RouteError):
        build.arrange(networks, "logic", passes=3)

    # the passes of arrange() end with it
    placement = next(place.candidates(networks, "logic", limit=1))
    routing = route.route(placement)
    print(f"INV_1 routed alone in {routing.iterations} passes")
    assert routing.iterations > 3


def test_negotiate_without_passes_left_fails():
    networks = networks_of("cells", "INV_1")
    placement = next(place.candidates(networks, "logic", limit=1))
    spent = route.Passes(5)
    spent.spent = 5
    with pytest.raises(route.RouteError, match="^INV_1: all 5 router passes are spent; unrouted nets: "):
        route.route(placement, passes=spent)
    assert spent.spent == 5


def test_the_hint_only_when_the_passes_ran_out(monkeypatch, budgets, always_clash):
    networks = networks_of("cells", "INV_1")

    # two placements and one wider attempt, each stalling after 21 passes
    monkeypatch.setattr(build, "SPREADS", ((0.0, 2),))
    monkeypatch.setattr(build, "WIDER", 1)

    # every attempt fails with passes to spare
    with pytest.raises(route.RouteError) as caught:
        build.arrange(networks, "logic", passes=10 ** 6)
    total = budgets[-1].spent
    count = int(re.search(r"; (\d+) placements? and ", str(caught.value)).group(1))
    print(f"{count} placements in {total} passes: {caught.value}")
    assert str(caught.value).endswith(f" and {total} of {10 ** 6} router passes tried")
    assert count == 3 and total == 63

    # one pass more than the attempts need, and one fewer
    with pytest.raises(route.RouteError) as caught:
        build.arrange(networks, "logic", passes=total + 1)
    assert str(caught.value).endswith(f" and {total} of {total + 1} router passes tried")
    with pytest.raises(route.RouteError) as caught:
        build.arrange(networks, "logic", passes=total - 1)
    assert str(caught.value).endswith(tried(total - 1, count) + HINT)

    # the hint follows every pass spent, even where the last attempt ends on its own at the last pass
    with pytest.raises(route.RouteError) as caught:
        build.arrange(networks, "logic", passes=total)
    assert str(caught.value).endswith(tried(total, count) + HINT)


def test_more_passes_route_a_cell_that_failed(monkeypatch, budgets, tmp_path):
    build.arrange(networks_of("cells", "INV_1"), "logic", passes=10 ** 6)
    needed = budgets[-1].spent
    print(f"INV_1 needs {needed} passes")

    # a default one short of that fails with the hint
    monkeypatch.setattr(build, "PASSES", needed - 1)
    result = run_here("INV_1", "--out", tmp_path / "short")
    assert result.returncode == 1
    assert result.stderr.splitlines()[0].endswith(tried(needed - 1, 1) + HINT)
    assert not (tmp_path / "short" / "gds" / "INV_1.gds").exists()

    # the option gives exactly enough
    result = run_here("INV_1", "--out", tmp_path / "given", "--passes", needed)
    assert result.returncode == 0
    assert result.stdout.startswith("INV_1: 3 sites")
    assert (tmp_path / "given" / "gds" / "INV_1.gds").exists()


@pytest.mark.parametrize("given, message", [
    ("0", "a cell needs at least 1 router pass, not 0"),
    ("-5", "a cell needs at least 1 router pass, not -5"),
    ("many", "not a whole number: 'many'"),
    ("2.5", "not a whole number: '2.5'"),
])
def test_passes_under_one_are_refused(tmp_path, given, message):
    stderr = io.StringIO()
    with contextlib.redirect_stderr(stderr), pytest.raises(SystemExit) as caught:
        build.main(["INV_1", "--out", str(tmp_path / "out"), f"--passes={given}"])
    print(stderr.getvalue())
    assert caught.value.code == 2
    assert stderr.getvalue().splitlines()[-1].endswith(f"error: argument --passes: {message}")
    assert not (tmp_path / "out").exists()


def test_one_pass_is_taken(tmp_path):
    result = run_here("INV_1", "--out", tmp_path / "out", "--passes", "1")
    assert result.returncode == 1
    assert result.stderr.splitlines()[0].endswith(tried(1, 1) + HINT)


def test_failure_prints_the_time(tmp_path):
    out = tmp_path / "out"
    result = run_here("INV_1", "--out", out, "--passes", 3)
    lines = result.stderr.splitlines()
    assert result.returncode == 1
    assert lines[0].startswith("valley: error: INV_1: ")
    assert lines[0].endswith(tried(3, 1) + HINT)
    assert re.fullmatch(r"INV_1: failed, \d+\.\d\d s", lines[1])
    assert not (out / "gds" / "INV_1.gds").exists()


def test_a_refused_netlist_prints_the_time(write_cell, inverter, tmp_path):
    path = write_cell("BAD", inverter("BAD", n_width=0.415))
    result = run_here("BAD", "--cells-dir", path.parent, "--out", tmp_path / "out", "--role", "logic")
    lines = result.stderr.splitlines()
    assert result.returncode == 1
    assert lines[0].startswith("valley: error: ") and "under the 0.42 um minimum" in lines[0]
    assert re.fullmatch(r"BAD: failed, \d+\.\d\d s", lines[1])


def test_the_library_table_sets_a_cell_budget(tmp_path, budgets, passes, capsys):
    # the table's passes for INV_1, just short of and at what it needs; --passes overrides the table
    networks = networks_of("cells", "INV_1")
    build.arrange(networks, "logic", passes=10 ** 6)
    needed = budgets[-1].spent
    for count, code in ((needed - 1, 1), (needed, 0)):
        table = tmp_path / f"library_{count}.toml"
        table.write_text(f'[INV_1]\nrole = "logic"\nfunction = {{ Y = "!A" }}\npasses = {count}\n')
        status = build.main(["INV_1", "--library", str(table), "--out", str(tmp_path / f"out_{count}")])
        print(f"INV_1 with passes = {count} in the table: exit {status}")
        assert status == code
    table = tmp_path / f"library_{needed - 1}.toml"
    assert build.main(["INV_1", "--library", str(table), "--out", str(tmp_path / "override"),
                       "--passes", str(needed)]) == 0
    assert f"{needed - 1} of {needed - 1} router passes tried" in capsys.readouterr().err
