"""The generator's own promises: it refuses bad requests and writes nothing,
its views are byte-stable, the committed LEF is what it writes now, and
every signal pin in the LEF holds a via landing on the pin grid."""
import filecmp
import re
import subprocess
import sys
from pathlib import Path

import pytest

from redly import library as L, template as T
from redly.build import build
from redly.draw import Canvas, C, G, DesignError, landing, Rect
from redly.views import lef

ROOT = Path(__file__).resolve().parents[1]


def cli(*args, cwd):
    return subprocess.run([sys.executable, "-m", "redly", *args], cwd=cwd, capture_output=True,
                          text=True, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})


@pytest.mark.parametrize("req, words", [
    ("nand9_1", "no cell"),
    ("inv_3", "offers drives [1, 2, 4, 8]"),
    ("fill_3", "offers drives [1, 2, 4]"),
])
def test_refuses_bad_cell_and_writes_nothing(tmp_path, req, words):
    out = tmp_path / "out"
    p = cli("build", "inv_1", req, "--out", str(out), cwd=tmp_path)
    assert p.returncode == 2
    assert words in p.stderr
    assert not out.exists()


def test_refuses_width_off_the_site_grid():
    with pytest.raises(DesignError, match="whole number"):
        Canvas.of_width("x", 1.0)
    assert Canvas.of_width("y", 1.38).sites == 3


def test_refuses_device_without_model_bin():
    cv = Canvas("redly_sc7__probe_1", 3)
    with pytest.raises(DesignError, match="no model bin"):
        cv.columns([C("VGND"), G("A", 0.36), C("Y")], [C("VPWR"), G("A", 0.79), C("Y")], 0.26)


def test_refuses_diffusion_outside_the_cell():
    cv = Canvas("redly_sc7__probe_2", 1)
    with pytest.raises(DesignError, match="does not fit"):
        cv.columns([C("VGND"), G("A", 0.52), C("Y")], [C("VPWR"), G("A", 0.79), C("Y")], 0.26)


def test_build_is_byte_stable(tmp_path):
    names = ["inv_2", "buf_2", "tap_2"]
    build(names, tmp_path / "a", pictures=False)
    build(names, tmp_path / "b", pictures=False)
    files = sorted(p.relative_to(tmp_path / "a") for p in (tmp_path / "a").rglob("*")
                   if p.is_file() and p.suffix != ".log")
    assert files
    for f in files:
        assert filecmp.cmp(tmp_path / "a" / f, tmp_path / "b" / f, shallow=False), f


def test_committed_lef_is_what_the_generator_writes():
    cvs = [L.build(n) for n in L.names()]
    assert (ROOT / "lib" / f"{T.LIB}.lef").read_text() == lef.library(cvs)


def test_every_signal_pin_in_the_lef_holds_a_grid_landing():
    text = (ROOT / "lib" / f"{T.LIB}.lef").read_text()
    seen = 0
    for macro, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1", text, re.M | re.S):
        for pin, pbody in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1", body, re.M | re.S):
            if "USE SIGNAL" not in pbody and "USE CLOCK" not in pbody:
                continue
            rects = [Rect(*map(float, r)) for r in
                     re.findall(r"RECT ([\d.-]+) ([\d.-]+) ([\d.-]+) ([\d.-]+)", pbody)]
            assert "LAYER li1" in pbody, (macro, pin)
            assert any(landing(r) for r in rects), f"{macro}.{pin} has no grid landing"
            seen += 1
    assert seen == sum(len(s.inputs) + len(s.outputs) for s in L.SPECS.values())


def test_landing_check_can_fail():
    assert landing(Rect(0.145, 1.105, 0.315, 1.275))
    assert not landing(Rect(0.15, 1.105, 0.315, 1.275))     # 5 nm short of the via
    assert not landing(Rect(0.145, 0.0, 0.315, 0.2))         # under the rail


def test_cells_are_whole_sites_and_template_height():
    for n in L.names():
        cv = L.build(n)
        assert abs(cv.width - cv.sites * T.SITE_W) < 1e-9
        assert cv.height == T.HEIGHT == 2.38
