"""layout/latchup.py on the small layouts of tests/cases/latchup_cases.py, run with $PYTHON_EXE
(the Python with the klayout module). A missing klayout module fails these tests."""
import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
PYTHON = os.environ.get("PYTHON_EXE", "python3")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latchup")
    subprocess.run([PYTHON, os.path.join(ROOT, "tests", "cases", "latchup_cases.py"), str(folder)], check=True)
    return folder


def run(path):
    done = subprocess.run([PYTHON, os.path.join(ROOT, "layout", "latchup.py"), str(path)],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def farthest(out, rule):
    match = re.search(rf"^latchup: {re.escape(rule)} (met|missed): .*; farthest point (\d+\.\d+) um$", out, re.M)
    assert match, out
    return match.group(1), float(match.group(2))


def test_a_tie_at_one_end_of_a_long_diffusion_is_not_enough(cases):
    code, out = run(cases / "nfet_one_tie.gds")
    assert code == 1
    verdict, space = farthest(out, "LU.b")
    assert verdict == "missed" and space == pytest.approx(41.0, abs=0.06)
    assert len(re.findall(r"^LU\.b: N\+Activ inside PWell at ", out, re.M)) == 1


def test_ties_at_both_ends_cover_the_middle(cases):
    code, out = run(cases / "nfet_two_ties.gds")
    assert code == 0, out
    assert farthest(out, "LU.b") == ("met", pytest.approx(19.0, abs=0.06))


@pytest.mark.parametrize("name, code, verdict", [("nfet_inside_limit", 0, "met"), ("nfet_past_limit", 1, "missed")])
def test_the_limit_is_20_um(cases, name, code, verdict):
    got, out = run(cases / f"{name}.gds")
    assert got == code, out
    assert farthest(out, "LU.b")[0] == verdict


def test_p_diffusion_in_a_well_far_from_its_well_tie(cases):
    code, out = run(cases / "pfet_far_from_ntap.gds")
    assert code == 1
    assert farthest(out, "LU.a") == ("missed", pytest.approx(32.0, abs=0.06))
    assert "LU.b has no N+Activ" in out


def test_a_cell_without_diffusion_fails(cases):
    code, out = run(cases / "metal_only.gds")
    assert code == 1
    assert "has no diffusion to check" in out


def test_a_missing_layout_fails(tmp_path):
    code, _ = run(tmp_path / "absent.gds")
    assert code != 0
