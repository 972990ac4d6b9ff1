from pathlib import Path

import pytest

from mesabias.blocks import iref_groups

SOURCE = """.subckt top vdd vss out
XM1 a g vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XM2 out g a vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XR1 vdd g vss rhigh w=1u l=2u m=1 b=0
.ends
"""


@pytest.mark.parametrize("name", [name for name in iref_groups.GROUPS if name != "pair_core"])
def test_committed_schematics_equal_the_generator(name):
    assert Path(f"cells/{name}.spice").read_text() == iref_groups.write(name)


def test_every_device_of_the_reference_is_in_one_group():
    ports, instances = iref_groups.read(iref_groups.SOURCE.read_text())
    counted = sum(len(iref_groups.group(ports, instances, name)[1]) for name in iref_groups.GROUPS)
    assert counted == len(instances) == 201


def test_ports_are_the_nets_that_leave_the_group(monkeypatch, tmp_path):
    source = tmp_path / "top.spice"
    source.write_text(SOURCE)
    monkeypatch.setattr(iref_groups, "GROUPS", {"low": ("XM1",), "high": ("XM2", "XR1")})
    text = iref_groups.write("low", source)
    assert ".subckt low a g vss" in text
    assert ".subckt high a g out vdd vss" in iref_groups.write("high", source)


def test_indexed_names_match_only_their_stem():
    assert iref_groups.member("XMK0[7]", ("XMK0[n]",))
    assert iref_groups.member("XMK3", ("XMK3",))
    assert not iref_groups.member("XMK3", ("XMK0[n]",))
    assert not iref_groups.member("XM3", ("XM",))


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit"),
    (SOURCE + ".subckt two a\n.ends\n", "second subcircuit"),
    (SOURCE.replace("XR1 vdd g vss rhigh", "XR1 vdd g rhigh"), "takes 3 nets"),
    (SOURCE.replace("sg13_hv_nmos w=1u l=1u ng=1 m=1\nXM2", "nokit_nmos w=1u\nXM2"), "no known model"),
    (SOURCE.replace("XR1", "R1"), "unparsed line"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(iref_groups.NetlistError, match=message):
        iref_groups.read(text)


def test_unknown_group_and_unplaced_instances_fail(monkeypatch, tmp_path):
    source = tmp_path / "top.spice"
    source.write_text(SOURCE)
    monkeypatch.setattr(iref_groups, "GROUPS", {"low": ("XM1",)})
    with pytest.raises(iref_groups.NetlistError, match="in no group: XM2 XR1"):
        iref_groups.write("low", source)
    monkeypatch.setattr(iref_groups, "GROUPS", {"low": ("XM1",), "twice": ("XM1", "XM2", "XR1")})
    with pytest.raises(iref_groups.NetlistError, match="XM1 is in low and twice"):
        iref_groups.write("low", source)
    with pytest.raises(iref_groups.NetlistError, match="unknown group"):
        iref_groups.group(*iref_groups.read(SOURCE), "nogroup")


@pytest.mark.parametrize("words, key, expected", [
    (["w=2.5u", "l=10u"], "w", 2.5),
    (["w=450n", "l=10u"], "w", 0.45),
    (["w=2.5u", "l=10u"], "l", 10.0),
])
def test_lengths_read_in_um(words, key, expected):
    assert iref_groups.length("X1", words, key) == expected


@pytest.mark.parametrize("words, message", [
    (["l=10u"], "X1 gives no w"),
    (["w=2.5"], "w=2.5, which is no length in um"),
    (["w=10q"], "w=10q, which is no length in um"),
    (["w=u"], "w=u, which is no length in um"),
])
def test_bare_or_garbled_lengths_fail(words, message):
    with pytest.raises(iref_groups.NetlistError, match=message):
        iref_groups.length("X1", words, "w")


def test_counts_default_and_refuse_garbage():
    assert iref_groups.count("X1", ["w=1u"], "ng") == 1
    assert iref_groups.count("X1", ["w=1u"], "b", 0) == 0
    assert iref_groups.count("X1", ["ng=16"], "ng") == 16
    with pytest.raises(iref_groups.NetlistError, match="ng=1.5, which is no whole number"):
        iref_groups.count("X1", ["ng=1.5"], "ng")
