import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_make_test_sets_up_a_clone_without_venv(tmp_path):
    """make test, narrowed to one test file and no sign-off, on a clone of the last commit."""
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True)
    assert not (clone / ".venv").exists()

    # the outer environment must not leak into the clone's own one
    env = {name: value for name, value in os.environ.items() if name not in ("VIRTUAL_ENV", "PYTHONPATH")}
    done = subprocess.run(["make", "test", "CONFIGS=", "PYTEST_ARGS=tests/test_pdk.py"], cwd=clone, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert (clone / ".venv" / "stamp").exists()
    assert "passed" in done.stdout
