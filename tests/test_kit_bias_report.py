"""The kit-bias report's frame: the Finding's own checks, each candidate's section, and the conclusion
that sorts the candidates by verdict."""

from pathlib import Path

import pytest

from fathom_leak.kit_bias import Finding, StudyError, report


def finding(name: str, verdict: str) -> Finding:
    return Finding(name, f"Is it the {name}?", [f"ran the {name} decks"], ["a", "b"], [["1", "2"]], verdict,
                   f"the {name} figure")


def test_a_finding_with_a_wrong_verdict_a_short_row_or_no_row_fails():
    with pytest.raises(StudyError, match="verdict 'maybe'"):
        finding("netlist", "maybe")
    with pytest.raises(StudyError, match="row's length"):
        Finding("netlist", "?", [], ["a", "b"], [["1"]], "ruled out", "")
    with pytest.raises(StudyError, match="no row"):
        Finding("netlist", "?", [], ["a", "b"], [], "ruled out", "")


def test_sections_and_conclusion():
    found = [finding("Conditions", "not decided"), finding("Netlist", "ruled out"), finding("Model", "supported")]
    text = report.markdown(found, ["| gap |"], Path(__file__).resolve().parent.parent)
    assert text.index("## Conditions") < text.index("## Netlist") < text.index("## Model") < text.index("## Conclusion")
    assert "Verdict: **ruled out**. the Netlist figure" in text
    assert "| supported | Model |" in text and "| ruled out | Netlist |" in text and "| not decided | Conditions |" in text
    assert "Supported by this study's runs: Model." in text


def test_conclusion_without_a_supported_candidate_says_so():
    lines = report.conclusion_lines([finding("Netlist", "ruled out"), finding("Mechanism", "ruled out")])
    assert "| supported | none |" in lines
    assert any(line.startswith("No candidate is supported") for line in lines)


def test_a_study_that_returns_no_finding_fails(monkeypatch):
    class Fake:
        @staticmethod
        def study(root, build):
            return None
    monkeypatch.setattr(report, "CANDIDATES", ("fake",))
    monkeypatch.setattr(report.importlib, "import_module", lambda name: Fake)
    with pytest.raises(StudyError, match="the fake study returned no Finding"):
        report.findings(Path("."), Path("build"))


def test_the_reading_of_all_the_runs_stands_only_under_the_verdicts_it_rests_on():
    verdicts = {"Conditions": "ruled out", "Netlist": "ruled out", "Model": "not decided", "Definition": "ruled out",
                "Mechanism": "ruled out"}
    lines = report.conclusion_lines([finding(name, verdict) for name, verdict in verdicts.items()])
    assert any(line.startswith("What the runs show, taken together.") for line in lines)
    for name in verdicts:
        changed = [finding(other, "supported" if other == name else verdict) for other, verdict in verdicts.items()]
        assert not any(line.startswith("What the runs show") for line in report.conclusion_lines(changed)), name


def test_a_bar_inside_a_cell_is_escaped():
    text = "\n".join(report.table_lines(Finding("x", "?", [], ["median |error| (%)"], [["|a|"]], "ruled out", "")))
    assert "median \\|error\\| (%)" in text and "| \\|a\\| |" in text


def test_kit_paths_are_shown_under_their_variables(monkeypatch):
    from fathom_leak.kit_bias import shown
    monkeypatch.setenv("PDK_ROOT", "/kits/pdk/")
    monkeypatch.setenv("FLOW_HOME", "/kits/flow")
    assert shown(Path("/kits/pdk/asap7/netlist/a.sp")) == "$PDK_ROOT/asap7/netlist/a.sp"
    assert shown("/kits/flow/platforms/asap7/lef/b.lef") == "$FLOW_HOME/platforms/asap7/lef/b.lef"
    assert shown("/kits/pdkother/c.sp") == "/kits/pdkother/c.sp"
