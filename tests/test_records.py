import re
import subprocess
import sys

import pytest

from measure.table import MeasureError
from model import report
from model.records import source_commit
from postrun import ROOT
from test_model import sweep_folder

IDENTITY = ["-c", "user.name=tests", "-c", "user.email=tests@localhost"]


def git(folder, *arguments):
    return subprocess.run(["git", "-C", str(folder), *IDENTITY, *arguments], check=True,
                          capture_output=True, text=True).stdout.strip()


@pytest.fixture
def repository(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "doc").mkdir()
    (tmp_path / "bench.sp").write_text("* bench\n")
    (tmp_path / "doc" / "model_sweep.md").write_text("# Model long record\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def test_clean_tree_names_head(repository):
    assert source_commit(repository) == git(repository, "rev-parse", "--short", "HEAD")


@pytest.mark.parametrize("change", ["edit", "new_file"])
def test_dirty_tree_is_marked(repository, change):
    if change == "edit":
        (repository / "bench.sp").write_text("* bench, edited\n")
    else:
        (repository / "fragment.inc").write_text("* new\n")
    head = git(repository, "rev-parse", "--short", "HEAD")
    assert source_commit(repository) == f"{head} with uncommitted changes"


def test_rewritten_records_do_not_mark_the_tree(repository):
    (repository / "doc" / "model_sweep.md").write_text("# Model long record, rewritten\n")
    (repository / "doc" / "output_vs_temperature.png").write_bytes(b"png")
    assert source_commit(repository) == git(repository, "rev-parse", "--short", "HEAD")


def test_folder_outside_a_repository_fails(tmp_path):
    with pytest.raises(MeasureError):
        source_commit(tmp_path)


def test_sweep_record_names_the_commit_of_the_tree(tmp_path):
    for corner in report.CORNERS:
        sweep_folder(tmp_path, corner, 0.2)
    out = tmp_path / "record.md"
    result = subprocess.run([sys.executable, "-m", "model.report", str(tmp_path), str(out)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    match = re.search(r"`make sweep` \(signoff sim model/sweep\.toml sweep [^)]*\) at commit (\w+)( with uncommitted changes)?\. ",
                      out.read_text())
    assert match
    assert match.group(1) == git(ROOT, "rev-parse", "--short", "HEAD")
