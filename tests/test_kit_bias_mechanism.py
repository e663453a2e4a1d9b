"""The mechanism candidate of the kit-bias study: the pairing of entries with shares, the groups, the
fit of the error in the GIDL and gate share, and the verdict's rule."""

import math

import pytest

from fathom_leak import kit_compare
from fathom_leak.kit_bias import StudyError, mechanism


def shares(channel: float, gidl: float = 0.0, gate: float = 0.0) -> dict:
    return {"channel": channel, "gidl_gisl": gidl, "gate": gate, "junction": 1.0 - channel - gidl - gate}


def entry(when: str, ours_pw: float, kit_pw: float, cell: str = "INVx1_ASAP7_75t_R") -> kit_compare.Entry:
    return kit_compare.Entry(cell, "R", when, ours_pw, kit_pw)


def test_pairing_leaves_out_the_cell_entry_and_fails_on_a_state_without_shares():
    found = mechanism.paired([entry("A", 7.0, 10.0), entry(kit_compare.CELL_ENTRY, 8.0, 10.0)],
                             {("INVx1_ASAP7_75t_R", "A"): shares(1.0)})
    assert found == [(pytest.approx(-30.0), shares(1.0))]
    with pytest.raises(StudyError, match=r"\[!A\]: no mechanism shares"):
        mechanism.paired([entry("!A", 7.0, 10.0)], {("INVx1_ASAP7_75t_R", "A"): shares(1.0)})
    with pytest.raises(StudyError, match="no state entry"):
        mechanism.paired([entry(kit_compare.CELL_ENTRY, 8.0, 10.0)], {})


def test_groups_at_their_limits():
    pairs = [(-30.0, shares(0.95)), (-31.0, shares(0.9499, 0.05)), (-32.0, shares(0.80, 0.15, 0.05)),
             (-33.0, shares(0.81, 0.1899))]
    channel, other = mechanism.groups(pairs)
    assert channel == [-30.0]
    assert other == [-32.0]


def test_share_fit_recovers_levels_and_slope():
    """log10(ours / kit) = level(flavour) - 0.2 x share: at the largest share, 0.5, the state reads
    10^-0.1 of a share-free one."""
    levels = {"R": math.log10(0.8), "L": math.log10(0.6)}
    groups = {flavour: [(100 * (10 ** (level - 0.2 * share) - 1), shares(1.0 - share, share * 0.75, share * 0.25))
                        for share in (0.0, 0.1, 0.3, 0.5)] for flavour, level in levels.items()}
    found, moved, widest = mechanism.share_fit(groups)
    assert found == {"R": pytest.approx(-20.0), "L": pytest.approx(-40.0)}
    assert widest == pytest.approx(0.5)
    assert moved == pytest.approx(100 * (10 ** -0.1 - 1))


def test_share_fit_needs_enough_states_and_levels_above_zero():
    with pytest.raises(StudyError, match="needs 3 states or more"):
        mechanism.share_fit({"R": [(-30.0, shares(1.0))]})
    with pytest.raises(StudyError, match="not above zero"):
        mechanism.share_fit({"R": [(-100.0, shares(1.0)), (-30.0, shares(0.9, 0.1)), (-20.0, shares(0.8, 0.2))]})


@pytest.mark.parametrize("fits, expected", [
    ([(-30.0, -20.0)], "ruled out"),                  # two thirds exactly
    ([(-30.0, -19.99)], "not decided"),               # just under two thirds
    ([(-30.0, -9.99)], "supported"),                  # just under a third
    ([(-30.0, -10.0)], "not decided"),                # a third exactly
    ([(-30.0, -30.0), (-30.0, -5.0)], "not decided"),  # one flavour each way, in both orders
    ([(-30.0, -5.0), (-30.0, -30.0)], "not decided"),
])
def test_verdict_at_its_limits(fits, expected):
    assert mechanism.verdict(fits) == expected


def test_verdict_without_fits_fails():
    with pytest.raises(StudyError, match="no corner"):
        mechanism.verdict([])
