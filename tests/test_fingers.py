# ----------------------------------------------------------------------------
# test_fingers.py
# Tests of the finger merge of the extracted core
# ----------------------------------------------------------------------------

import io
import os
import sys

import pytest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "fingers")
sys.path.insert(0, ROOT)

from modquad import fingers  # noqa: E402


def merged(name):
    out = io.StringIO()
    devices, dummies = fingers.merge(os.path.join(CASES, name), os.path.join(CASES, "schematic.spice"), out)
    return devices, dummies, out.getvalue().splitlines()


def mos_lines(lines):
    return [line for line in lines if "sg13_lv_nmos" in line]


def values(line):
    return {k: fingers.number(v) for k, v in (t.split("=") for t in line.split() if "=" in t)}


def test_pair_splits_as_the_schematic():
    devices, dummies, lines = merged("extracted.spice")
    assert devices == 3
    assert dummies == 1
    pair = [line for line in mos_lines(lines) if "l=0.2u" in line]
    assert len(pair) == 2
    for line in pair:
        v = values(line)
        assert v["w"] == pytest.approx(36e-6)
        assert v["ng"] == 2
        assert line.split()[1:4] == ["P", "IN", "xleaf_x"]


def test_junction_areas_follow_their_nets():
    _, _, lines = merged("extracted.spice")
    pair = values([line for line in mos_lines(lines) if "l=0.2u" in line][0])
    # P collects 2 pF2 from X0 and X2 (ad) and 2 pF2 from X1 and X3 (as): 8p over 2 devices
    assert pair["ad"] == pytest.approx(4e-12)
    assert pair["as"] == pytest.approx(2e-12)
    assert pair["pd"] == pytest.approx(20e-6)
    assert pair["ps"] == pytest.approx(10e-6)


def test_single_device_keeps_all_fingers():
    _, _, lines = merged("extracted.spice")
    tail = [line for line in mos_lines(lines) if "l=1u" in line]
    assert len(tail) == 1
    v = values(tail[0])
    assert v["w"] == pytest.approx(12e-6)
    assert v["ng"] == 4


def test_other_elements_are_kept():
    _, _, lines = merged("extracted.spice")
    assert any(line.startswith("X9 P IN cap_cmim") for line in lines)
    assert any(line.startswith("Cw0 P VSS") for line in lines)
    assert not any("VSS VSS VSS VSS" in line for line in lines)
    assert lines[-1] == ".ends top"


def test_floating_metal_is_folded():
    _, _, lines = merged("floating.spice")
    assert not any("net_pad" in line for line in lines)
    assert any(line.startswith("Cw0 P VSS") for line in lines)
    assert any(line.startswith("Cw3 net_end VSS") for line in lines)
    assert any(line.startswith("X10 P net_end VSS rppd") for line in lines)
    folded = [line.split() for line in lines if line.startswith("Cf")]
    # 20 aF to P and 90 aF to VSS in series
    assert len(folded) == 1 and folded[0][1:3] == ["P", "VSS"]
    assert fingers.number(folded[0][3]) == pytest.approx(20e-18 * 90e-18 / 110e-18)
    assert "* 1 floating metal nets folded into their neighbours' capacitors" in lines


def test_no_floating_metal_keeps_every_capacitor():
    _, _, lines = merged("extracted.spice")
    assert "* 0 floating metal nets folded into their neighbours' capacitors" in lines
    assert not any(line.startswith("Cf") for line in lines)


@pytest.mark.parametrize("name", ["width_short.spice", "foreign_gate.spice", "extra_finger.spice",
                                  "three_fingers.spice", "empty.spice", "absent.spice"])
def test_bad_extraction_fails(name, tmp_path, capsys):
    code = fingers.main([os.path.join(CASES, name), os.path.join(CASES, "schematic.spice"),
                         str(tmp_path / "out.spice")])
    assert code == 1
    assert "modquad.fingers:" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
