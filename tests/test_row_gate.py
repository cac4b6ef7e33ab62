import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "row_gate.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import row_gate  # noqa: E402

CONFIG = "tests/cases/row_gate/rows.toml"
PENDING = "tests/cases/row_gate/pending"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
LINES = {
    "bandwidth": "| chain bandwidth | at least 5 | 4.15 | GHz | ss_hot | 4.15 | 4.75 | {} |",
    "bandwidth_stretch": "| chain bandwidth at typical | at least 6 | 4.61 | GHz | tt | 4.61 | 4.61 | {} (stretch) |",
    "la_gain": "| limiting amplifier gain | at least 24 | 21.2 | dB | ff_hot | 21.2 | 27.1 | {} |",
}


def table(tmp_path, statuses, order=None, extra=""):
    names = order or list(statuses)
    body = "\n".join(LINES[name].format(statuses[name]) for name in names)
    path = tmp_path / "table.md"
    path.write_text(HEADER + body + "\n" + extra)
    return str(path)


def run(path):
    return subprocess.run([sys.executable, SCRIPT, "table", path, "--config", CONFIG, "--pending", PENDING],
                          capture_output=True, text=True, cwd=ROOT)


def test_missed_pending_and_stretch_rows_pass(tmp_path):
    result = run(table(tmp_path, {"bandwidth": "missed on the schematic", "bandwidth_stretch": "missed on the schematic",
                                  "la_gain": "met on the schematic"}))
    assert result.returncode == 0, result.stderr
    assert "bandwidth: missed on the schematic (pending)" in result.stdout


@pytest.mark.parametrize("order", [["bandwidth", "la_gain", "bandwidth_stretch"],
                                   ["la_gain", "bandwidth_stretch", "bandwidth"]])
def test_missed_row_not_pending_fails_in_either_order(tmp_path, order):
    statuses = {"bandwidth": "met", "bandwidth_stretch": "met", "la_gain": "missed on the schematic"}
    result = run(table(tmp_path, statuses, order))
    assert result.returncode == 1
    assert "la_gain: missed on the schematic, and not in" in result.stderr
    assert "bandwidth:" not in result.stderr


def test_row_left_out_of_the_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEADER + LINES["la_gain"].format("met") + "\n" + LINES["bandwidth"].format("met") + "\n")
    result = run(str(path))
    assert result.returncode == 1
    assert "bandwidth_stretch: not in the table" in result.stderr


def test_row_twice_fails(tmp_path):
    statuses = {"bandwidth": "met", "bandwidth_stretch": "met", "la_gain": "met"}
    result = run(table(tmp_path, statuses, extra=LINES["la_gain"].format("met") + "\n"))
    assert result.returncode == 2
    assert "appears twice" in result.stderr


@pytest.mark.parametrize("line, words", [
    ("| chain bandwidth | at least 5 | 4.15 | GHz | ss_hot | 4.15 | met |", "expected 8 columns"),
    ("| somebody else's row | at least 5 | 4.15 | GHz | ss_hot | 4.15 | 4.75 | met |", "is about"),
    ("| chain bandwidth | at least 5 | 4.15 | GHz | ss_hot | 4.15 | 4.75 | passed |", "unreadable status"),
])
def test_garbled_table_fails(tmp_path, line, words):
    path = tmp_path / "table.md"
    path.write_text(HEADER + line + "\n")
    result = run(str(path))
    assert result.returncode == 2
    assert words in result.stderr


def test_missing_or_foreign_table_fails(tmp_path):
    assert run(str(tmp_path / "none.md")).returncode == 2
    (tmp_path / "other.md").write_text("# a note\n\nnothing here\n")
    result = run(str(tmp_path / "other.md"))
    assert result.returncode == 2
    assert "not a signoff row table" in result.stderr


SIM = """la_ac tt: la_gain_db=25.1, la_bw_ghz=3.25
row la_gain, {} on the schematic: 21.2 dB (at least 24) at ff_hot; 5 values from 21.2 to 27.1
row la_low_corner, {} on the schematic: 0.33 MHz (at most 0.4) at ff_hot
Not a sign-off.
"""


@pytest.mark.parametrize("gain, corner, expected", [("missed", "met", True), ("met", "missed", False),
                                                    ("met", "met", False)])
def test_sim_status_of_one_row(gain, corner, expected):
    assert row_gate.sim_missed(SIM.format(gain, corner), "la_gain") is expected
    assert row_gate.sim_missed(SIM.format(gain, corner), "la_low_corner") is (corner == "missed")


def test_sim_without_the_row_fails():
    with pytest.raises(row_gate.GateError, match="no status for row la_swing"):
        row_gate.sim_missed(SIM.format("met", "met"), "la_swing")
    with pytest.raises(row_gate.GateError):
        row_gate.sim_missed("row la_gainx, missed on the schematic\n", "la_gain")
