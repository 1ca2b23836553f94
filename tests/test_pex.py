"""The reduced parasitic netlist is a function of the extracted one alone:
the same layout gives the same Liberty, byte for byte, in any process."""
import os
import subprocess
import sys
from pathlib import Path

from redly import kit
from redly import library as L
from redly.char import pex
from redly.views import gds

ROOT = Path(__file__).resolve().parents[1]


def test_reduction_does_not_follow_the_hash_seed(tmp_path):
    # dlytrim3_1: its many alike RC stars tie in the elimination order, and a
    # set-ordered sum settled the tie differently under another PYTHONHASHSEED
    # (the old reduction gave two netlists)
    name = L.lookup("dlytrim3_1").name
    gds.write([L.build(name)], tmp_path / "c.gds")
    raw = tmp_path / "raw.spice"
    kit.magic(f"gds read {tmp_path / 'c.gds'}\n" + pex.PEX.format(cell=name, out=raw), tmp_path,
              log=tmp_path / "magic.log")
    src = tmp_path / "canonical.spice"
    src.write_text(pex.canonical(pex.diodes_in_model_units(raw.read_text())))
    code = "import sys; from redly.char import pex; sys.stdout.write(pex.reduced(open(sys.argv[1]).read()))"
    outs = set()
    for seed in ("0", "1", "2", "3", "4", "5"):
        env = dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=str(ROOT))
        outs.add(subprocess.run([sys.executable, "-c", code, str(src)], env=env, check=True,
                                capture_output=True, text=True).stdout)
    assert len(outs) == 1
    assert len(outs.pop()) < len(src.read_text())
