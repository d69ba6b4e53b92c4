"""Runs measure.post on a stored case folder, as signoff runs it after a deck."""
import subprocess
import sys
from pathlib import Path

from measure.table import read_figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_post(kind, case, tmp_path):
    """(exit code, figures printed, stderr) of `python3 -m measure.post KIND` on tests/cases/CASE."""
    result = subprocess.run(
        [sys.executable, "-m", "measure.post", kind],
        cwd=ROOT,
        env={"SIGNOFF_DIR": str(CASES / case), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )
    log = tmp_path / "post.log"
    log.write_text(result.stdout)
    return result.returncode, read_figures(log), result.stderr
