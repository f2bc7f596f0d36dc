"""Tests of the netlist that the drawn core's configuration simulates."""

import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("extracted", ROOT / "layout" / "extracted.py")
extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extracted)

MAGIC = """\
* banba_core, extracted by Magic
.subckt banba_core vdd vss va vb vg vcas vbg
X0 net_1 net_2 vss rppd l=21.34u w=2u b=0
X1 va va vss vss npn13g2 nx=1
X2 vss vss vss vss npn13g2 nx=1
X3 vq vq vss vss npn13g2 nx=1 selft=0
X4 vdd vdd vdd vdd sg13_hv_pmos w=15u l=30u pre_layout=0
Cw0 va vss 1.5e-13
.ends banba_core
"""


def test_shorted_dummies_are_left_out_and_units_kept():
    text, dummies, units = extracted.simulated(MAGIC)
    assert (dummies, units) == (1, 2)
    assert "X2 " not in text
    assert "X1 va va vss vss npn13g2 nx=1 selft=0" in text
    assert "X3 vq vq vss vss npn13g2 nx=1 selft=0\n" in text
    assert "X4 vdd vdd vdd vdd sg13_hv_pmos" in text and "Cw0 va vss" in text


def test_continuation_of_a_dummy_goes_with_it():
    text, dummies, _ = extracted.simulated(MAGIC.replace("X2 vss vss vss vss npn13g2 nx=1", "X2 vss vss vss vss npn13g2\n+ nx=1"))
    assert dummies == 1 and "+ nx=1" not in text


@pytest.mark.parametrize("text", ["", "* empty\n", MAGIC.replace("npn13g2", "sg13_hv_pmos")])
def test_netlist_without_units_fails(text):
    with pytest.raises(ValueError):
        extracted.simulated(text)


def test_main_writes_and_fails_on_a_missing_netlist(tmp_path, capsys):
    source, target = tmp_path / "magic.spice", tmp_path / "out" / "core.spice"
    source.write_text(MAGIC)
    assert extracted.main(["extracted.py", str(source), str(target)]) == 0
    assert "2 npn13G2 units" in capsys.readouterr().out and target.is_file()
    with pytest.raises(SystemExit, match="extracted:"):
        extracted.main(["extracted.py", str(tmp_path / "none.spice"), str(target)])
