from pathlib import Path

import pytest

from mesabias import pdk
from mesabias.spice import FAILURE, Runner, Session, SpiceError, completed, rows, values

CASES = Path(__file__).parent / "cases"

DIVIDER = """* divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
print v(b)
echo "row 1 $&v(b)"
.endc
.end
"""

# one sg13_hv_pmos from the mismatch library, whose threshold moves with the seed
SAMPLE = """* one mismatch sample
.lib cornerMOShv.lib mos_tt_mismatch
V1 s 0 3.3
V2 g 0 2.6
V3 d 0 2
XM1 d g s s sg13_hv_pmos w=2u l=0.5u ng=1
.control
op
let current = -i(v3)
echo "row $&current"
.endc
.end
"""


@pytest.fixture
def runner(tmp_path):
    return Runner(tmp_path, pdk.spiceinit(), jobs=2)


def test_values_and_rows():
    log = "v(b) = 7.5e-01\nrow 1 0.75\nnoise\nrow 2 0.5\n"
    assert values("a = 1\nb = 2.5e-3\n", ["a", "b"], "here") == {"a": 1.0, "b": 2.5e-3}
    assert rows(log, "row", 2, 2, "here") == [[1.0, 0.75], [2.0, 0.5]]


@pytest.mark.parametrize("log, message", [
    ("a = 1\n", "no b"),
    ("a = 1\nb = 2\na = 3\n", "twice"),
    ("a = 1\nb = x2\n", "unparsed"),
    ("a = 1\nb = nan\n", "not a finite"),
])
def test_bad_values_fail(log, message):
    with pytest.raises(SpiceError, match=message):
        values(log, ["a", "b"], "run7")


@pytest.mark.parametrize("log, message", [
    ("row 1\n", "unparsed"),
    ("row 1 2\n", "1 lines of row, expected 2"),
    ("row 1 2\nrow 3 inf\n", "not a finite"),
])
def test_bad_rows_fail(log, message):
    with pytest.raises(SpiceError, match=message):
        rows(log, "row", 2, 2, "run7")


def test_run_in_own_folder_with_one_thread(runner, tmp_path):
    log = runner.run("divider", DIVIDER)
    assert rows(log, "row", 2, 1, "divider") == [[1.0, 0.75]]
    folder = tmp_path / "divider"
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert (folder / "deck.sp").read_text().splitlines()[1] == ".option seed=1"
    assert (folder / "run.log").read_text() == log


def test_map_keeps_order(runner):
    decks = [(f"divider{index}", DIVIDER.replace("R2 b 0 3k", f"R2 b 0 {index}k")) for index in (1, 3)]
    logs = runner.map(decks)
    assert [rows(log, "row", 2, 1, "map")[0][1] for log in logs] == pytest.approx([0.5, 0.75])
    with pytest.raises(SpiceError, match="share a folder"):
        runner.map([("same", DIVIDER), ("same", DIVIDER)])


def test_seed_fixes_the_sample(runner):
    first = rows(runner.run("seed1", SAMPLE, seed=1), "row", 1, 1, "seed1")
    again = rows(runner.run("seed1b", SAMPLE, seed=1), "row", 1, 1, "seed1b")
    other = rows(runner.run("seed2", SAMPLE, seed=2), "row", 1, 1, "seed2")
    assert first == again
    assert first != other


@pytest.mark.parametrize("deck, message", [
    (DIVIDER.replace("R1 a b 1k", "X1 a b nosuchcell"), "ngspice"),
    (DIVIDER.replace("op\n", "op\nmeas op x find v(a) when v(a)=5\n"), "failed"),
    (DIVIDER.replace("V1 a 0 1", "V1 a 0 1\nV9 a 0 2"), "ngspice"),
])
def test_failed_run_names_its_folder(runner, tmp_path, deck, message):
    with pytest.raises(SpiceError, match=message) as caught:
        runner.run("broken", deck)
    assert str(tmp_path / "broken") in str(caught.value)


# the loop bench's log with one k device held off, at fs, -40 C and 2.5 V, with the AC rows left out
def test_singular_matrix_that_gmin_stepping_recovers_is_no_failure():
    log = (CASES / "loop_singular_recovered.txt").read_text()
    assert log.count("Warning: singular matrix") == 3
    assert FAILURE.search(log) is None
    completed(log, (1, 321, 321), "recovered")


