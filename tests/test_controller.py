import re
import subprocess
from pathlib import Path

RUNNER = Path(__file__).parent / "controller" / "run.sh"
CASES = 15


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
