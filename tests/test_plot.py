import importlib.util
import re
import subprocess
from pathlib import Path

import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURES = ("preamp_bode.png", "preamp_noise.png")


@pytest.fixture(scope="module")
def plot():
    loader = importlib.util.spec_from_file_location("preamp_plot", ROOT / "benches/preamp/plot.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    for corner in CORNERS:
        (folder / "ac" / corner).mkdir(parents=True)
        (folder / "noise" / corner).mkdir(parents=True)
        (folder / "ac" / corner / "bode.txt").write_text(
            " 1.0e+02  4.0e+01 -2.0e-02\n 1.0e+03  3.9e+01 -2.0e-01\n 1.0e+04  2.8e+01 -2.8e+01\n")
        (folder / "noise" / corner / "noise.txt").write_text(
            " 3.0e+02  5.6e-08\n 1.0e+03  3.1e-08\n 1.0e+04  2.9e-08\n")
    return folder


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "out"
    folder.mkdir()
    return folder


def fake_git(tmp_path, status="", head="1234abc", code=0):
    folder = tmp_path / "fakebin"
    folder.mkdir(exist_ok=True)
    script = folder / "git"
    script.write_text(f"""#!/bin/sh
if [ {code} -ne 0 ]; then echo "fatal: not a git repository" >&2; exit {code}; fi
case "$*" in
"rev-parse --short HEAD") printf '%s\\n' '{head}' ;;
"status --porcelain --untracked-files=no -- . :!doc") printf '%s' '{status}' ;;
*) echo "unexpected git $*" >&2; exit 2 ;;
esac
""")
    script.chmod(0o755)
    return str(folder)


def real_commit():
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout

    name = git("rev-parse", "--short", "HEAD").strip()
    return name + "-dirty" if git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc").strip() else name


def test_figures_name_their_run(plot, run, out, capsys, monkeypatch):
    monkeypatch.setenv("MAKELEVEL", "1")
    assert plot.main(["--run", str(run), "--out", str(out)]) == 0
    commit = real_commit()
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(FIGURES)
    for figure, line in zip(FIGURES, lines):
        text = Image.open(out / figure).text
        assert text["Commit"] == commit
        assert text["Software"].startswith("benches/preamp/plot.py (make plots)")
        assert text["Source"] == f"{run}, the bench output of make signoff"
        for word in ("benches/preamp/plot.py", "make plots", str(run), "make signoff", f"commit {commit}"):
            assert word in text["Description"]
        assert line == f"{out / figure}: written by benches/preamp/plot.py (make plots) from {run} at commit {commit}"


def test_run_outside_make_says_so(plot, run, out, capsys, monkeypatch):
    monkeypatch.delenv("MAKELEVEL", raising=False)
    assert plot.main(["--run", str(run), "--out", str(out)]) == 0
    for figure in FIGURES:
        text = Image.open(out / figure).text
        assert "make plots" not in text["Software"] + text["Description"]
        assert "run outside make" in text["Software"]
    assert "run outside make" in capsys.readouterr().out


def test_run_inside_the_tree_is_named_from_its_root(plot):
    assert plot.shown(ROOT / "build/signoff/preamp/spec") == "build/signoff/preamp/spec"
    assert plot.shown("build/signoff/preamp/spec") == "build/signoff/preamp/spec"


@pytest.mark.parametrize("status, commit", [
    ("", "1234abc"),
    (" M rotip/tech.py\n", "1234abc-dirty"),
    ("M  benches/preamp/plot.py\n", "1234abc-dirty"),
])
def test_commit_marks_changes_to_tracked_files(plot, tmp_path, monkeypatch, status, commit):
    monkeypatch.setenv("PATH", fake_git(tmp_path, status=status))
    assert plot.commit() == commit


@pytest.mark.parametrize("kind, message", [
    ("absent", "git cannot run"),
    ("failing", "git rev-parse --short HEAD failed.*not a git repository"),
    ("silent", "printed no commit"),
])
def test_without_a_commit_nothing_is_written(plot, run, out, tmp_path, monkeypatch, capsys, kind, message):
    if kind == "absent":
        (tmp_path / "empty").mkdir()
        monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    else:
        monkeypatch.setenv("PATH", fake_git(tmp_path, head="", code=128 if kind == "failing" else 0))
    assert plot.main(["--run", str(run), "--out", str(out)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ")
    assert re.search(message, captured.err), captured.err
    assert list(out.iterdir()) == []


@pytest.mark.parametrize("name, content, message", [
    ("ac/ss_hot/bode.txt", None, "no bench output; run make signoff first"),
    ("noise/ff_cold/noise.txt", None, "no bench output; run make signoff first"),
    ("ac/tt/bode.txt", "1e3 40\n", ":1: expected 3 columns, got 2"),
    ("ac/ff_cold/bode.txt", "1e2 40 0\n1e3 40 0 0\n", ":2: expected 3 columns, got 4"),
    ("noise/tt/noise.txt", "1e3 abc\n", ":1: not a number"),
    ("noise/ss_hot/noise.txt", "1e3 nan\n", ":1: not a finite number"),
    ("noise/ss_hot/noise.txt", "1e3 -1e-9\n", ":1: column 2 must be positive"),
    ("ac/tt/bode.txt", "0 40 0\n", ":1: column 1 must be positive"),
    ("ac/tt/bode.txt", "1e3 0 0\n", "zero gain"),
    ("ac/ff_cold/bode.txt", "", "empty"),
])
def test_missing_or_garbled_input_writes_nothing(plot, run, out, capsys, name, content, message):
    path = run / name
    if content is None:
        path.unlink()
    else:
        path.write_text(content)
    assert plot.main(["--run", str(run), "--out", str(out)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"error: {path}")
    assert message in captured.err
    assert list(out.iterdir()) == []


def test_missing_out_folder_writes_nothing(plot, run, tmp_path, capsys):
    assert plot.main(["--run", str(run), "--out", str(tmp_path / "nothere")]) == 1
    assert "nothere: no such folder" in capsys.readouterr().err
    assert not (tmp_path / "nothere").exists()
