"""Channel-connected components, stacks per state, and their canonical keys."""

import os
from pathlib import Path

import pytest

from fathom_leak import logic, stacks
from fathom_leak.netlist import read_cell
from fathom_leak.stacks import Stack, StackDevice


def _key(devices):
    form, _, _ = stacks.canonical(list(devices))
    return Stack(form).key


def _nmos(drain, gate, source, nfin=3):
    return StackDevice("nmos_rvt", 2e-8, nfin, drain, gate, source, "vss")


# A three-high NMOS stack, all off, between vdd (the output at 1) and vss.
THREE_HIGH = [_nmos("vdd", "vss", "N_7_1"), _nmos("N_7_1", "vss", "N_8_1"), _nmos("N_8_1", "vss", "vss")]


def test_same_stack_with_other_node_names_and_order_has_one_key():
    renamed = [_nmos("N_8_1", "vss", "vss"), _nmos("vdd", "vss", "q"), _nmos("q", "vss", "N_8_1")]
    assert _key(renamed) == _key(THREE_HIGH)
    # the names are chosen so that sorting them puts the nodes in the other order
    swapped = [_nmos("vdd", "vss", "b"), _nmos("b", "vss", "a"), _nmos("a", "vss", "vss")]
    assert _key(swapped) == _key(THREE_HIGH)


def test_one_fin_more_gives_another_key():
    wider = [THREE_HIGH[0], _nmos("N_7_1", "vss", "N_8_1", nfin=4), THREE_HIGH[2]]
    assert _key(wider) != _key(THREE_HIGH)


def test_source_and_drain_swapped_gives_another_key():
    flipped = [THREE_HIGH[0], _nmos("N_8_1", "vss", "N_7_1"), THREE_HIGH[2]]
    assert _key(flipped) != _key(THREE_HIGH)
    assert _key([_nmos("vdd", "vss", "vss")]) != _key([_nmos("vss", "vss", "vdd")])


def test_canonical_keeps_the_device_order_it_used():
    form, positions, rename = stacks.canonical(THREE_HIGH)
    for device, position in zip(form, positions):
        original = THREE_HIGH[position]
        assert (device.model, device.nfin, device.gate) == (original.model, original.nfin, original.gate)
        assert (device.drain, device.source) == (rename[original.drain], rename[original.source])


@pytest.mark.parametrize("polarity, passes, blocks", [("n", 0, 1), ("p", 1, 0)])
def test_strong_levels(polarity, passes, blocks):
    held = {"r": passes}
    assert stacks.strong_levels(held, [("r", "x", polarity)]) == {"r": passes, "x": passes}
    assert stacks.strong_levels(held, [("x", "r", polarity)]) == {"r": passes, "x": passes}
    held = {"r": blocks}
    assert stacks.strong_levels(held, [("r", "x", polarity)]) == {"r": blocks}


def test_internal_levels_are_strong_and_weak_levels_are_not():
    # an on NMOS lifts n0 from vdd only weakly; an on NMOS to vss holds n1 strongly
    lifted = Stack((_nmos("vdd", "vdd", "n0"), _nmos("n0", "vss", "vss")))
    assert lifted.internal_levels() == {}
    assert lifted.weak_levels() == {"n0": 1}
    held = Stack((_nmos("vdd", "vss", "n1"), _nmos("n1", "vdd", "vss")))
    assert held.internal_levels() == {"n1": 0}


NETLIST = Path(os.environ["PDK_ROOT"]) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"


@pytest.fixture(scope="module")
def nand3():
    return read_cell(NETLIST, "NAND3xp33_ASAP7_75t_R")


@pytest.fixture(scope="module")
def bufx8():
    return read_cell(NETLIST, "BUFx8_ASAP7_75t_R")


def _uses(cell):
    return {logic.state_when(state): stacks.stacks_of_state(cell, logic.evaluate(cell, state))
            for state in logic.states(cell)}


