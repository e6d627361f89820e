# ----------------------------------------------------------------------------
# test_inductor.py
# Tank coil model: inductance, Q and its temperature law
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "spice", "inductor_ct.spice")
FREQUENCY = 5.3e9

DECK = """inductor_ct at one temperature
.include {model}
.temp {temp}
XONE   A B 0 inductor_ct cend=0
XPAIR  AI BI AQ BQ 0 inductor_ct_pair cend=0 kc={kc}
VONE   A B dc 0 ac 1
VI     AI BI dc 0 ac 1
RQ     AQ BQ 1g
.control
ac lin 1 {frequency} {frequency}
let z = 1 / (-i(vone))
let zpair = 1 / (-i(vi))
let l_nh = imag(z) / (2 * pi * {frequency}) * 1e9
let q = imag(z) / real(z)
let q_pair = imag(zpair) / real(zpair)
let coupled = mag(v(aq) - v(bq))
echo "l_nh = $&l_nh"
echo "q = $&q"
echo "q_pair = $&q_pair"
echo "coupled = $&coupled"
.endc
.end
"""


def run_coil(tmp_path, temp, kc=2.5e-4):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / f"coil_{temp}.sp"
    deck.write_text(DECK.format(model=MODEL, temp=temp, kc=kc, frequency=FREQUENCY))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    if set(values) != {"l_nh", "q", "q_pair", "coupled"}:
        pytest.fail(f"ngspice printed no figures:\n{result.stdout}\n{result.stderr}")
    return {name: float(value) for name, value in values.items()}


# ---------------------------------------------------------------- inductance and Q
@pytest.mark.parametrize("temp", [-20, 27])
def test_q_is_12_at_and_below_27c(tmp_path, temp):
    coil = run_coil(tmp_path, temp)
    assert coil["l_nh"] == pytest.approx(1.2, rel=1e-3)
    assert coil["q"] == pytest.approx(12.0, rel=1e-3)
    assert coil["q_pair"] == pytest.approx(12.0, rel=1e-3)


def test_q_falls_with_aluminium_above_27c(tmp_path):
    coil = run_coil(tmp_path, 85)
    assert coil["q"] == pytest.approx(12.0 / (1 + 3.5e-3 * 58), rel=1e-3)
    assert coil["l_nh"] == pytest.approx(1.2, rel=1e-3)


# ---------------------------------------------------------------- coupling between the coils
def test_coils_couple_by_kc(tmp_path):
    # Open-circuit voltage on the Q coil per volt on the I coil is about kc
    weak = run_coil(tmp_path, 27, kc=2.5e-4)["coupled"]
    strong = run_coil(tmp_path, 27, kc=5e-4)["coupled"]
    assert weak == pytest.approx(2.5e-4, rel=0.05)
    assert strong == pytest.approx(2 * weak, rel=0.01)
