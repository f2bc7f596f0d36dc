"""Nodeset writer tests."""

from pathlib import Path

import pytest

from piesel import nodesets
from piesel.nodesets import main, nodeset_lines, parse, write

CASES = Path(__file__).parent / "cases"
NO_LOAD = CASES / "print_all_no_load.log"
FULL_LOAD = CASES / "print_all_full_load.log"

HEADER = "* Nodesets of the reference, written by python3 -m piesel.nodesets; do not edit."

# Entries of the case logs in name order, with {prefix} for the instance
ENTRIES = [
    "v(core_ok_lv)=1.2000",
    "v({prefix}va)=0.5463",
    "v({prefix}vcas)={{1.3225-1.00*iload}}",
    "v({prefix}vg)={{vdd-1.1365-1.00*iload}}",
    "v({prefix}vmid)={{vdd-1.1628-1.00*iload}}",
    "v(vref)=0.6005",
    "v({prefix}xamp.vcn)={{vdd-1.4741}}",
    "v({prefix}xbuffer.xamp.fold_plus)={{0.9183-1.28*iload}}",
    "v({prefix}xbuffer.xamp.gate)={{vdd-0.6777-366.63*iload}}",
]


def expected_lines(prefix, arrays=True):
    entries = [entry.format(prefix=prefix) for entry in ENTRIES if arrays or "va)" not in entry]
    return ["+ " + " ".join(entries[start:start + 4]) for start in range(0, len(entries), 4)]


def expected_file(prefix, arrays=True):
    lines = expected_lines(prefix, arrays)
    return "\n".join([HEADER, ".nodeset " + lines[0][2:]] + lines[1:]) + "\n"


# Reading print all

def test_parse_reads_every_voltage_line():
    nodes = parse(NO_LOAD.read_text())
    assert len(nodes) == 18
    assert nodes["va"] == 0.5463
    assert nodes["xbuffer.xamp.gate"] == 2.6223
    assert nodes["vsupply#branch"] == -1e-4


def test_parse_skips_other_lines():
    nodes = parse("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 1\nva = 5.463000e-01\n")
    assert nodes == {"va": 0.5463}


@pytest.mark.parametrize("text", ["", "Circuit: piesel\nNo. of Data Rows : 1\n"])
def test_parse_without_nodes_raises(text):
    with pytest.raises(ValueError, match="no node voltages"):
        parse(text)


@pytest.mark.parametrize("value", ["5.4x3e-01", "--", "nan", "inf", "e"])
def test_parse_garbled_value_raises(value):
    with pytest.raises(ValueError, match="va has the value"):
        parse(f"vref = 6.005000e-01\nva = {value}\n")


# Nodeset entries

@pytest.mark.parametrize("prefix", ["xpiesel.", ""])
def test_lines_of_case_logs(prefix):
    nodes, loaded = parse(NO_LOAD.read_text()), parse(FULL_LOAD.read_text())
    assert nodeset_lines(nodes, loaded, prefix) == expected_lines(prefix)


def test_swapped_loads_flip_every_slope():
    nodes, loaded = parse(NO_LOAD.read_text()), parse(FULL_LOAD.read_text())
    lines = " ".join(nodeset_lines(loaded, nodes, ""))
    assert "v(xbuffer.xamp.gate)={vdd-1.4110+366.63*iload}" in lines
    assert "v(vcas)={1.3205+1.00*iload}" in lines


@pytest.mark.parametrize("volts, loaded, entry", [
    (0.5000, 0.5011, "v(x.a)={0.5000+0.55*iload}"),
    (0.5000, 0.4989, "v(x.a)={0.5000-0.55*iload}"),
    (0.5000, 0.5009, "v(x.a)=0.5000"),
    (0.5000, 0.4991, "v(x.a)=0.5000"),
    (2.8000, 2.8011, "v(x.a)={vdd-0.5000+0.55*iload}"),
    (2.8000, 2.7989, "v(x.a)={vdd-0.5000-0.55*iload}"),
    (2.8000, 2.8009, "v(x.a)={vdd-0.5000}"),
    (1.6400, 1.6400, "v(x.a)=1.6400"),
    (1.6600, 1.6600, "v(x.a)={vdd-1.6400}"),
])
def test_entry_of_one_node(volts, loaded, entry):
    # A load term needs a change of 1 mV at 2 mA, and a node above half the supply follows vdd.
    assert nodeset_lines({"a": volts}, {"a": loaded}, "x.") == ["+ " + entry]


@pytest.mark.parametrize("name", ["vdd", "vdd_src", "vdd_logic", "ctl", "ctl_src", "vg_amp", "v1#branch",
                                  "xcore.xma.net1", "xshift.x3.out", "xbuffer.xmp.d", "xother.a", "i(vload)",
                                  "@n.xcore.xma.nsg13_hv_pmos[ids]"])