def test_aborted_operating_point_fails(runner):
    with pytest.raises(SpiceError, match="aborted|timestep too small"):
        runner.run("aborted", DIVIDER.replace("V1 a 0 1", "V1 a 0 1\nV9 a 0 2"))


ROWS = "No. of Data Rows : {}\n"


@pytest.mark.parametrize("log", [
    ROWS.format(1) + ROWS.format(321),
    ROWS.format(1) + ROWS.format(321) + ROWS.format(320),
    ROWS.format(1) + ROWS.format(321) + ROWS.format(321) + ROWS.format(1),
    ROWS.format(1) + ROWS.format(321) + "No. of Data Rows : 3x21\n",
    "",
])
def test_short_missing_or_garbled_analyses_fail(log):
    with pytest.raises(SpiceError, match="expected \\[1, 321, 321\\]"):
        completed(log, (1, 321, 321), "short")


def test_complete_analyses_pass():
    completed(ROWS.format(1) + ROWS.format(321) + ROWS.format(321), (1, 321, 321), "complete")


def test_missing_output_names_its_folder(runner, tmp_path):
    log = runner.run("quiet", DIVIDER.replace('echo "row 1 $&v(b)"\n', ""))
    with pytest.raises(SpiceError, match="0 lines of row"):
        rows(log, "row", 2, 1, runner.folder("quiet"))


def test_bad_run_name(runner):
    with pytest.raises(SpiceError, match="plain file name"):
        runner.run("../escape", DIVIDER)


# pipe session
def body(deck):
    """A deck without its control block, for a session."""
    head, _, rest = deck.partition(".control")
    return head + ".end\n"


def test_session_keeps_the_sample_of_its_seed(runner, tmp_path):
    batch = rows(runner.run("batch", SAMPLE, seed=3), "row", 1, 1, "batch")[0][0]
    deck = body(SAMPLE).replace("\n", "\n.option seed=3\n", 1)
    with Session(tmp_path / "session", pdk.spiceinit(), deck, limit=3) as session:
        first = session.analysis("op", ["-i(v3)"])["-i(v3)"]
        session.command("alter v2 = 2.5")
        session.analysis("op", ["-i(v3)"])
        session.command("alter v2 = 2.6")
        again = session.analysis("op", ["-i(v3)"])["-i(v3)"]
        assert first == again == pytest.approx([batch], rel=1e-5)
        assert (session.analyses, session.points) == (3, 3)
        with pytest.raises(SpiceError, match="more than 3 analyses"):
            session.analysis("op", ["-i(v3)"])


def test_session_sweep_returns_vectors(tmp_path):
    with Session(tmp_path / "sweep", pdk.spiceinit(), body(DIVIDER), limit=1) as session:
        found = session.analysis("dc v1 0 2 0.5", ["v(a)", "v(b)"])
    assert found["v(a)"] == pytest.approx([0, 0.5, 1, 1.5, 2])
    assert found["v(b)"] == pytest.approx([0, 0.375, 0.75, 1.125, 1.5])


@pytest.mark.parametrize("command, message", [
    ("nosuchcommand", "no such command"),
    ("dc vnone 0 1 0.1", "ngspice reported"),
    # the line by which ngspice announces its transient fallback of an op, echoed
    ("echo Note: Transient op started", "Transient op started"),
])
def test_session_command_errors(tmp_path, command, message):
    with Session(tmp_path / "errors", pdk.spiceinit(), body(DIVIDER), limit=2) as session:
        with pytest.raises(SpiceError, match=message):
            session.command(command)


def test_session_missing_vector_or_deck(tmp_path):
    with Session(tmp_path / "vector", pdk.spiceinit(), body(DIVIDER), limit=2) as session:
        with pytest.raises(SpiceError, match="v\\(nowhere\\)|not available"):
            session.analysis("op", ["v(nowhere)"])
    with pytest.raises(SpiceError, match="ngspice ended"):
        Session(tmp_path / "deck", pdk.spiceinit(), DIVIDER.replace("V1 a 0 1", ".include nofile.sp"), limit=1)
