"""The figures list and the release gate: every figure is read from a report,
a met figure moves out of the list, an unreadable report is an error, a
release is refused while a row stands, and no test may be skipped."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from redly import targets

ROOT = Path(__file__).resolve().parents[1]


def committed(where: Path) -> Path:
    """The data, the table, the reports and the Liberty files as committed
    (HEAD), unpacked into `where`: in CI the other stages rewrite reports/
    while this one runs, and the committed table answers to the committed
    reports.  Outside a git checkout, the working tree."""
    where.mkdir(parents=True, exist_ok=True)
    names = ["targets.toml", "TARGETS.md", "reports", "lib"]
    inside = subprocess.run(["git", "rev-parse", "--verify", "-q", "HEAD"], cwd=ROOT, capture_output=True)
    if inside.returncode == 0:
        tar = subprocess.run(["git", "archive", "HEAD", *names], cwd=ROOT, capture_output=True, check=True)
        subprocess.run(["tar", "-x", "-C", str(where)], input=tar.stdout, check=True)
    else:
        shutil.copy(targets.DATA, where / "targets.toml")
        shutil.copy(targets.RENDERED, where / "TARGETS.md")
        shutil.copytree(ROOT / "reports", where / "reports")
        shutil.copytree(ROOT / "lib", where / "lib")
    return where


def scratch(tmp_path):
    """A scratch copy of the data, the reports and the Liberty directory."""
    committed(tmp_path)
    return tmp_path / "targets.toml", tmp_path / "TARGETS.md", tmp_path / "reports", tmp_path / "lib"


def test_every_figure_is_read_from_its_report(tmp_path):
    c = committed(tmp_path)
    rows = targets.load(c / "targets.toml")
    ms = targets.measure(rows, c / "reports", c / "lib")
    assert len(ms) == len(rows) >= 7
    for r, m in zip(rows, ms):
        assert m.text, r["key"]
        # the value shown is the one the report holds, not the row's target
        assert m.text != r["target"]


def test_committed_table_is_what_the_data_renders(tmp_path):
    c = committed(tmp_path)
    rows = targets.load(c / "targets.toml")
    ms = targets.measure(rows, c / "reports", c / "lib")
    assert (c / "TARGETS.md").read_text() == targets.render(rows, ms)


def test_a_met_figure_moves_out_of_the_list(tmp_path, capsys):
    data, rendered, reports, lib = scratch(tmp_path)
    # logic area is 1.064x its namesakes today: a target of 1.1x is met
    text = data.read_text()
    text = re.sub(r'(key = "logic_area"\n(?:.*\n)*?limit = )0\.9', r"\g<1>1.1", text)
    data.write_text(text)
    unmet = targets.run(data, rendered, reports, lib, today="2026-12-16")
    assert "logic_area" not in [r["key"] for r in unmet]
    row = next(r for r in targets.load(data) if r["key"] == "logic_area")
    assert row["met"]["date"] == "2026-12-16" and "1.064x" in row["met"]["value"]
    table = rendered.read_text()
    listed, met = table.split("## Met")
    assert "logic family area" not in listed and "logic family area" in met
    assert "MET:" in capsys.readouterr().out
    # and back, loudly, when it regresses
    data.write_text(data.read_text().replace("limit = 1.1", "limit = 0.9"))
    unmet = targets.run(data, rendered, reports, lib, today="2026-12-17")
    assert "logic_area" in [r["key"] for r in unmet]
    assert "REGRESSED" in capsys.readouterr().out


def test_measured_value_follows_the_report(tmp_path):
    data, rendered, reports, lib = scratch(tmp_path)
    area = reports / "area.md"
    area.write_text(re.sub(r"(\| plat_1 \| [\d.]+ \| dlxtp_1 \| [\d.]+ \| )[\d.]+ \|", r"\g<1>0.80 |",
                           area.read_text()))
    ms = targets.measure(targets.load(data), reports, lib)
    rows = targets.load(data)
    m = ms[[r["key"] for r in rows].index("latch_area")]
    assert m.met and m.text.startswith("0.80x")


@pytest.mark.parametrize("report, words", [("area.md", "make area"), ("verify.md", "make verify"),
                                           ("compare.md", "make compare"), ("char.md", "make char")])
def test_a_missing_report_is_an_error(tmp_path, report, words):
    data, rendered, reports, lib = scratch(tmp_path)
    (reports / report).unlink()
    with pytest.raises(targets.ReportError, match=words):
        targets.run(data, rendered, reports, lib)


def test_a_report_without_the_figure_is_an_error(tmp_path):
    data, rendered, reports, lib = scratch(tmp_path)
    v = reports / "verify.md"
    v.write_text(v.read_text().split("## Trim authority")[0])
    with pytest.raises(targets.ReportError, match="Trim authority"):
        targets.run(data, rendered, reports, lib)


def test_time_measured_on_other_cores_is_an_error(tmp_path):
    data, rendered, reports, lib = scratch(tmp_path)
    c = reports / "char.md"
    c.write_text(re.sub(r"^- cores: \d+", "- cores: 8", c.read_text(), flags=re.M))
    with pytest.raises(targets.ReportError, match="8 cores"):
        targets.run(data, rendered, reports, lib)


def test_release_is_refused_naming_the_rows(tmp_path, capsys):
    data, rendered, reports, lib = scratch(tmp_path)
    assert targets.release(data, reports, lib, ROOT) == 1
    err = capsys.readouterr().err
    assert "refused" in err
    for r in targets.load(data):
        if not r.get("met"):
            assert r["figure"] in err


def test_release_on_an_empty_list_needs_a_clean_tree_and_tags(tmp_path, capsys):
    data, rendered, reports, lib = scratch(tmp_path)
    # a scratch list whose one figure is met for real: conb_1 against the kit's conb_1
    rows = [r for r in targets.load(data) if r["key"] == "tie_area"]
    targets.save(rows, data)
    repo = tmp_path / "repo"
    repo.mkdir()
    (repo / "VERSION").write_text("0.1.0\n")
    (repo / "CHANGELOG.md").write_text("# Changelog\n\n## [0.1.0] - 2026-12-16\n")
    git = lambda *a: subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", *a], cwd=repo,
                                    check=True, capture_output=True)
    git("init", "-q")
    git("add", ".")
    git("commit", "-qm", "x")
    (repo / "stray").write_text("x")
    assert targets.release(data, reports, lib, repo) == 1
    assert "not clean" in capsys.readouterr().err
    (repo / "stray").unlink()
    assert targets.release(data, reports, lib, repo) == 0
    tags = subprocess.run(["git", "tag"], cwd=repo, capture_output=True, text=True).stdout.split()
    assert tags == ["v0.1.0"]
    assert targets.release(data, reports, lib, repo) == 1
    assert "already tagged" in capsys.readouterr().err


def test_version_is_one_number():
    v = (ROOT / "VERSION").read_text().strip()
    assert re.fullmatch(r"\d+\.\d+\.\d+", v)
    assert f'version = "{v}"' in (ROOT / "pyproject.toml").read_text()
    assert "## [Unreleased]" in (ROOT / "CHANGELOG.md").read_text()


# -- no test is skipped or xfailed ---------------------------------------------------------------

# built from parts so that this file does not hold the strings it looks for
MARKS = ["pytest.mark." + "skip", "pytest." + "skip(", "pytest.mark." + "xfail", "pytest." + "xfail(",
         "importor" + "skip", "unittest." + "skip"]


def marks_in(paths) -> list[str]:
    found = []
    for p in paths:
        for i, line in enumerate(Path(p).read_text().splitlines(), 1):
            if any(m in line for m in MARKS):
                found.append(f"{p}:{i}: {line.strip()}")
    return found


def test_no_test_is_marked_skip_or_xfail():
    files = list((ROOT / "tests").rglob("*.py")) + list((ROOT / "redly").rglob("*.py"))
    assert marks_in(files) == []


@pytest.mark.parametrize("body", [
    "import pytest\n@pytest.mark." + "skip(reason='x')\ndef test_a():\n    assert True\n",
    "import pytest\n@pytest.mark." + "xfail\ndef test_a():\n    assert False\n",
    "import pytest\ndef test_a():\n    pytest." + "skip('later')\n",
    "import pytest\npytest.importor" + "skip('no_such_module_here')\ndef test_a():\n    assert True\n",
])
def test_a_planted_skip_fails_the_session(tmp_path, body):
    shutil.copy(ROOT / "tests" / "conftest.py", tmp_path / "conftest.py")
    (tmp_path / "test_planted.py").write_text(body)
    assert marks_in([tmp_path / "test_planted.py"])
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)],
                       cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode != 0, p.stdout
    assert "may not be skipped or xfailed" in p.stdout


def test_pair_optimism_reads_the_right_way():
    """A Liberty that lets the input arrive later (setup) or change earlier
    (hold) than ngspice is optimistic; the other way round pessimistic."""
    from redly.char import pairsta
    late_setup = {"check": "setup", "sta": 0.30, "spice": 0.28, "ideal": 0.0}
    early_hold = {"check": "hold", "sta": 0.30, "spice": 0.33, "ideal": 0.0}
    safe_hold = {"check": "hold", "sta": 0.31, "spice": 0.30, "ideal": 0.0}
    assert pairsta.optimism(late_setup) == pytest.approx(0.02)
    assert pairsta.optimism(early_hold) == pytest.approx(0.03)
    assert pairsta.optimism(safe_hold) == pytest.approx(-0.01)
    assert not pairsta.judge(late_setup)[2] and not pairsta.judge(early_hold)[2] and pairsta.judge(safe_hold)[2]
