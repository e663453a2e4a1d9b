import zlib
from pathlib import Path

import pytest

from fathom_leak.kit_bias import StudyError, model

CARD = Path(__file__).parent / "cases" / "kit_bias_model_card.pm"


def test_read_cards():
    cards = model.read_cards(CARD.read_text(), "card")
    assert sorted(cards) == ["nmos_lvt", "nmos_rvt", "pmos_rvt"]
    assert cards["nmos_rvt"]["phig"] == "4.372"
    assert cards["pmos_rvt"]["type"] == "-1"
    assert model.card_release(cards, "card") == "107"


def test_read_cards_garbled():
    with pytest.raises(StudyError, match="not a number"):
        model.read_cards(".model nmos_rvt bsimcmg_va type = 1\n+phig = four\n", "card")
    with pytest.raises(StudyError, match="does not parse"):
        model.read_cards(".model nmos_rvt bsimcmg_va type = 1\n+phig 4.3\n", "card")
    with pytest.raises(StudyError, match="given twice"):
        model.read_cards(".model nmos_rvt bsimcmg_va\n+phig = 4.3 phig = 4.4\n", "card")
    with pytest.raises(StudyError, match="no .model"):
        model.read_cards("* nothing\n", "card")


def test_card_release_missing_or_mixed():
    with pytest.raises(StudyError, match="no version"):
        model.card_release({"nmos_rvt": {"version": "107"}, "pmos_rvt": {}}, "card")
    with pytest.raises(StudyError, match="not one"):
        model.card_release({"nmos_rvt": {"version": "107"}, "pmos_rvt": {"version": "110"}}, "card")


def test_source_release():
    assert model.source_release("// *  BSIM-CMG 111.0.0 released by someone", "va") == "111.0.0"
    with pytest.raises(StudyError):
        model.source_release("// a model", "va")


def test_liberty_tool():
    text = "/* Models written by Liberate 18.1.0.293 from Cadence Design Systems, Inc. on Mon */"
    assert model.liberty_tool(text, "lib") == "Liberate 18.1.0.293"
    with pytest.raises(StudyError):
        model.liberty_tool("library (x) {", "lib")


def test_shifted_card_moves_both_thresholds_down():
    text = model.shifted_card(CARD.read_text(), "rvt", 0.01)
    cards = model.read_cards(text, "shifted")
    assert float(cards["nmos_rvt"]["phig"]) == pytest.approx(4.362)
    assert float(cards["pmos_rvt"]["phig"]) == pytest.approx(4.8208)
    assert cards["nmos_lvt"]["phig"] == "4.307"


def test_shifted_card_missing_model_or_phig():
    with pytest.raises(StudyError, match="holds models"):
        model.shifted_card(CARD.read_text(), "slvt", 0.01)
    with pytest.raises(StudyError, match="no phig"):
        model.shifted_card(".model nmos_rvt bsimcmg_va\n+eta0 = 1\n.model pmos_rvt bsimcmg_va\n+phig = 4.8\n", "rvt", 0.01)


SHIFTS = [-20, -10, 0, 10, 20]
CURVE = [10.0, 20.0, 40.0, 80.0, 160.0]


def test_required_shift_interpolates_in_log():
    assert model.required_shift_mv(SHIFTS, CURVE, 40.0) == pytest.approx(0.0)
    assert model.required_shift_mv(SHIFTS, CURVE, 80.0 * 2 ** 0.5) == pytest.approx(15.0)
    assert model.required_shift_mv(SHIFTS, CURVE, 160.0) == pytest.approx(20.0)
    assert model.required_shift_mv(SHIFTS, CURVE, 160.1) is None
    assert model.required_shift_mv(SHIFTS, CURVE, 9.9) is None


