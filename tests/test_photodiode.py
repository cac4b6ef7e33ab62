import math
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "blocks", "photodiode_fit.sp")
MODEL = os.path.join(ROOT, "benches", "models", "photodiode.spice")
INSTANCE = "xpd opt pd vpd photodiode"

# ngspice's own constants, 27 C
BOLTZMANN = 1.38064852e-23
KELVIN = 300.15


def ngspice(folder, deck_path):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True,
                            cwd=folder, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return output


def figure(output, name):
    found = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    assert len(found) == 1, f"{name} not printed once:\n{output}"
    return float(found[0])


def variant(folder, instance=INSTANCE, model=MODEL):
    with open(DECK) as handle:
        text = handle.read()
    assert INSTANCE + "\n" in text
    text = text.replace(".include ../models/photodiode.spice", f".include {model}")
    text = text.replace(INSTANCE + "\n", instance + "\n")
    path = folder / "photodiode_fit.sp"
    path.write_text(text)
    return path


def test_fit_and_responsivity(tmp_path):
    output = ngspice(tmp_path, DECK)
    assert "rror" not in output
    assert figure(output, "f3db_ghz") == pytest.approx(4.70, rel=0.01)
    assert figure(output, "resp_a_per_w") == pytest.approx(0.05, rel=1e-6)


def test_refit_for_rs_250(tmp_path):
    output = ngspice(tmp_path, variant(tmp_path, INSTANCE + " rs=250 ctr=19.490f"))
    assert figure(output, "f3db_ghz") == pytest.approx(4.70, rel=0.01)
    assert figure(output, "resp_a_per_w") == pytest.approx(0.05, rel=1e-6)


def test_rs_250_without_refit_misses(tmp_path):
    output = ngspice(tmp_path, variant(tmp_path, INSTANCE + " rs=250"))
    assert figure(output, "f3db_ghz") < 4.70 * 0.95


def test_missing_model_prints_no_figure(tmp_path):
    path = variant(tmp_path, model=str(tmp_path / "nokit" / "photodiode.spice"))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=300)
    with pytest.raises(AssertionError):
        figure(result.stdout + result.stderr, "f3db_ghz")


NOISE_DECK = """* photodiode noise into 50 ohm
.include {model}
vopt opt 0 dc 0.5 ac 1
vbias vpd 0 10.7
xpd opt pd vpd photodiode
rload pd 0 50
xdark 0 pd_dark vbias_dark photodiode
vbias_dark vbias_dark 0 10.7
rdark pd_dark 0 50
.control
set numdgt=8
op
print v(pd_dark) v(pd)
noise v(pd) vopt lin 2 1meg 20g
setplot noise1
print onoise_spectrum
.endc
.end
"""


def expected_noise(frequency, rs_noisy=True, rs=100.0, cj=80e-15, load=50.0):
    """Noise at pd from the load and Rs only, Rtr being silent."""
    capacitor = 1 / (2j * math.pi * frequency * cj)
    branch = capacitor + rs
    total = branch + load
    four_kt = 4 * BOLTZMANN * KELVIN
    from_load = four_kt * load * abs(branch / total) ** 2
    from_rs = four_kt * rs * abs(load / total) ** 2 if rs_noisy else 0.0
    return math.sqrt(from_load + from_rs)


def test_noise_comes_from_rs_and_not_rtr(tmp_path):
    path = tmp_path / "noise.sp"
    path.write_text(NOISE_DECK.format(model=MODEL))
    output = ngspice(tmp_path, path)
    assert "rror" not in output

    # 0.5 mW pushes 25 uA out of pd, and the dark dummy gives nothing
    assert figure(output, r"v\(pd\)") == pytest.approx(25e-6 * 50, rel=1e-6)
    assert abs(figure(output, r"v\(pd_dark\)")) < 1e-12

    rows = re.findall(r"^\d+\s+(\S+)\s+(\S+)\s*$", output, re.MULTILINE)
    spectrum = {float(frequency): float(value) for frequency, value in rows}
    assert sorted(spectrum) == [1e6, 20e9]
    # a noisy Rtr would add 2.4% at 1 MHz, and a silent Rs would remove 12% at 20 GHz
    assert spectrum[1e6] == pytest.approx(expected_noise(1e6), rel=0.005)
    assert spectrum[20e9] == pytest.approx(expected_noise(20e9), rel=0.01)
    assert expected_noise(20e9) / expected_noise(20e9, rs_noisy=False) > 1.1
    assert math.hypot(expected_noise(1e6), 50 * math.sqrt(4 * BOLTZMANN * KELVIN / 1e3)) > 1.02 * expected_noise(1e6)
