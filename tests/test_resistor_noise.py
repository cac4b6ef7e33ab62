import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "blocks", "resistor_noise.sp")
OSDI = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi"

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
osdi {OSDI}/psp103.osdi
osdi {OSDI}/r3_cmc.osdi
osdi {OSDI}/mosvar.osdi
"""


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    assert len(found) == 1, f"{name} not printed once:\n{output}"
    return float(found[0])


@pytest.fixture(scope="module")
def output(tmp_path_factory):
    folder = tmp_path_factory.mktemp("resistor_noise")
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", DECK], capture_output=True, text=True, cwd=folder, timeout=300)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert "rror" not in text, text
    return text


@pytest.mark.parametrize("name, nominal", [("rsil", 1e3), ("rppd", 10e3), ("rhigh", 100e3)])
def test_thermal_noise_is_4kt_over_r(output, name, nominal):
    assert figure(output, f"{name}_ohm") == pytest.approx(nominal, rel=0.1)
    assert figure(output, f"{name}_ratio") == pytest.approx(1.0, abs=0.05)
