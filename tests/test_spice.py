"""The ngspice runner."""

from pathlib import Path

import re

import pytest

from fathom_leak import build, cells, spice, stacks
from fathom_leak.kit import load_kit

CASES = Path(__file__).parent / "cases"
DECK = Path("build/runs/stack-x/deck.sp")
CONFIG = build.load_config(build.ROOT / "config" / "asap7.toml")


@pytest.fixture(scope="module")
def clean():
    """Two points of two attempts each, as decks/stack_dc.sp writes them."""
    return (CASES / "spice_two_points_log.txt").read_text(), (CASES / "spice_two_points_out.txt").read_text()


def _at(text: str, point: int, attempt: int) -> int:
    """The line number of attempt `attempt`'s marker within point `point`."""
    lines = text.splitlines()
    start = lines.index(f"@@point {point}")
    return lines.index(f"@@attempt {attempt}", start)


def _add(text: str, point: int, attempt: int, line: str) -> str:
    """The text with `line` right after that attempt's marker."""
    lines = text.splitlines()
    at = _at(text, point, attempt)
    return "\n".join(lines[:at + 1] + [line] + lines[at + 1:]) + "\n"


def _swap(text: str, point: int, attempt: int, old: str, new: str) -> str:
    """The text with the first `old` line after that attempt's marker replaced by `new`."""
    lines = text.splitlines()
    at = lines.index(old, _at(text, point, attempt))
    return "\n".join(lines[:at] + [new] + lines[at + 1:]) + "\n"


def test_clean_two_point_run_parses(clean):
    points = spice.parse(DECK, *clean)
    assert [p.index for p in points] == [0, 1]
    assert [p.attempt for p in points] == [0, 0]
    assert [len(p.candidates) for p in points] == [2, 2]
    assert points[0].values["@n0[ideff]"] == 1.662840360138e-11
    assert points[1].values["i(vvdd)"] == -6.36646291241e-12
    assert not any(p.stepped for p in points)
    assert spice.need(points[1], "V(VDD)") == 0.7


def test_transient_op_point_is_rejected_naming_the_deck(clean):
    log, out = clean
    for attempt in (0, 1):
        log = _add(log, 1, attempt, "Note: Transient op started")
    with pytest.raises(spice.SpiceError, match=rf"{DECK}: point 1 attempt 0 reached by a transient op.*attempt 1 reached"):
        spice.parse(DECK, log, out)


def test_transient_op_attempt_gives_way_to_the_next(clean):
    log, out = clean
    log = _add(log, 1, 0, "Note: Transient op started")
    point = spice.parse(DECK, log, out)[1]
    assert point.attempt == 1
    assert point.values["i(vvdd)"] == -6.25277416938e-12
    assert "transient op" in point.candidates[0][2]


def test_single_attempt_transient_op_is_rejected(clean):
    # a deck with no attempt markers: one attempt per point
    log, out = (text.replace("@@attempt 1\n", "").replace("@@attempt 0\n", "") for text in clean)
    assert spice.parse(DECK, log, out)[1].attempt == 0
    log = log.replace("@@point 1\n", "@@point 1\nNote: Transient op started\n")
    with pytest.raises(spice.SpiceError, match=rf"{DECK}: point 1 reached by a transient op"):
        spice.parse(DECK, log, out)


def test_gmin_stepping_point_is_kept_and_marked(clean):
    log, out = clean
    log = _add(log, 1, 0, "Warning: Dynamic gmin stepping failed")
    log = _add(log, 1, 0, "Note: Starting dynamic gmin stepping")
    points = spice.parse(DECK, log, out)
    assert [(p.attempt, p.stepped) for p in points] == [(0, False), (0, True)]


def test_source_stepping_point_is_kept_and_marked(clean):
    log, out = clean
    log = _add(log, 0, 0, "Note: Source stepping completed")
    assert [p.stepped for p in spice.parse(DECK, log, out)] == [True, False]


MID_LINE = "Doing analysis at TEMP = -40.000000 anError: singular matrixd TNOM = 27.000000"


