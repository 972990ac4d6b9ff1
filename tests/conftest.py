import pytest

from mesabias import pdk
from mesabias.spice import Runner


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck body at the typical corner in its own folder and return the log."""
    runner = Runner(tmp_path, pdk.spiceinit(), jobs=1)

    def run(body, vdd=3.3, temp=27):
        deck = f"* test run\n.lib cornerMOShv.lib mos_tt\n.temp {temp}\n.param vdd={vdd}\n{body}"
        return runner.run("run", deck)

    return run
