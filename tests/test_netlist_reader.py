import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import netlist  # noqa: E402

CELLS = [str(ROOT / "cells" / name) for name in ("stage1.spice", "ota.spice", "tgate.spice")]


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return [str(path)]


def test_suffixes_are_exact():
    assert netlist.value("12.85u") == Decimal("12.85e-6")
    assert netlist.value("10meg") == Decimal("1e7")
    assert netlist.value("1.5e-3") == Decimal("0.0015")
    assert netlist.microns("12.85u") == 12.85
    assert netlist.microns("0.45u") == 0.45


def test_bad_sizes_stop():
    with pytest.raises(netlist.NetlistError):
        netlist.value("0.45x")
    with pytest.raises(netlist.NetlistError):
        netlist.microns("-1u")


def test_continuations_and_comments(tmp_path):
    subckts = netlist.read(write(tmp_path, (
        "* a title comment\n"
        ".subckt cell a b\n"
        "+ c w=1u\n"
        "x1 a b\n"
        "+ c sg13_hv_nmos w = 2u l=0.5u ng=1 ; a note with w=9u\n"
        ".ends cell\n")))
    cell = subckts["cell"]
    assert cell.ports == ["a", "b", "c"] and cell.defaults == {"w": "1u"}
    device = cell.devices["x1"]
    assert device.nets == ["a", "b", "c"] and device.model == "sg13_hv_nmos"
    assert device.params == {"w": "2u", "l": "0.5u", "ng": "1"}


def test_unknown_card_stops(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.read(write(tmp_path, ".subckt cell a b\nr1 a b 1k\n.ends cell\n"))


def test_tgate_takes_each_instance_sizes():
    subckts = netlist.read(CELLS)
    devices = netlist.expand(subckts["tgate"], subckts["stage1"].devices["xs1o2p"])
    assert devices["xmn"].nets == ["c1p", "c1o2", "o2p", "avss"]
    assert devices["xmn"].params["w"] == "12u"
    assert devices["xmp"].params["w"] == "36u"
    assert devices["xmp"].params["l"] == "0.45u"


def test_ota_nets_follow_the_stage():
    subckts = netlist.read(CELLS)
    ota = netlist.expand(subckts["ota"], subckts["stage1"].devices["xota"])
    assert ota["xm1"].nets == ["d1p", "xn", "tail", "tail"]
    assert ota["xrzp"].params == {"w": "1u", "l": "130u"}