def test_error_inside_a_line_is_rejected(clean):
    # ngspice's notes (stderr) can land in the middle of a line of stdout.
    log, out = clean
    for attempt in (0, 1):
        log = _swap(log, 1, attempt, "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000", MID_LINE)
    with pytest.raises(spice.SpiceError, match=rf"{DECK}: point 1 attempt 0 .*Error: singular matrix"):
        spice.parse(DECK, log, out)


def test_error_inside_a_line_skips_that_attempt(clean):
    log, out = clean
    log = _swap(log, 1, 0, "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000", MID_LINE)
    assert spice.parse(DECK, log, out)[1].attempt == 1


def test_error_before_the_first_point_is_rejected(clean):
    log, out = clean
    log = "Error: Could not find include file none.pm\n" + log
    with pytest.raises(spice.SpiceError, match=rf"{DECK}: before the first point"):
        spice.parse(DECK, log, out)


@pytest.mark.parametrize("line, why", [
    ("v(vdd) =", "does not parse"),                      # a value left out
    ("v(vdd) = 7.0e-01 extra", "does not parse"),          # a garbled line
    ("v(vdd) 7.0e-01", "does not parse"),
    ("v(vdd) = 7.O0e-01", "is not a number"),              # letter O in a number
    ("v(vdd) = nan", "nan"),
    ("v(vdd) = inf", "inf"),
])
@pytest.mark.parametrize("attempt", [0, 1])
def test_missing_or_garbled_value_fails(clean, line, why, attempt):
    # in either attempt: a garbled file is not read around
    log, out = clean
    out = _swap(out, 1, attempt, "v(vdd) = 7.000000000000e-01", line)
    with pytest.raises(spice.SpiceError, match=rf"{DECK}: point 1: .*{why}"):
        spice.parse(DECK, log, out)


def test_point_that_wrote_nothing_fails(clean):
    log, out = clean
    out = out.split("@@point 1")[0] + "@@point 1\n@@attempt 0\n@@attempt 1\n"
    with pytest.raises(spice.SpiceError, match=rf"{DECK}: point 1 attempt 0 wrote no values; attempt 1 wrote no values"):
        spice.parse(DECK, log, out)


def test_vector_that_is_not_there_fails(clean):
    point = spice.parse(DECK, *clean)[0]
    with pytest.raises(spice.SpiceError, match=r"stack-x: point 0: no value for v\(n0\)"):
        spice.need(point, "v(n0)", "stack-x")


@pytest.mark.parametrize("markers", [(0, 2), (1, 2)])
def test_non_consecutive_point_markers_fail(clean, markers):
    log, out = clean
    # Renumber both markers at once, so that (1, 2) does not turn point 0 into a second point 2.
    log = re.sub(r"@@point ([01])\b", lambda match: f"@@point {markers[int(match[1])]}", log)
    with pytest.raises(spice.SpiceError, match=rf"{DECK}: points .* are not numbered 0..N-1"):
        spice.parse(DECK, log, out)


def test_non_consecutive_attempt_markers_fail(clean):
    log, out = clean
    log = _swap(log, 1, 1, "@@attempt 1", "@@attempt 2")
    with pytest.raises(spice.SpiceError, match=rf"{DECK}: point 1: attempts \[0, 2\] are not numbered 0..N-1"):
        spice.parse(DECK, log, out)


def test_log_without_markers_fails(clean):
    log, out = clean
    with pytest.raises(spice.SpiceError, match=rf"{DECK}: the log holds no point"):
        spice.parse(DECK, log.replace("@@point", "@@pt"), out)


def test_repeated_marker_fails(clean):
    log, out = clean
    log = _add(log, 0, 1, "Note: Transient op started\n@@point 0\n@@attempt 0\n@@attempt 1")
    with pytest.raises(spice.SpiceError, match=str(DECK)):
        spice.parse(DECK, log, out)


def test_point_in_output_but_not_in_log_fails(clean):
    # A note landing in front of the marker hides it from the log: "Note: ...@@point 1"; the
    # output file still holds point 1, so the deck's points and the log disagree.
    log, out = clean
    log = log.replace("No. of Data Rows : 1\n@@point 1", "No. of Data Rows : 1@@point 1")
    assert "Rows : 1@@point 1" in log
    with pytest.raises(spice.SpiceError, match=str(DECK)):
        spice.parse(DECK, log, out)


