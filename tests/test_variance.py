"""Variance split tests."""

from pathlib import Path

import pytest

from piesel import variance
from piesel.post import BenchError
from piesel.variance import NetlistError, group_netlist, read_results

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "variance_netlist.spice").read_text()
KIT_DEVICES = {"XQ1", "XMA", "XR1A", "XNE", "XCL1", "XSA", "XRSA", "XPA0", "XPB0", "XSA0", "XM1"}


def instance_lines(text):
    """{(subcircuit, instance): line} of every instance, continuations joined."""
    lines = {}
    subcircuit = None
    for line in variance.logical_lines(text):
        words = line.split()
        if words and words[0] == ".subckt":
            subcircuit = words[1]
        elif words and words[0].startswith("X"):
            lines[(subcircuit, words[0])] = line
    return lines


def kept(text):
    """Kit devices that keep their mismatch."""
    return {name for (_, name), line in instance_lines(text).items()
            if name in KIT_DEVICES and "mm_ok=0" not in line}


# Keeping one group

@pytest.mark.parametrize("group, devices", [
    ("npn_array", {"XQ1"}),
    ("core_resistors", {"XR1A"}),
    ("core_mirror", {"XMA"}),
    ("candidates", {"XPA0", "XPB0"}),
    ("amplifier_rest", {"XSA", "XRSA", "XSA0"}),
    ("buffer", {"XM1"}),
    ("core_support", {"XNE", "XCL1"}),
])
def test_a_group_keeps_its_own_mismatch_alone(group, devices):
    text, count = group_netlist(NETLIST, group)
    assert kept(text) == devices
    assert count == len(devices)


def test_the_whole_die_keeps_every_device():
    text, count = group_netlist(NETLIST, None)
    assert kept(text) == KIT_DEVICES and count == len(KIT_DEVICES)


def test_a_wire_load_gets_no_switch():
    text, _ = group_netlist(NETLIST, "candidates")
    assert "mm_ok" not in instance_lines(text)[("banba_core", "XCWA")]


def test_a_continued_line_is_switched_once():
    text, _ = group_netlist(NETLIST, "candidates")
    line = instance_lines(text)[("error_amp", "XSA")]
    assert line.startswith("XSA fold_a nr sa vss sg13_hv_nmos w=160u l=25u ng=16")
    assert line.count("mm_ok") == 1 and line.endswith("mm_ok=0")
    assert "\n+" not in text


def test_a_comment_stays_behind_the_switch():
    text, _ = group_netlist(NETLIST, "buffer")
    line = instance_lines(text)[("error_amp", "XRSA")]
    assert line.startswith("XRSA sa vss vss rppd w=4u l=577u b=0 mm_ok=0 ;")


def test_the_subcircuit_inside_a_cell_follows_the_cell():
    text, _ = group_netlist(NETLIST, "core_mirror")
    assert "mm_ok=0" in instance_lines(text)[("unit", "XQ1")]


# Missing or garbled input

def test_a_missing_cell_fails():
    with pytest.raises(NetlistError, match="no cell output_buffer"):
        group_netlist(NETLIST.replace("output_buffer", "other_buffer"), "buffer")


def test_a_subcircuit_without_ends_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        group_netlist(NETLIST.rsplit(".ends", 1)[0], "buffer")


def test_a_leading_continuation_fails():
    with pytest.raises(NetlistError, match="continues no statement"):
        group_netlist("+ w=1u\n" + NETLIST, "buffer")


def test_an_empty_netlist_fails():
    with pytest.raises(NetlistError):
        group_netlist("", "buffer")


def test_a_group_with_no_device_fails():
    with pytest.raises(NetlistError, match="no kit device"):
        group_netlist(NETLIST.replace("XM1 a vbg t vss sg13_hv_pmos w=10u l=2u", "XM1 a vss cparasitic c=1f"),
                      "buffer")


# Reading a group's log

RESULTS = "result error_ppm = 512.3\nresult offset_uv = 200.5\nresult vbg_v = 0.6003\n"


def test_a_group_log_is_read(tmp_path):
    path = tmp_path / "group.log"
    path.write_text("Note: noise\n" + RESULTS)
    results = read_results(path)
    assert results["error_ppm"] == pytest.approx(512.3)
    assert results["offset_uv"] == pytest.approx(200.5)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_results(tmp_path / "group.log")


def test_an_empty_log_fails():
    with pytest.raises(BenchError):
        read_results(CASES / "empty.log")


def test_a_garbled_result_fails(tmp_path):
    path = tmp_path / "group.log"
    path.write_text(RESULTS.replace("200.5", "nan"))
    with pytest.raises(BenchError):
        read_results(path)
    path.write_text(RESULTS.replace("200.5", "20x.5"))
    with pytest.raises(BenchError):
        read_results(path)


# The table over dies

def write_die(folder, number, scale):
    lines = []
    for group in list(variance.GROUPS) + [variance.WHOLE]:
        lines += [f"vref_error_pct_{group} = {scale * 0.1}", f"offset_mv_{group} = {scale * -0.2}"]
    (folder / f"typ_sample_{number}").mkdir()
    (folder / f"typ_sample_{number}" / "command.log").write_text("\n".join(lines) + "\n")


def test_table_gives_each_group_its_sigma(tmp_path):
    write_die(tmp_path, 1, 1.0)
    write_die(tmp_path, 2, -1.0)
    rows = variance.table(tmp_path)
    # Two dies at +-x have a sample sigma of x times the square root of 2
    candidates = next(row for row in rows if row.startswith("candidates")).split()
    assert float(candidates[1]) == pytest.approx(0.1414, abs=1e-4)
    assert float(candidates[2]) == pytest.approx(0.2828, abs=1e-4)
    total = next(row for row in rows if row.startswith("root sum square")).split()
    assert float(total[3]) == pytest.approx(0.1414 * 7 ** 0.5, abs=1e-3)


def test_table_of_one_die_fails(tmp_path):
    write_die(tmp_path, 1, 1.0)
    with pytest.raises(BenchError, match="no two dies"):
        variance.table(tmp_path)


def test_table_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(BenchError):
        variance.table(tmp_path)


def test_table_with_a_garbled_figure_fails(tmp_path):
    write_die(tmp_path, 1, 1.0)
    write_die(tmp_path, 2, -1.0)
    log = tmp_path / "typ_sample_2" / "command.log"
    log.write_text(log.read_text().replace("offset_mv_buffer = 0.2", "offset_mv_buffer = 0.2.1"))
    with pytest.raises(BenchError, match="not a number"):
        variance.table(tmp_path)
