import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tests" / "controller" / "run.sh"
BUILD_COSIM = ROOT / "scripts" / "build_cosim.sh"
DECK = ROOT / "benches" / "blocks" / "controller_cosim.sp"
CASES = 15

OSDI = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi")
SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
osdi {OSDI}/psp103.osdi
osdi {OSDI}/r3_cmc.osdi
osdi {OSDI}/mosvar.osdi
"""

LIGHT = "xlight light inj_n inj_p vdd 0 sg13g2_nor2b_1"
DECISION = "xdecision slice clk light rst_n vdd 0 sg13g2_dfrbpq_1"


def test_controller_testbench(tmp_path):
    result = subprocess.run(
        ["bash", str(RUNNER), str(tmp_path)],
        capture_output=True,
        text=True,
        timeout=300,
    )
    print(result.stdout)
    print(result.stderr)
    assert result.returncode == 0

    lines = result.stdout.strip().splitlines()
    assert lines, "testbench printed nothing"
    summary = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1])
    assert summary, f"last line is not a summary: {lines[-1]!r}"
    assert int(summary.group(2)) == 0
    assert int(summary.group(1)) == CASES
    assert sum(line.startswith("PASS ") for line in lines) == CASES


def run_deck(tmp_path, replace=None, build=True):
    """Runs the d_cosim deck with $ROOT pointing at tmp_path and returns (status, figures)."""
    if build:
        subprocess.run(
            ["bash", str(BUILD_COSIM), str(tmp_path / "build" / "cosim")],
            check=True,
            timeout=120,
        )
    deck = DECK.read_text().replace("$ROOT", str(tmp_path))
    for old, new in (replace or {}).items():
        assert old in deck, f"deck has no line {old!r}"
        deck = deck.replace(old, new)
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(SPICEINIT)

    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"],
        cwd=tmp_path,
        capture_output=True,
        text=True,
        timeout=600,
    )
    (tmp_path / "deck.log").write_text(result.stdout + result.stderr)
    figures = {
        name: int(value)
        for name, value in re.findall(r"^(errors|bits|ones|sign_error) = (\d+)$", result.stdout, re.M)
    }
    return result.returncode, figures


@pytest.mark.parametrize(
    "replace, expected",
    [
        (None, {"errors": 0, "bits": 127, "ones": 64, "sign_error": 0}),
        (
            {LIGHT: "xlight light inj_p inj_n vdd 0 sg13g2_nor2b_1"},
            {"errors": 127, "bits": 127, "ones": 63, "sign_error": 1},
        ),
        (
            {DECISION: "xdecision slice clk 0 rst_n vdd 0 sg13g2_dfrbpq_1"},
            {"errors": 64, "bits": 127, "ones": 0, "sign_error": 1},
        ),
    ],
    ids=["correct", "inverted", "stuck_low"],
)
def test_cosim_deck(tmp_path, replace, expected):
    status, figures = run_deck(tmp_path, replace)
    assert status == 0
    assert figures == expected


def test_cosim_deck_without_vvp_fails(tmp_path):
    status, figures = run_deck(tmp_path, build=False)
    assert status != 0
    assert figures == {}