@pytest.mark.parametrize("old, new", [("@@point 1", "@@point one"), ("@@attempt 1", "@@attempt")])
def test_garbled_marker_fails_naming_the_deck(clean, old, new):
    log, out = clean
    with pytest.raises(spice.SpiceError, match=str(DECK)):
        spice.parse(DECK, log.replace(old, new), out)


def test_render_refuses_an_unfilled_field():
    fields = dict(cells.spice_settings(CONFIG), title="t", header="", vdd_v=0.7, devices="", nodesets="", saves="", points="")
    assert "$gmin" in (spice.DECKS / "stack_dc.sp").read_text()
    spice.render("stack_dc.sp", **fields)
    del fields["gmin"]
    with pytest.raises(spice.SpiceError, match=r"stack_dc\.sp: field 'gmin' was not given"):
        spice.render("stack_dc.sp", **fields)


def _candidates():
    return [({"x": 1.0}, False, "reached by a transient op"), ({"x": 2.0}, True, ""), ({"x": 3.0}, False, "")]


def _refuse_below(least):
    def check(deck, point, folder):
        if point.values["x"] < least:
            raise spice.SpiceError(f"x = {point.values['x']} is below {least}")
    return check


def test_choose_keeps_the_first_attempt_that_passes():
    point = spice.Point(4, {}, candidates=_candidates())
    spice.choose(point, spice.Deck("d", ""), Path("run"), _refuse_below(0))
    assert (point.attempt, point.values, point.stepped) == (1, {"x": 2.0}, True)
    spice.choose(point, spice.Deck("d", ""), Path("run"), _refuse_below(2.5))
    assert (point.attempt, point.values, point.stepped) == (2, {"x": 3.0}, False)


def test_choose_fails_when_no_attempt_passes():
    point = spice.Point(4, {}, candidates=_candidates())
    with pytest.raises(spice.SpiceError, match=r"run/deck.sp: point 4: no attempt .*attempt 0: reached by a transient "
                                               r"op; attempt 1 \(reached by stepping\): x = 2.0 .*attempt 2: x = 3.0"):
        spice.choose(point, spice.Deck("d", ""), Path("run"), _refuse_below(5))


# a real one-device deck

ONE_NMOS = stacks.Stack((stacks.StackDevice("nmos_rvt", 2e-8, 1, "vdd", "vss", "vss", "vss"),))


@pytest.fixture(scope="module")
def kit():
    return load_kit()


def _deck(kit, points=((25.0, 0.7),), header=None, orders=None):
    return cells.stack_deck(ONE_NMOS, list(points), header or cells.model_header(kit.model_card("tt")),
                            cells.spice_settings(CONFIG), cells.attempts(CONFIG["spice"]), orders)


def _counting(monkeypatch):
    calls = []
    real = spice.run_in

    def counted(folder, text, init):
        calls.append(folder)
        return real(folder, text, init)

    monkeypatch.setattr(spice, "run_in", counted)
    return calls


def test_second_run_comes_from_the_cache(kit, tmp_path, monkeypatch):
    runner = spice.Runner(tmp_path, kit.osdi_path(), jobs=1)
    first = runner.run(_deck(kit))
    assert first[0].values["@n0[ideff]"] > 0

    def no_ngspice(*args):
        raise AssertionError("the second run started ngspice")

    monkeypatch.setattr(spice, "run_in", no_ngspice)
    again = runner.run(_deck(kit))
    assert [(p.index, p.values, p.stepped, p.attempt) for p in again] == \
           [(p.index, p.values, p.stepped, p.attempt) for p in first]


def test_changed_deck_text_reruns(kit, tmp_path, monkeypatch):
    runner = spice.Runner(tmp_path, kit.osdi_path(), jobs=1)
    calls = _counting(monkeypatch)
    runner.run(_deck(kit))
    runner.run(_deck(kit, points=((26.0, 0.7),)))
    runner.run(_deck(kit))
    assert len(calls) == 2


