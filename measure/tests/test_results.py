"""Tests of the results tables"""

import json

import pytest

from measure import results

FRONT = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply at reset release on a 100 us ramp to 1.0 V | at least 0.7, at most 0.95 | 0.79718 | V | fast | 0.79718 | 0.84841 | met on the schematic |
| Reflection change \\|G1-G0\\| referred to 300 ohm at -10 dBm | at least 0.6 | 0.97615 |  | fast | 0.97615 | 1.0776 | met on the schematic |
"""
CORE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Current delivered by the drawn core | at least 2 | 8.49 | uA | slow | 8.49 | 13.09 | met after extraction |
"""


def make_run(root, front=FRONT, core=CORE, verdicts=("OPEN", "PASS")):
    for name, text, verdict in zip(results.CONFIGURATIONS, (front, core), verdicts):
        folder = root / name
        (folder / "spec").mkdir(parents=True)
        if text is not None:
            (folder / "spec" / "table.md").write_text(text)
        (folder / "report.json").write_text(json.dumps({"verdict": verdict}))
    return root


def test_both_tables_and_verdicts_with_the_commit(tmp_path):
    lines = results.section(make_run(tmp_path), "abc1234", markdown=True)
    text = "\n".join(lines)
    assert "commit abc1234" in text
    assert "`signoff run signoff/frontend.toml` ended SIGNOFF OPEN:" in text
    assert "`signoff run signoff/rectifier_core.toml` ended SIGNOFF PASS:" in text
    assert text.index("0.79718") < text.index("8.49")
    assert "\\|G1-G0\\|" in text


def test_literal_block_in_restructuredtext(tmp_path):
    lines = results.section(make_run(tmp_path), "abc1234", markdown=False)
    assert "``signoff run signoff/frontend.toml`` ended SIGNOFF OPEN::" in lines
    assert "    | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |" in lines


def test_replaced_between_markers_only(tmp_path):
    text = "# Doc\n\nbefore\n<!-- a -->\nold table\n<!-- b -->\nafter\n"
    replaced = results.replace(text, "<!-- a -->", "<!-- b -->", ["new table"])
    assert "old table" not in replaced
    assert replaced.startswith("# Doc\n\nbefore\n<!-- a -->\n\nnew table\n\n<!-- b -->\nafter")


def test_missing_or_doubled_markers_fail():
    with pytest.raises(SystemExit):
        results.replace("no markers here", "<!-- a -->", "<!-- b -->", ["x"])
    with pytest.raises(SystemExit):
        results.replace("<!-- b --> <!-- a -->", "<!-- a -->", "<!-- b -->", ["x"])
    with pytest.raises(SystemExit):
        results.replace("<!-- a --> <!-- a --> <!-- b -->", "<!-- a -->", "<!-- b -->", ["x"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        results.section(make_run(tmp_path, core=None), "abc1234", True)


def test_garbled_table_fails(tmp_path):
    garbled = FRONT.replace("| 0.79718 | V | fast |", "| 0.79718 V fast |")
    with pytest.raises(SystemExit):
        results.section(make_run(tmp_path, front=garbled), "abc1234", True)
    with pytest.raises(SystemExit):
        results.section(make_run(tmp_path / "other", front="not a table\n"), "abc1234", True)


def test_missing_verdict_fails(tmp_path):
    root = make_run(tmp_path)
    (root / "frontend" / "report.json").write_text(json.dumps({"name": "frontend"}))
    with pytest.raises(SystemExit):
        results.section(root, "abc1234", True)