def test_entry_left_out(name):
    assert nodeset_lines({name: 0.5, "vbg": 0.5}, {name: 0.5, "vbg": 0.5}, "x.") == ["+ v(x.vbg)=0.5000"]


@pytest.mark.parametrize("name", ["va", "vb", "xcore.vq", "xsupport.df"])
def test_array_terminals_left_out_on_request(name):
    nodes = {name: 0.5, "vbg": 0.6}
    assert nodeset_lines(nodes, nodes, "x.", arrays=False) == ["+ v(x.vbg)=0.6000"]
    assert nodeset_lines(nodes, nodes, "x.") == [" ".join(["+"] + sorted([f"v(x.{name})=0.5000", "v(x.vbg)=0.6000"],
                                                                        key=lambda entry: entry[4:]))]


@pytest.mark.parametrize("name", ["vref", "cmp", "core_ok_lv"])
def test_port_has_no_prefix(name):
    assert nodeset_lines({name: 0.6}, {name: 0.6}, "xpiesel.") == [f"+ v({name})=0.6000"]


def test_lines_hold_four_entries():
    names = [f"n{index}" for index in range(9)]
    nodes = {name: 0.1 for name in names}
    lines = nodeset_lines(nodes, nodes, "")
    assert [line.count("v(") for line in lines] == [4, 4, 1]
    assert all(line.startswith("+ ") for line in lines)


def test_missing_full_load_node_raises():
    with pytest.raises(KeyError):
        nodeset_lines({"vg": 2.1, "vbg": 0.6}, {"vg": 2.1}, "")


# Files

@pytest.mark.parametrize("prefix", ["xpiesel.", ""])
def test_write_case_logs(tmp_path, capsys, prefix):
    path = tmp_path / "nodesets.inc"
    write(parse(NO_LOAD.read_text()), parse(FULL_LOAD.read_text()), path, prefix)
    assert path.read_text() == expected_file(prefix)
    assert f"wrote {path}" in capsys.readouterr().out


def test_write_without_kept_node_raises(tmp_path):
    nodes = {"vdd": 3.3, "xcore.xma.net1": 2.5}
    with pytest.raises(ValueError, match="no node"):
        write(nodes, nodes, tmp_path / "nodesets.inc", "")
    assert not (tmp_path / "nodesets.inc").exists()


def in_checkout(monkeypatch, tmp_path):
    """Point the writer at a checkout in tmp_path, so the benches' own files stay untouched."""
    (tmp_path / "piesel").mkdir()
    (tmp_path / "benches").mkdir()
    monkeypatch.setattr(nodesets, "__file__", str(tmp_path / "piesel" / "nodesets.py"))
    return tmp_path / "benches"


def test_main_writes_both_files(tmp_path, monkeypatch):
    benches = in_checkout(monkeypatch, tmp_path)
    assert main([str(NO_LOAD), str(FULL_LOAD)]) == 0
    assert (benches / "nodesets_top.inc").read_text() == expected_file("xpiesel.", arrays=False)
    assert (benches / "nodesets_blocks.inc").read_text() == expected_file("")


def test_main_missing_full_load_node_raises(tmp_path, monkeypatch):
    benches = in_checkout(monkeypatch, tmp_path)
    loaded = tmp_path / "full_load.log"
    loaded.write_text(FULL_LOAD.read_text().replace("vmid = ", "vmidd = "))
    with pytest.raises(ValueError, match="lacks 1 nodes, vmid first"):
        main([str(NO_LOAD), str(loaded)])
    assert list(benches.iterdir()) == []


def test_main_missing_file_raises(tmp_path, monkeypatch):
    in_checkout(monkeypatch, tmp_path)
    with pytest.raises(FileNotFoundError):
        main([str(NO_LOAD), str(tmp_path / "full_load.log")])


@pytest.mark.parametrize("argv", [[], [str(NO_LOAD)], [str(NO_LOAD), str(FULL_LOAD), "extra"]])
def test_main_usage(argv, capsys):
    assert main(argv) == 2
    assert "python3 -m piesel.nodesets" in capsys.readouterr().err


# ASCII raw files of a load sweep

RAW = """Title: node voltages of the reference at no load and at 2 mA
Date: Thu Dec 24 00:00:00  2026
Plotname: DC transfer characteristic
Flags: real
No. Variables: 4
No. Points: 3
Variables:
\t0\ti-sweep\tcurrent
\t1\tv(xpiesel.va)\tvoltage
\t2\tv(vref)\tvoltage
\t3\ti(vsupply)\tcurrent
Values:
 0\t0.000000000000000e+00
\t5.460000000000000e-01
\t6.004000000000000e-01
\t-1.000000000000000e-04
 1\t1.000000000000000e-03
\t5.461000000000000e-01
\t6.003000000000000e-01
\t-1.100000000000000e-03
 2\t2.000000000000000e-03
\t5.462000000000000e-01
\t6.002000000000000e-01
\t-2.100000000000000e-03
"""