def test_changed_include_content_changes_the_key_and_reruns(kit, tmp_path, monkeypatch):
    # the deck includes card.pm, which includes inner.pm, which includes the kit's model card
    inner, card = tmp_path / "inner.pm", tmp_path / "card.pm"
    inner.write_text(f'* first\n.include "{kit.model_card("tt")}"\n')
    card.write_text(f'.include "{inner}"\n')
    runner = spice.Runner(tmp_path / "build", kit.osdi_path(), jobs=1)
    version, init = spice.ngspice_version(), runner.spiceinit()
    calls = _counting(monkeypatch)
    deck = _deck(kit, header=f'.include "{card}"')
    before = deck.key(version, init)
    runner.run(deck)
    inner.write_text(f'* second\n.include "{kit.model_card("tt")}"\n')
    assert deck.key(version, init) != before
    runner.run(deck)
    assert len(calls) == 2


def test_a_copy_elsewhere_replays_a_shared_cache(kit, tmp_path, monkeypatch):
    # the same card in two folders: one key, and a runner in another folder that shares the cache
    # starts no ngspice; a card of other content is another key
    first, second, other = tmp_path / "a" / "card.pm", tmp_path / "b" / "card.pm", tmp_path / "c" / "card.pm"
    for path in (first, second, other):
        path.parent.mkdir()
    first.write_text(f'.include "{kit.model_card("tt")}"\n')
    second.write_text(first.read_text())
    other.write_text(f'* other\n.include "{kit.model_card("tt")}"\n')
    version, init = spice.ngspice_version(), spice.Runner(tmp_path, kit.osdi_path()).spiceinit()
    keys = [_deck(kit, header=f'.include "{path}"').key(version, init) for path in (first, second, other)]
    assert keys[0] == keys[1] != keys[2]
    calls = _counting(monkeypatch)
    shared = tmp_path / "shared"
    before = spice.Runner(tmp_path / "one", kit.osdi_path(), jobs=1, cache=shared).run(_deck(kit, header=f'.include "{first}"'))
    after = spice.Runner(tmp_path / "two", kit.osdi_path(), jobs=1, cache=shared).run(_deck(kit, header=f'.include "{second}"'))
    assert len(calls) == 1 and len(list(shared.glob("*.json"))) == 1 and not list(shared.glob("*.tmp"))
    assert after[0].values == before[0].values
    assert not (tmp_path / "one" / "cache").exists()


def test_swapped_includes_change_the_key(kit, tmp_path):
    left, right = tmp_path / "left.pm", tmp_path / "right.pm"
    left.write_text("* left\n")
    right.write_text("* right\n")
    version, init = spice.ngspice_version(), spice.Runner(tmp_path, kit.osdi_path()).spiceinit()
    card = cells.model_header(kit.model_card("tt"))
    one = _deck(kit, header=f'{card}\n.include "{left}"\n.lib "{right}" tt').key(version, init)
    swapped = _deck(kit, header=f'{card}\n.include "{right}"\n.lib "{left}" tt').key(version, init)
    assert one != swapped


def test_missing_include_fails(kit, tmp_path):
    deck = _deck(kit, header=f'.include "{tmp_path / "none.pm"}"')
    with pytest.raises(spice.SpiceError, match="none.pm"):
        spice.Runner(tmp_path, kit.osdi_path(), jobs=1).run(deck)


def test_point_that_fails_its_check_is_not_cached(kit, tmp_path, monkeypatch):
    runner = spice.Runner(tmp_path, kit.osdi_path(), jobs=1)
    calls = _counting(monkeypatch)

    def refuse(deck, point, folder):
        raise spice.SpiceError("refused")

    with pytest.raises(spice.SpiceError, match=r"deck.sp: point 0: no attempt gives a usable solution: attempt 0: refused"):
        runner.run(_deck(kit), refuse)
    assert not list(tmp_path.glob("cache/*.json"))
    # the refused point ran once under each solver setting in turn
    settings = len(cells.attempts(CONFIG["spice"]))
    assert len(calls) == settings
    runner.run(_deck(kit))
    assert len(calls) == settings + 1