def test_required_shift_bad_curves():
    with pytest.raises(StudyError, match="not increasing"):
        model.required_shift_mv([0, -10], [1.0, 2.0], 1.5)
    with pytest.raises(StudyError, match="do not rise"):
        model.required_shift_mv([0, 10], [2.0, 1.0], 1.5)
    with pytest.raises(StudyError, match="above zero"):
        model.required_shift_mv([0, 10], [0.0, 1.0], 0.5)
    with pytest.raises(StudyError, match="two or more"):
        model.required_shift_mv([0], [1.0], 1.0)
    with pytest.raises(StudyError, match="kit leakage"):
        model.required_shift_mv([0, 10], [1.0, 2.0], 0.0)


def test_best_common_shift_takes_the_worse_state_in_either_order():
    # one state meets its kit at 0 mV, the other at +10 mV
    other = [value / 2 for value in CURVE]
    for curves, kits in (([CURVE, other], [40.0, 40.0]), ([other, CURVE], [40.0, 40.0])):
        shift, worst = model.best_common_shift(SHIFTS, curves, kits)
        # the worse error is the share above or below the kit: equal where 2^(s/10) = 4/3
        assert shift == pytest.approx(10 * 0.41504, abs=0.11)
        assert worst == pytest.approx(1 / 3, rel=1e-2)
    shift, worst = model.best_common_shift(SHIFTS, [CURVE, CURVE], [40.0, 40.0])
    assert shift == pytest.approx(0.0, abs=0.11) and worst < 1e-2
    with pytest.raises(StudyError):
        model.best_common_shift(SHIFTS, [CURVE], [40.0, 40.0])


def test_decide_at_each_limit():
    limit = model.PLAUSIBLE_SHIFT_MV
    assert model.decide(False, [limit, None]) == "not decided"
    assert model.decide(False, [limit + 0.1, None]) == "ruled out"
    assert model.decide(False, [None, -limit - 0.1]) == "ruled out"
    assert model.decide(True, [limit, -limit]) == "supported"
    assert model.decide(True, [limit, limit + 0.1]) == "not decided"
    assert model.decide(False, [1.0, 1.0]) == "not decided"
    with pytest.raises(StudyError):
        model.decide(True, [])


def _pdf(content: bytes) -> bytes:
    stream = zlib.compress(content)
    head = f"%PDF-1.6\n1 0 obj\n<< /Length {len(stream)} /Filter /FlateDecode >>\nstream\n".encode()
    return head + stream + b"\nendstream\nendobj\n"


def test_pdf_text_reads_strings_and_finds_statements():
    text, streams = model.pdf_text(_pdf(b"BT /F1 1 Tf [(Io)-10 (ff)] TJ 0 -2 Td (is 10 nA/um) Tj ET"), "doc")
    assert streams == 1
    assert "Ioff" in text
    assert model.statements(text, model.FIGURE_RE)
    assert not model.statements("Super low threshold adjust mask", model.FIGURE_RE)


def test_pdf_text_unreadable():
    with pytest.raises(StudyError, match="not a PDF"):
        model.pdf_text(b"hello", "doc")
    with pytest.raises(StudyError, match="no text"):
        model.pdf_text(_pdf(b"0 0 1 1 re f"), "doc")


def test_devices_table():
    text = ("## Parameters at 25 C, VD = 0.7 V\n\n| device | VT (V) | S (mV/dec) |\n|---|---|---|\n"
            "| nmos_rvt | 0.2767 | 62.53 |\n| pmos_rvt | 0.2630 | 60.72 |\n\n## Next\n| x | y |\n")
    table = model.devices_table(text, "report")
    assert table["nmos_rvt"]["S (mV/dec)"] == 62.53 and table["pmos_rvt"]["VT (V)"] == 0.263
    with pytest.raises(StudyError, match="no section"):
        model.devices_table("## Other\n", "report")
    with pytest.raises(StudyError, match="not a number"):
        model.devices_table(text.replace("62.53", "n/a"), "report")
    with pytest.raises(StudyError, match="no S"):
        model.devices_table(text.replace("S (mV/dec)", "slope"), "report")
