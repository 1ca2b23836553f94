"""The bisection the setup, hold and pulse-width benches run inside ngspice,
on a pass condition with a known boundary (no circuit: the probe is the
condition itself)."""
import re
import subprocess

import pytest

from redly.char import search


def _run(tmp_path, boundary, lo, hi, halvings, limits):
    # each probe runs a transient, as the benches do: the search's vectors must
    # survive the transient's plot and its `destroy all`
    probe = ["tran 1n 10n", f"meas tran qe FIND v(a) AT=5n", f"let qe = qe * (mid - {boundary})",
             "let probes = probes + 1"]
    body = ["search test", "V1 a 0 1", "R1 a 0 1k", ".control", "let probes = 0",
            *search.lines("x", str(lo), str(hi), halvings, probe, "qe >= 0", limits),
            "echo \"@@ $&x $&bound_x $&probes\"", ".endc", ".end"]
    deck = tmp_path / "s.sp"
    deck.write_text("\n".join(body) + "\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    x, bound, probes = re.search(r"^@@ (\S+) (\S+) (\S+)", out, re.M).groups()
    return float(x), int(float(bound)), int(float(probes))


@pytest.mark.parametrize("boundary", [0.0123, 0.3, -0.25, 0.0999])
def test_the_answer_passes_and_a_failure_lies_within_the_resolution(tmp_path, boundary):
    # a window of 0.2 around 0 in 8 halvings: 0.78 ms resolution; boundaries inside, above and below it
    x, bound, _ = _run(tmp_path, boundary, -0.1, 0.1, 8, (-2.0, 2.0))
    assert bound == 0
    assert boundary <= x <= boundary + 0.2 / 2 ** 8 * 1.0001


def test_a_boundary_inside_costs_only_the_halvings(tmp_path):
    _, _, probes = _run(tmp_path, 0.0123, -0.1, 0.1, 8, (-2.0, 2.0))
    assert probes == 8


def test_a_boundary_beyond_the_limits_is_refused(tmp_path):
    # the anomaly this replaced: the window had grown to the limit unsearched,
    # and the limit came back as the answer without the bound flag
    for boundary in (3.0, -3.0):
        x, bound, _ = _run(tmp_path, boundary, -0.1, 0.1, 8, (-2.0, 2.0))
        assert bound == 1, boundary


def test_a_boundary_found_after_widening_is_a_measurement(tmp_path):
    # four windows out: the search it replaced stopped after three with its window
    # already grown, and returned that window's unsearched end (68.1) as a measurement
    x, bound, _ = _run(tmp_path, 50.0, -0.1, 0.1, 8, (-100.0, 100.0))
    assert bound == 0 and 50.0 <= x <= 50.0 + 0.2 / 2 ** 8 * 1.0001


def test_a_boundary_too_many_windows_out_is_refused(tmp_path):
    x, bound, _ = _run(tmp_path, 1e5, -0.1, 0.1, 8, (-1e6, 1e6))
    assert bound == 1