def test_cached_points_still_meet_the_check(kit, tmp_path):
    runner = spice.Runner(tmp_path, kit.osdi_path(), jobs=1)
    runner.run(_deck(kit))

    def refuse(deck, point, folder):
        raise spice.SpiceError("refused")

    with pytest.raises(spice.SpiceError, match="refused"):
        runner.run(_deck(kit), refuse)


def test_key_follows_the_osdi_model(kit, tmp_path):
    osdi = tmp_path / "bsimcmg.osdi"
    osdi.write_bytes(kit.osdi_path().read_bytes())
    runner = spice.Runner(tmp_path / "build", osdi, jobs=1)
    version = spice.ngspice_version()
    before = _deck(kit).key(version, runner.spiceinit())
    with open(osdi, "ab") as handle:
        handle.write(b"\0")
    assert _deck(kit).key(version, runner.spiceinit()) != before


def test_a_point_solved_at_a_later_setting_keeps_its_number_and_its_cache(kit, tmp_path, monkeypatch):
    """Staged runs: a point refused under the first setting is run again under the next; it keeps the
    number of the setting that solved it, both runs are cached, and a second run starts no ngspice
    and gives the same point."""
    runner = spice.Runner(tmp_path, kit.osdi_path(), jobs=1)
    calls = _counting(monkeypatch)

    def refuse_the_first(deck, point, folder):
        if point.attempt == 0:
            raise spice.SpiceError("refused under the first setting")

    first = runner.run(_deck(kit, points=((25.0, 0.7), (125.0, 0.77))), refuse_the_first)
    assert [point.attempt for point in first] == [1, 1]
    assert [point.index for point in first] == [0, 1]
    assert len(calls) == 2
    again = runner.run(_deck(kit, points=((25.0, 0.7), (125.0, 0.77))), refuse_the_first)
    assert len(calls) == 2
    assert [(point.attempt, point.values) for point in again] == [(point.attempt, point.values) for point in first]


def _unresolved_below(least):
    def check(deck, point, folder):
        if point.values["x"] < least:
            raise spice.Unresolved(f"x = {point.values['x']} leaves the value open")
    return check


def test_choose_carries_the_first_unresolved_solution_as_its_fallback():
    point = spice.Point(4, {}, candidates=_candidates())
    with pytest.raises(spice.SpiceError, match="leaves the value open") as raised:
        spice.choose(point, spice.Deck("d", ""), Path("run"), _unresolved_below(5))
    assert (raised.value.fallback.attempt, raised.value.fallback.values) == (1, {"x": 2.0})


def test_choose_takes_a_resolved_solution_after_an_unresolved_one():
    point = spice.Point(4, {}, candidates=_candidates())
    spice.choose(point, spice.Deck("d", ""), Path("run"), _unresolved_below(2.5))
    assert (point.attempt, point.values) == (2, {"x": 3.0})


def test_a_failed_attempt_gives_no_fallback():
    point = spice.Point(4, {}, candidates=_candidates())
    with pytest.raises(spice.SpiceError) as raised:
        spice.choose(point, spice.Deck("d", ""), Path("run"), _refuse_below(5))
    assert raised.value.fallback is None


def test_a_point_no_setting_pins_down_keeps_its_first_checked_solution(kit, tmp_path):
    """Every setting is tried; the first solution that passed the checks is kept, not the last."""
    runner = spice.Runner(tmp_path, kit.osdi_path(), jobs=1)
    seen = []

    def never_pinned(deck, point, folder):
        seen.append(point.attempt)
        raise spice.Unresolved("open")

    [point] = runner.run(_deck(kit), never_pinned)
    assert seen == list(range(len(CONFIG["spice"]["attempts"])))
    assert point.attempt == 0 and point.index == 0


def test_a_point_pinned_down_at_a_later_setting_takes_that_one(kit, tmp_path):
    runner = spice.Runner(tmp_path, kit.osdi_path(), jobs=1)

    def pinned_from_the_third(deck, point, folder):
        if point.attempt < 2:
            raise spice.Unresolved("open")

    [point] = runner.run(_deck(kit), pinned_from_the_third)
    assert point.attempt == 2


