import pytest

from mesabias import wiring

NETLIST = """* extracted
.subckt cell y vg vss
X0 vss vg y vss sg13_hv_nmos w=2.5u l=10u
Cw0 y vg 1.5e-15
Cw1 vg y__2 0.5f
Cw2 y vss 2.5e-15
Cw3 vg vss 0.25p
Cw4 y y__3 9e-15
.ends
"""


def test_each_capacitor_counts_on_both_nets():
    pairs = wiring.capacitances(NETLIST)
    total, shares = wiring.on_net(pairs, "y")
    assert total == pytest.approx(4.5e-15)
    assert shares[0] == ("vss", pytest.approx(2.5e-15))
    total, shares = wiring.on_net(pairs, "vg")
    assert total == pytest.approx(252e-15)
    assert [name for name, _ in shares] == ["vss", "y"]


@pytest.mark.parametrize("first, second", [("1e-15", "3e-15"), ("3e-15", "1e-15")])
def test_largest_share_first_in_either_order(first, second):
    text = f"Ca n a {first}\nCb n b {second}\n"
    _, shares = wiring.on_net(wiring.capacitances(text), "n")
    assert shares[0][1] == pytest.approx(3e-15)
    assert shares[0][0] == ("b" if second == "3e-15" else "a")


@pytest.mark.parametrize("text, message", [
    ("Cw0 y vg 1.5x\n", "no capacitance"),
    ("Cw0 y vg\n", "without two nets"),
    ("X0 a b c d nmos\n", "no capacitor"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.capacitances(text)


def test_a_net_without_capacitance_fails():
    with pytest.raises(wiring.WiringError, match="no capacitor touches src"):
        wiring.on_net(wiring.capacitances(NETLIST), "src")


def test_command_fails_on_a_missing_file(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["wiring", str(tmp_path / "none.spice")])
    assert wiring.main() == 1
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    monkeypatch.setattr("sys.argv", ["wiring", str(path), "--nets", "y,vg"])
    assert wiring.main() == 0
    assert "y = 4.5 fF (vss 2.5, vg 2.0)" in capsys.readouterr().out
