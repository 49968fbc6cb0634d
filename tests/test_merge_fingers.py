import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import merge_fingers  # noqa: E402

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def devices(text):
    return {line.split()[0]: line.split() for line in text if line.startswith("X")}


def test_parallel_fingers_join_with_drain_and_source_in_either_order(tmp_path):
    out = tmp_path / "merged.spice"
    merge_fingers.main(str(CASE), str(out))
    found = devices(out.read_text().splitlines())
    joined = found["X0"]
    assert "w=1.2e-05" in joined and "ng=2" in joined
    # drain a of X0 (2.04p) and drain a of X1, which Magic wrote as its source (2.04p)
    assert any(field in ("ad=4.08e-12", "as=4.08e-12") for field in joined)
    assert "X1" not in found


def test_other_length_stays_apart_and_dummies_go(tmp_path):
    out = tmp_path / "merged.spice"
    merge_fingers.main(str(CASE), str(out))
    text = out.read_text()
    found = devices(text.splitlines())
    assert "ng=1" in found["X2"]
    assert "X3" not in found and "X5" not in found
    assert "X4" in found and "X6" in found  # a shorted device on a signal net and a real MIM stay
    assert "Cw0 a b 1.5e-15" in text


def test_unexpected_parameter_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt c a b g s\nX0 a g b s sg13_hv_nmos w=1u l=1u nf=2 ad=1p as=1p pd=1u ps=1u\n.ends c\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(str(bad), str(tmp_path / "out.spice"))


def test_netlist_without_subcircuit_fails(tmp_path):
    bad = tmp_path / "empty.spice"
    bad.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(str(bad), str(tmp_path / "out.spice"))
