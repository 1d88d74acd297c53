import re
import subprocess

import pytest

from muster_card.checks import release

from conftest import ROOT

_COMMIT = re.compile(r"\bcommit ([0-9a-f]{7,40})\b")


def _git(folder, *words):
    return subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid", *words],
                          cwd=folder, capture_output=True, text=True, check=True).stdout


def _commit_exists(folder):
    def exists(commit):
        return subprocess.run(["git", "cat-file", "-e", f"{commit}^{{commit}}"], cwd=folder,
                              capture_output=True).returncode == 0
    return exists


def written_by_problems(text, exists):
    """What is wrong with a report's 'Written by' line: its count, its commit and its changes."""
    lines = [line for line in text.splitlines() if line.startswith("Written by ")]
    if len(lines) != 1:
        return [f"{len(lines)} 'Written by' lines, not one"]
    commits = _COMMIT.findall(lines[0])
    problems = []
    if len(commits) != 1:
        problems.append(f"names {len(commits)} commits, not one")
    elif not exists(commits[0]):
        problems.append(f"names commit {commits[0]}, which is not in the repository")
    if "uncommitted" in lines[0]:
        problems.append("was written with uncommitted changes")
    return problems


# committed reports

def _committed_reports():
    listed = _git(ROOT, "ls-files", "-z", "--", "reports/*.md").split("\0")
    return sorted(name for name in listed if name)


def test_reports_are_committed():
    assert _committed_reports()


@pytest.mark.parametrize("name", _committed_reports())
def test_committed_report_names_a_commit_of_the_repository_and_a_clean_run(name):
    problems = written_by_problems((ROOT / name).read_text(), _commit_exists(ROOT))
    assert problems == [], f"{name}: {'; '.join(problems)}"


LINE = "# sky130 cells\n\nWritten by `muster-card check sky130` in {label}, from the card.\n"


def test_line_check_takes_a_clean_run_of_a_known_commit():
    assert written_by_problems(LINE.format(label="the CI run of commit abc1234"), {"abc1234"}.__contains__) == []


@pytest.mark.parametrize("text, problem", [
    (LINE.format(label="the CI run of commit abc1234"), "commit abc1234, which is not in the repository"),
    (LINE.format(label="a local run of commit def5678 with uncommitted changes"), "uncommitted changes"),
    (LINE.format(label="a run outside a git checkout"), "names 0 commits"),
    (LINE.format(label="commit def5678 and commit def5679"), "names 2 commits"),
    ("# sky130 cells\n\nNo run is named.\n", "0 'Written by' lines"),
    (LINE + LINE, "2 'Written by' lines"),
])
def test_line_check_fails_a_wrong_commit_a_dirty_run_and_a_garbled_report(text, problem):
    problems = written_by_problems(text, {"def5678", "def5679"}.__contains__)
    assert any(problem in line for line in problems), problems


# run_label on a scratch checkout

@pytest.fixture
def checkout(tmp_path, monkeypatch):
    for name in ("GIT_DIR", "GIT_WORK_TREE", "GIT_INDEX_FILE", "CI"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    folder = tmp_path / "checkout"
    for name in ("muster_card/floor.py", "reports/sky130/cells.md", "reports/sky130/heldout.csv",
                 "models/sky130/nfet_01v8.lib", "liberty/sky130/kit/tt.lib", "reports/README.md"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(f"{name}\n")
    _git(folder, "init", "-q")
    _git(folder, "add", ".")
    _git(folder, "commit", "-q", "-m", "first")
    monkeypatch.chdir(folder)
    return folder


def _short(folder):
    return _git(folder, "rev-parse", "--short", "HEAD").strip()


def test_clean_checkout_is_a_local_run_without_ci_and_the_ci_run_with_it(checkout, monkeypatch):
    assert release.run_label() == f"a local run of commit {_short(checkout)}"
    monkeypatch.setenv("CI", "true")
    assert release.run_label() == f"the CI run of commit {_short(checkout)}"
    monkeypatch.setenv("CI", "false")
    assert release.run_label() == f"a local run of commit {_short(checkout)}"


def test_pipeline_outputs_leave_the_run_clean(checkout, monkeypatch):
    monkeypatch.setenv("CI", "true")
    for name in ("reports/sky130/cells.md", "reports/sky130/heldout.csv", "models/sky130/nfet_01v8.lib"):
        (checkout / name).write_text("rewritten by the run\n")
    (checkout / "reports/sg13g2").mkdir()
    (checkout / "reports/sg13g2/lv_nmos.md").write_text("a new report, not yet tracked\n")
    label = release.run_label()
    assert label == f"the CI run of commit {_short(checkout)}"
    assert written_by_problems(LINE.format(label=label), _commit_exists(checkout)) == []


@pytest.mark.parametrize("name", ["muster_card/floor.py", "liberty/sky130/kit/tt.lib", "reports/README.md"])
def test_change_outside_the_pipeline_outputs_is_uncommitted(checkout, name):
    (checkout / name).write_text("edited\n")
    label = release.run_label()
    assert label == f"a local run of commit {_short(checkout)} with uncommitted changes"
    assert written_by_problems(LINE.format(label=label), _commit_exists(checkout)) == [
        "was written with uncommitted changes"]


def test_staged_change_and_a_source_moved_under_reports_are_uncommitted(checkout):
    (checkout / "muster_card/floor.py").write_text("edited\n")
    _git(checkout, "add", "muster_card/floor.py")
    assert release.run_label().endswith(" with uncommitted changes")
    (checkout / "muster_card/floor.py").write_text("muster_card/floor.py\n")
    _git(checkout, "add", "muster_card/floor.py")
    assert release.run_label() == f"a local run of commit {_short(checkout)}"
    _git(checkout, "mv", "muster_card/floor.py", "reports/sky130/floor.md")
    assert release.run_label().endswith(" with uncommitted changes")


def test_outside_a_git_checkout(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    monkeypatch.delenv("GIT_DIR", raising=False)
    (tmp_path / "outside").mkdir()
    monkeypatch.chdir(tmp_path / "outside")
    assert release.run_label() == "a run outside a git checkout"


@pytest.mark.parametrize("path, output", [
    ("reports/sky130/cells.md", True),
    ("reports/sg13g2/heldout.csv", True),
    ("models/sky130/nfet_01v8.lib", True),
    ("reports/cells.md", False),
    ("reports/sky130/old/cells.md", False),
    ("reports/sky130/cells.md.orig", False),
    ("reports/sky130/heldout.csv.orig", False),
    ("build/reports/sky130/cells.md", False),
    ("liberty/sky130/kit/tt.lib", False),
    ("muster_card/checks/release.py", False),
])
def test_pipeline_outputs_are_the_kit_reports_and_released_cards_alone(path, output):
    assert release.pipeline_output(path) is output
