import pytest

from mesabias import pdk


def test_kit_loads_pcells():
    library = pdk.library()
    names = library.layout().pcell_names()
    for name in ("nmosHV", "pmosHV", "ptap1", "ntap1", "rhigh", "cmim", "via_stack"):
        assert name in names


def test_unknown_kit_stops():
    with pytest.raises(pdk.KitError, match="nokit"):
        pdk.kit_root("nokit")
    with pytest.raises(pdk.KitError, match="nokit"):
        pdk.library("nokit")


def test_unset_pdk_root_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.KitError, match="PDK_ROOT"):
        pdk.kit_root()


def test_rules_come_from_the_kit():
    assert pdk.rule("M1.b") == pytest.approx(0.18)
    assert pdk.rule("NBL.a") == pytest.approx(1.0)
    assert pdk.tech_value("ptap1_minLW") == pytest.approx(0.78)
    with pytest.raises(pdk.KitError, match="M1.zz"):
        pdk.rule("M1.zz")


def test_snap_rounds_up_to_grid():
    assert pdk.snap(0.1234) == pytest.approx(0.125)
    assert pdk.snap(0.125) == pytest.approx(0.125)
    assert pdk.snap(-0.1234) == pytest.approx(-0.12)


def test_on_grid_rounds_to_nearest():
    assert pdk.on_grid(0.1224) == pytest.approx(0.12)
    assert pdk.on_grid(0.1226) == pytest.approx(0.125)
    assert pdk.on_grid(-0.1226) == pytest.approx(-0.125)
