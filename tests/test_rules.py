"""Tests of the project's own LU.b and wide-metal rule script."""

import importlib.util

import pytest

from conftest import ROOT
from cases import rule_layouts as cases

spec = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

LU = "LU.b tie within 20 um"
M1 = "Metal1 wide space 0.22 um"
MN = "Metal2-5 wide space 0.24 um"
VERY = "Metal1-5 very wide space 0.6 um"
TM2 = "TopMetal2 wide space 5 um"


def found(tmp_path, shapes):
    return {rule: len(places) for rule, places in rules.check(str(cases.write(tmp_path / "case.gds", shapes))).items()}


@pytest.mark.parametrize("shapes, rule, count", [
    (cases.nplus_from_tie(15.0), LU, 0),
    (cases.nplus_from_tie(25.0), LU, 1),
    (cases.nplus_from_tie(10.0, length=15.0), LU, 1),
    (cases.nplus_from_tie(15.0, contacted=False), LU, 1),
    (cases.nplus_from_tie(25.0, well=True), LU, 0),
    (cases.lines(cases.METAL1, 0.5, 0.2, 0.2, 2.0), M1, 1),
    (cases.lines(cases.METAL1, 0.5, 0.2, 0.22, 2.0), M1, 0),
    (cases.lines(cases.METAL1, 0.5, 0.2, 0.2, 0.8), M1, 0),
    (cases.lines(cases.METAL1, 0.25, 0.25, 0.2, 2.0), M1, 0),
    (cases.lines(cases.METAL3, 0.5, 0.3, 0.22, 2.0), MN, 1),
    (cases.lines(cases.METAL3, 0.5, 0.3, 0.24, 2.0), MN, 0),
    (cases.lines(cases.METAL3, 0.35, 0.35, 0.22, 2.0), MN, 0),
    (cases.lines(cases.METAL4, 12.0, 1.0, 0.5, 12.0), VERY, 1),
    (cases.lines(cases.METAL4, 12.0, 1.0, 0.6, 12.0), VERY, 0),
    (cases.lines(cases.METAL4, 12.0, 1.0, 0.5, 8.0), VERY, 0),
    (cases.lines(cases.TOPMETAL2, 6.0, 2.0, 4.0, 60.0), TM2, 1),
    (cases.lines(cases.TOPMETAL2, 6.0, 2.0, 5.0, 60.0), TM2, 0),
    (cases.lines(cases.TOPMETAL2, 6.0, 2.0, 4.0, 40.0), TM2, 0),
])
def test_rule(tmp_path, shapes, rule, count):
    result = found(tmp_path, shapes)
    assert result[rule] == count
    assert sum(result.values()) == count


def test_clean_layout_passes(tmp_path, capsys):
    path = cases.write(tmp_path / "clean.gds", cases.nplus_from_tie(5.0) + cases.lines(cases.METAL1, 0.5, 0.5, 0.5, 5.0))
    assert rules.main(["rules.py", str(path)]) == 0
    assert "rules: clean" in capsys.readouterr().out


def test_violation_fails(tmp_path):
    path = cases.write(tmp_path / "bad.gds", cases.nplus_from_tie(30.0))
    assert rules.main(["rules.py", str(path)]) == 1


def test_missing_layout_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        rules.main(["rules.py", str(tmp_path / "none.gds")])


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream file")
    with pytest.raises(SystemExit, match="cannot read"):
        rules.main(["rules.py", str(path)])