def test_a_hinted_point_tries_its_hint_first_then_the_list_and_keeps_the_lists_first_checked(kit, tmp_path):
    """A point that no setting pins down tries every setting, its hint first, and keeps the solution
    of the list's first setting that passed the checks, as it would in the list's own order."""
    runner = spice.Runner(tmp_path, kit.osdi_path(), jobs=1)
    count = len(CONFIG["spice"]["attempts"])
    seen = []

    def never_pinned(deck, point, folder):
        seen.append(point.attempt)
        raise spice.Unresolved("open")

    [point] = runner.run(_deck(kit, orders=[cells.hinted_order(3, count)]), never_pinned)
    assert seen == [3] + [number for number in range(count) if number != 3]
    assert (point.attempt, point.settled) == (0, False)


def test_a_hinted_point_pinned_at_its_hint_runs_once(kit, tmp_path):
    runner = spice.Runner(tmp_path, kit.osdi_path(), jobs=1)
    seen = []

    def pinned_at_three(deck, point, folder):
        seen.append(point.attempt)
        if point.attempt != 3:
            raise spice.Unresolved("open")

    [point] = runner.run(_deck(kit, orders=[cells.hinted_order(3, len(CONFIG["spice"]["attempts"]))]), pinned_at_three)
    assert seen == [3] and (point.attempt, point.settled) == (3, True)


def test_points_of_one_deck_follow_their_own_orders(kit, tmp_path):
    """Two points, one hinted at the last setting: each point's kept setting is the first of its own
    order that its check passes."""
    runner = spice.Runner(tmp_path, kit.osdi_path(), jobs=1)
    count = len(CONFIG["spice"]["attempts"])

    def refuse_the_first(deck, point, folder):
        if point.attempt == 0:
            raise spice.SpiceError("refused under the first setting")

    found = runner.run(_deck(kit, points=((25.0, 0.7), (125.0, 0.77)), orders=[cells.hinted_order(None, count),
                                                                                cells.hinted_order(count - 1, count)]),
                       refuse_the_first)
    assert [point.attempt for point in found] == [1, count - 1]


def test_a_chain_gives_each_deck_the_points_of_the_decks_before_it(kit, tmp_path):
    runner = spice.Runner(tmp_path, kit.osdi_path(), jobs=2)
    given = []

    def second(done):
        given.append([[point.attempt for point in deck] for deck in done])
        return _deck(kit, points=((100.0, 0.7),))

    results = runner.run_chains([[lambda done: _deck(kit), second], [lambda done: _deck(kit, points=((50.0, 0.7),))]])
    assert given == [[[0]]]
    assert [len(chain) for chain in results] == [2, 1]


def test_the_runner_takes_as_many_workers_as_it_has_cores(monkeypatch):
    monkeypatch.delenv("FATHOM_JOBS", raising=False)
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {0, 1})
    assert spice.Runner(Path("build"), None).workers() == 2
    monkeypatch.setenv("FATHOM_JOBS", "3")
    assert spice.Runner(Path("build"), None).workers() == 3
    assert spice.Runner(Path("build"), None, jobs=5).workers() == 5


def test_decks_start_longest_first_and_come_back_in_their_order(kit, tmp_path, monkeypatch):
    started = []
    real = spice.run_in

    def recorded(folder, text, init):
        started.append(text.count("@@point") // 2)
        return real(folder, text, init)

    monkeypatch.setattr(spice, "run_in", recorded)
    runner = spice.Runner(tmp_path, kit.osdi_path(), jobs=2)
    decks = [_deck(kit, points=((25.0, 0.7),)), _deck(kit, points=((25.0, 0.7), (50.0, 0.7), (75.0, 0.7))),
             _deck(kit, points=((100.0, 0.7), (125.0, 0.7)))]
    found = runner.run_all(decks)
    assert [len(points) for points in found] == [1, 3, 2]
    assert sorted(started[:2]) == [2, 3] and started[2] == 1
