import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODELS = ("cornerMOShv.lib", "mos_tt")


def kit_path(*parts):
    return Path(os.environ["PDK_ROOT"], "ihp-sg13g2", *parts)


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck body at the typical corner in its own folder and return the log."""
    osdi = kit_path("libs.tech", "ngspice", "osdi")
    models = kit_path("libs.tech", "ngspice", "models")
    (tmp_path / ".spiceinit").write_text(
        "".join(f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))

    def run(body, vdd=3.3, temp=27):
        deck = tmp_path / "run.sp"
        deck.write_text(f"* test run\n.lib {models / MODELS[0]} {MODELS[1]}\n.temp {temp}\n"
                        f".param vdd={vdd}\n{body}")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=600)
        log = result.stdout + result.stderr
        if result.returncode != 0 or "error" in log.lower():
            raise RuntimeError(f"ngspice failed:\n{log}")
        return log

    return run