def test_parse_raw_gives_each_point_with_voltages_only():
    points = nodesets.parse_raw(RAW)
    assert len(points) == 3
    assert points[0] == {"va": 0.546, "vref": 0.6004}
    assert points[-1] == {"va": 0.5462, "vref": 0.6002}


def test_parse_raw_keeps_point_order():
    points = nodesets.parse_raw(RAW)
    assert [point["vref"] for point in points] == [0.6004, 0.6003, 0.6002]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("No. Variables: 4\n", ""),
    lambda text: text.replace("Values:\n", ""),
    lambda text: text.replace("\t5.461000000000000e-01\n", ""),
    lambda text: text.replace("5.461000000000000e-01", "5.46x1e-01"),
    lambda text: text.replace("5.461000000000000e-01", "nan"),
    lambda text: "",
])
def test_parse_raw_rejects_garbled_files(change):
    with pytest.raises(ValueError):
        nodesets.parse_raw(change(RAW))


def test_main_reads_a_raw_sweep(tmp_path, monkeypatch):
    raw = tmp_path / "nodes.raw"
    raw.write_text(RAW)
    written = {}
    monkeypatch.setattr(nodesets, "write", lambda nodes, loaded, path, prefix, arrays=True:
                        written.update({Path(path).name: (nodes, loaded, prefix, arrays)}))
    assert nodesets.main([str(raw)]) == 0
    nodes, loaded, prefix, arrays = written["nodesets_top.inc"]
    assert nodes["vref"] == 0.6004 and loaded["vref"] == 0.6002
    assert prefix == "xpiesel." and not arrays
    assert written["nodesets_blocks.inc"][2:] == ("", True)


# One set a corner

def corner_sweeps():
    nodes, loaded = parse(NO_LOAD.read_text()), parse(FULL_LOAD.read_text())
    colder = {name: volts + 0.1 for name, volts in nodes.items()}
    return {"typ": (nodes, loaded, 3.3), "slow": (colder, colder, 2.7), "fast": (nodes, nodes, 3.6)}


def test_corner_sets_are_chosen_by_the_logic_supply(tmp_path, capsys):
    path = tmp_path / "nodesets.inc"
    nodesets.write_corners(corner_sweeps(), path, "")
    lines = path.read_text().splitlines()
    assert lines[0] == HEADER
    guards = [line for line in lines if not line.startswith(("+", ".nodeset", "*"))]
    assert guards == [".if (vdd_logic < 1.14)", ".elseif (vdd_logic > 1.26)", ".else", ".endif"]
    assert lines[lines.index(".else") + 1:-1] == expected_file("").splitlines()[1:]
    assert f"wrote {path}" in capsys.readouterr().out


def test_corner_set_takes_its_own_supply(tmp_path):
    # 1.5 V is in the upper half of 2.7 V but not of 3.3 V
    path = tmp_path / "nodesets.inc"
    nodes = {"a": 1.5}
    nodesets.write_corners({"typ": (nodes, nodes, 3.3), "slow": (nodes, nodes, 2.7)}, path, "")
    slow, typ = path.read_text().split(".else")
    assert "v(a)={vdd-1.2000}" in slow
    assert "v(a)=1.5000" in typ


def test_typical_corner_alone_has_no_guard(tmp_path):
    path = tmp_path / "nodesets.inc"
    sweeps = corner_sweeps()
    nodesets.write_corners({"typ": sweeps["typ"]}, path, "")
    assert path.read_text() == expected_file("")


@pytest.mark.parametrize("corners", [["slow", "fast"], ["typ", "hot"]])
def test_corner_sets_need_typ_and_known_corners(tmp_path, corners):
    sweeps = corner_sweeps()
    sweeps["hot"] = sweeps["fast"]
    with pytest.raises(ValueError, match="corners"):
        nodesets.write_corners({corner: sweeps[corner] for corner in corners}, tmp_path / "n.inc", "")
    assert not (tmp_path / "n.inc").exists()


def test_main_writes_corner_sets_from_sweeps(tmp_path, monkeypatch):
    benches = in_checkout(monkeypatch, tmp_path)
    raw = tmp_path / "sweep.raw"
    raw.write_text(RAW)
    assert main([f"typ={raw}", f"slow={raw}"]) == 0
    text = (benches / "nodesets_top.inc").read_text()
    assert text.count("\n.nodeset ") == 2 and ".if (vdd_logic < 1.14)" in text
    assert "v(xpiesel.va)" not in text and "v(va)" in (benches / "nodesets_blocks.inc").read_text()


def test_main_corner_sweep_missing_raises(tmp_path, monkeypatch):
    in_checkout(monkeypatch, tmp_path)
    with pytest.raises(FileNotFoundError):
        main([f"typ={tmp_path / 'missing.raw'}"])
