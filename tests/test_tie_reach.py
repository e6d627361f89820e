# ----------------------------------------------------------------------------
# test_tie_reach.py
# Tests of the substrate tie reach over N+ active
# ----------------------------------------------------------------------------

import json
import os
import sys

import klayout.db as kdb
import pytest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "tie_reach")
sys.path.insert(0, ROOT)

from modquad import tie_reach  # noqa: E402


def write_case(name, folder):
    """GDS of one case file, written into folder."""
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        case = json.load(handle)
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["cell"])
    for layer, datatype, x1, y1, x2, y2 in case["boxes"]:
        cell.shapes(layout.layer(layer, datatype)).insert(kdb.DBox(x1, y1, x2, y2))
    path = os.path.join(folder, name.replace(".json", ".gds"))
    layout.write(path)
    return path, case["cell"]


def run(name, tmp_path, capsys):
    path, cell = write_case(name, str(tmp_path))
    code = tie_reach.main([path, cell])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figure(out, key):
    for line in out.splitlines():
        if line.startswith(f"{key} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no {key} in output")


def test_diffusion_over_tie(tmp_path, capsys):
    code, out, _ = run("diffusion_over_tie.json", tmp_path, capsys)
    assert code == 0
    assert figure(out, "reach_um") == pytest.approx(31.6, abs=0.011)
    assert figure(out, "beyond_parts") == 1
    # the part above 18.4 um, 10 um wide
    assert figure(out, "beyond_um2") == pytest.approx(116.0, abs=0.5)


def test_far_part_of_a_shape_within_reach_at_one_end(tmp_path, capsys):
    code, out, _ = run("strip_touching_reach.json", tmp_path, capsys)
    assert code == 0
    assert figure(out, "reach_um") == pytest.approx(51.6, abs=0.011)
    assert figure(out, "beyond_parts") == 1
    assert figure(out, "beyond_um2") == pytest.approx(2 * 31.6, abs=0.5)
    assert "beyond 20 um: (18.400, 0.000) to (50.000, 2.000)" in out


def test_well_and_pmos_diffusion_are_not_counted(tmp_path, capsys):
    code, out, _ = run("well_and_pmos.json", tmp_path, capsys)
    assert code == 0
    assert figure(out, "n_active_shapes") == 1
    assert figure(out, "ties") == 1
    assert figure(out, "reach_um") == pytest.approx(7.0, abs=0.011)
    assert figure(out, "beyond_parts") == 0


def test_tie_without_contact_is_no_tie(tmp_path, capsys):
    code, _, err = run("uncontacted_tie.json", tmp_path, capsys)
    assert code == 1
    assert "no substrate tie" in err


def test_missing_cell_fails(tmp_path, capsys):
    path, _ = write_case("diffusion_over_tie.json", str(tmp_path))
    assert tie_reach.main([path, "nocell"]) == 1
    assert "no cell nocell" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert tie_reach.main([str(tmp_path / "absent.gds"), "case"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_limit_fails_a_reach_over_it(tmp_path, capsys):
    path, cell = write_case("diffusion_over_tie.json", str(tmp_path))
    assert tie_reach.main([path, cell, "--max", "20"]) == 1
    assert "case: N+ active 31.60 um from a substrate tie, limit 20 um: FAILED" in capsys.readouterr().out
    assert tie_reach.main([path, cell, "--max", "31.7"]) == 0
    assert "limit 31.7 um: met" in capsys.readouterr().out