def test_ccc_counts(nand3, bufx8):
    assert len(stacks.cccs(nand3)) == 1
    assert len(stacks.cccs(bufx8)) == 2
    # BUFx8's first stage drives the second; each stage is one CCC
    assert [len(group) for group in stacks.cccs(bufx8)] == [4, 16]


@pytest.mark.parametrize("name", ["nand3", "bufx8"])
def test_every_device_in_exactly_one_stack_per_state(name, request):
    cell = request.getfixturevalue(name)
    everyone = sorted(device.name for device in cell.devices)
    for when, uses in _uses(cell).items():
        placed = sorted(device for use in uses for device in use.device_names)
        assert placed == everyone, when
        for use in uses:
            assert len(use.device_names) == len(use.stack.devices)


def test_nand3_all_low_has_an_off_stack_with_two_internal_nodes_and_an_on_stack(nand3):
    uses = _uses(nand3)["!A & !B & !C"]
    roles = {use.role: use for use in uses}
    assert sorted(roles) == ["off", "on"] and len(uses) == 2
    off, on = roles["off"], roles["on"]
    assert len(off.stack.internal_nodes) == 2
    assert {d.model for d in off.stack.devices} == {"nmos_rvt"}
    assert all(d.gate == "vss" for d in off.stack.devices)
    assert sorted(net for _, net in off.internal_nets) == sorted(
        net for net, value in logic.evaluate(nand3, {"A": 0, "B": 0, "C": 0}).items() if value is None)
    assert {d.model for d in on.stack.devices} == {"pmos_rvt"} and len(on.stack.devices) == 3
    assert on.stack.internal_nodes == ()


def test_all_high_swaps_the_roles(nand3):
    roles = {use.role: use for use in _uses(nand3)["A & B & C"]}
    assert {d.model for d in roles["on"].stack.devices} == {"nmos_rvt"}
    assert {d.model for d in roles["off"].stack.devices} == {"pmos_rvt"}


def test_keys_recur_across_states_exactly_where_the_forms_agree(nand3):
    uses = [use for state_uses in _uses(nand3).values() for use in state_uses]
    for a in uses:
        for b in uses:
            assert (a.stack.key == b.stack.key) == (a.stack.devices == b.stack.devices)
    by_state = _uses(nand3)
    one_high = ["!A & !B & C", "!A & B & !C", "A & !B & !C"]
    # the pull-up network with one PMOS off looks the same whichever input is high: one key
    pull_up = {next(u for u in by_state[when] if u.role == "on").stack.key for when in one_high}
    assert len(pull_up) == 1
    # the pull-down with one NMOS on differs by where in the series the on device sits
    pull_down = {next(u for u in by_state[when] if u.role == "off").stack.key for when in one_high}
    assert len(pull_down) == 3


def test_output_at_no_rail_is_an_error(nand3):
    values = logic.evaluate(nand3, {"A": 1, "B": 1, "C": 1})
    values[nand3.net_of("Y")] = None
    with pytest.raises(stacks.StackError, match="output net Y .* at no rail"):
        stacks.stacks_of_state(nand3, values)


def test_the_canonical_search_writes_a_device_as_its_repr():
    device = stacks.StackDevice("pmos_lvt", 2e-08, 2, "n3", "vss", "vdd", "n1")
    assert stacks.device_text(device, "n0", "vdd", "n2") == repr(stacks.StackDevice("pmos_lvt", 2e-08, 2, "n0", "vss", "vdd", "n2"))


def test_the_canonical_form_is_the_same_whatever_the_order_and_names_of_the_devices():
    first = [stacks.StackDevice("nmos_rvt", 2e-08, 1, "x", "vss", "y", "vss"),
             stacks.StackDevice("nmos_rvt", 2e-08, 1, "y", "vdd", "vss", "vss")]
    second = [stacks.StackDevice("nmos_rvt", 2e-08, 1, "b", "vdd", "vss", "vss"),
              stacks.StackDevice("nmos_rvt", 2e-08, 1, "a", "vss", "b", "vss")]
    assert stacks.canonical(first)[0] == stacks.canonical(second)[0]
    assert [first[index] for index in stacks.canonical(first)[1]][0].drain == "y"
