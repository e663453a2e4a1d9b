"""The netlist candidate's own logic: device comparison, the shorted copy, the documents it reads,
and the rule that gives its verdict."""

import zlib
from pathlib import Path

import pytest

from fathom_leak.kit_bias import StudyError
from fathom_leak.kit_bias import netlist as candidate

CASES = Path(__file__).parent / "cases"
EXTRACTED = CASES / "kit_bias_netlist_extracted.sp"
SCHEMATIC = CASES / "kit_bias_netlist_schematic.cdl"


def devices(path, cell):
    return candidate.devices_of(candidate.read_cell(path, cell))


# device comparison

def test_extracted_and_schematic_match():
    extracted, schematic = devices(EXTRACTED, "NAND2T"), devices(SCHEMATIC, "NAND2T")
    assert (extracted.count, schematic.count) == (4, 4)
    assert extracted.fins == schematic.fins == {"n": 6, "p": 4}
    assert extracted.lengths_nm == schematic.lengths_nm == (20.0,)
    assert candidate.unmatched(extracted, schematic) == (0, 0)


def test_series_order_differs():
    extracted, swapped = devices(EXTRACTED, "NAND2T"), devices(SCHEMATIC, "NAND2SWAPPED")
    assert extracted.fins == swapped.fins
    assert candidate.unmatched(extracted, swapped) == (2, 2)
    assert candidate.unmatched(swapped, extracted) == (2, 2)


def test_fingers_merge():
    split, whole = devices(EXTRACTED, "INVT"), devices(SCHEMATIC, "INVT")
    assert (split.count, whole.count) == (3, 2)
    assert candidate.unmatched(split, whole) == (0, 0)


def test_gate_length_differs():
    longer = devices(SCHEMATIC, "INVLONG")
    assert longer.lengths_nm == (20.0, 24.0)
    assert candidate.unmatched(devices(SCHEMATIC, "INVT"), longer) == (1, 1)


def test_garbled_schematic_fails():
    with pytest.raises(StudyError, match="nfin"):
        candidate.read_cell(CASES / "kit_bias_netlist_garbled.cdl", "INVT")


def test_missing_cell_fails():
    with pytest.raises(StudyError, match="not found"):
        candidate.read_cell(SCHEMATIC, "NOR2T")


# the shorted copy

def test_shorted_copy_keeps_devices_without_resistors(tmp_path):
    extracted = candidate.read_cell(EXTRACTED, "NAND2T")
    text = candidate.shorted_text(extracted)
    assert "PM_" not in text and "\nr" not in text.lower() and "\nc" not in text.lower()
    shorted, _ = candidate.written(tmp_path / "NAND2T.sp", text, "NAND2T")
    assert [d.name for d in shorted.devices] == [d.name for d in extracted.devices]
    assert candidate.unmatched(candidate.devices_of(shorted), candidate.devices_of(extracted)) == (0, 0)
    assert shorted.net_of("N_6_1") == "N_6_1"


# documents

def pdf_with(tmp_path, content: bytes) -> Path:
    path = tmp_path / "rules.pdf"
    path.write_bytes(b"%PDF-1.4\n1 0 obj << /Filter /FlateDecode >>\nstream\n" + zlib.compress(content)
                     + b"\nendstream\nendobj\n")
    return path


def test_pdf_text_and_rule(tmp_path):
    path = pdf_with(tmp_path, b"BT (GATE.W.1 Width Exact horizontal) Tj [(GATE width ) -3 (== 20 nm)] TJ ET")
    assert candidate.rule_nm(candidate.pdf_text(path), "GATE.W.1", "rules") == 20.0


def test_rule_missing_or_twice_fails():
    with pytest.raises(StudyError, match="no value"):
        candidate.rule_nm("FIN.S.1 Spacing == 27 nm", "GATE.W.1", "rules")
    with pytest.raises(StudyError, match="one value"):
        candidate.rule_nm("GATE.W.1 == 20 nm and GATE . W . 1 == 22 nm", "GATE.W.1", "rules")


def test_pdf_without_text_fails(tmp_path):
    garbled = tmp_path / "garbled.pdf"
    garbled.write_bytes(b"%PDF-1.4\nstream\nnot deflated\nendstream\n")
    with pytest.raises(StudyError, match="no text"):
        candidate.pdf_text(garbled)
    with pytest.raises(StudyError, match="not found"):
        candidate.pdf_text(tmp_path / "none.pdf")


def test_lef_layers():
    macro = candidate.lef_macro(CASES / "kit_bias_netlist_cells.lef", "INVT")
    assert candidate.lef_threshold_layers(macro) == ("RVTN", "RVTP")
    assert not candidate.states_fins_or_length(macro)
    assert candidate.states_fins_or_length("each device has 3 fins")
    with pytest.raises(StudyError, match="no MACRO"):
        candidate.lef_macro(CASES / "kit_bias_netlist_cells.lef", "NAND2T")


# figures and the rule

def test_spread_and_relative():
    assert candidate.spread_pct([1.0, -3.0]) == candidate.spread_pct([-3.0, 1.0]) == 4.0
    assert candidate.relative_pct(1.1, 1.0) == pytest.approx(10.0)
    with pytest.raises(StudyError):
        candidate.spread_pct([])
    with pytest.raises(StudyError):
        candidate.relative_pct(1.0, 0.0)


def test_supported_at_half_the_gap():
    assert candidate.judge(-20.0, {"schematic": (-10.0, 30.0)})[0] == "supported"
    assert candidate.judge(-20.0, {"schematic": (-10.02, 30.0)})[0] == "not decided"


def test_ruled_out_at_the_limits():
    assert candidate.judge(-20.0, {"shorted": (-18.0, 1.0)})[0] == "ruled out"
    assert candidate.judge(-20.0, {"shorted": (-18.0, 1.01)})[0] == "not decided"
    assert candidate.judge(-20.0, {"shorted": (-17.98, 0.5)})[0] == "not decided"
    assert candidate.judge(-20.0, {"shorted": (-22.02, 0.5)})[0] == "not decided"


def test_judge_names_the_alternative_in_either_order():
    near, far = ("shorted", (-19.5, 0.2)), ("schematic", (-8.0, 5.0))
    for alternatives in (dict([near, far]), dict([far, near])):
        verdict, sentence = candidate.judge(-20.0, alternatives)
        assert verdict == "supported" and "schematic netlist closes 60%" in sentence
    quiet, moved = ("shorted", (-19.9, 0.1)), ("schematic", (-19.0, 0.9))
    for alternatives in (dict([quiet, moved]), dict([moved, quiet])):
        verdict, sentence = candidate.judge(-20.0, alternatives)
        assert verdict == "ruled out" and "0.900%" in sentence and "5.0% of the gap (the schematic" in sentence


def test_judge_refuses_no_gap_or_no_alternative():
    with pytest.raises(StudyError, match="no low gap"):
        candidate.judge(0.0, {"shorted": (0.0, 0.0)})
    with pytest.raises(StudyError, match="no alternative"):
        candidate.judge(-20.0, {})
