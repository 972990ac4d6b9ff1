import os
import subprocess

import pytest

from mesabias import pdk


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck body at the typical corner in its own folder and return the log."""
    (tmp_path / ".spiceinit").write_text(pdk.spiceinit())

    def run(body, vdd=3.3, temp=27):
        deck = tmp_path / "run.sp"
        deck.write_text(f"* test run\n.lib cornerMOShv.lib mos_tt\n.temp {temp}\n"
                        f".param vdd={vdd}\n{body}")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=600)
        log = result.stdout + result.stderr
        if result.returncode != 0 or "error" in log.lower():
            raise RuntimeError(f"ngspice failed:\n{log}")
        return log

    return run
