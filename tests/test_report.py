"""The make targets' printing of a run's figures."""

import subprocess
from pathlib import Path

import pytest

from piesel.report import ReportError, main, report

ROOT = Path(__file__).resolve().parent.parent

POWERUP_LOG = """\
first contest at 145.50 us, loop closed at 313.50 us
vref_mv = 600.476
startup_us = 362.509
ready_us = 362.509
idd_ua = 116.414
chosen_pair = 1
contest_vdd_v = 3.3
"""

DIE_LOG = """\
pair 0 in the loop: vref 606.4935 mV, offset -0.9117 mV
forced_error_pct = {forced}
vref_error_pct = -0.41
survivor = {survivor}
survivor_offset_mv = 0.12
margin_mv = 0.004
selection_loss_mv = 0.05
rest_offset_mv = 0.03
best_offset_mv = 0.07
note: this die used 166 s of CPU time, its ngspice runs included
"""


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_sim_prints_vref_pair_and_start_up(tmp_path):
    write(tmp_path / "spec/powerup/typ_ramp_us_10.0_rst_us_20.0_tstop_us_400.0", "post.log", POWERUP_LOG)
    lines = report("sim", tmp_path, "typ")
    assert lines[0] == "powerup at typ, typ_ramp_us_10.0_rst_us_20.0_tstop_us_400.0"
    assert lines[1:4] == ["  vref_mv = 600.476", "  chosen_pair = 1", "  startup_us = 362.509"]


def test_sim_with_two_runs_of_the_corner_fails(tmp_path):
    for name in ("typ_ramp_us_10.0", "typ_ramp_us_1000.0"):
        write(tmp_path / "spec/powerup" / name, "post.log", POWERUP_LOG)
    with pytest.raises(ReportError, match="2 run folders"):
        report("sim", tmp_path, "typ")


def test_sim_without_a_run_fails(tmp_path):
    with pytest.raises(ReportError, match="0 run folders"):
        report("sim", tmp_path, "slow")


@pytest.mark.parametrize("text, message", [("", "lacks vref_mv"), (POWERUP_LOG.replace("600.476", "nan%"),
                                                                    "not a number")])
def test_sim_with_a_garbled_log_fails(tmp_path, text, message):
    write(tmp_path / "spec/powerup/typ_ramp_us_10.0", "post.log", text)
    with pytest.raises(ReportError, match=message):
        report("sim", tmp_path, "typ")


def test_sim_without_its_log_fails(tmp_path):
    (tmp_path / "spec/powerup/typ_ramp_us_10.0").mkdir(parents=True)
    with pytest.raises(ReportError, match="missing"):
        report("sim", tmp_path, "typ")


@pytest.mark.parametrize("order", [("70001", "70002"), ("70002", "70001")])
def test_mc_prints_the_die_with_the_lowest_seed(tmp_path, order):
    # Folders made in either order; the seed's first die is the lowest number, never the first found
    for seed in order:
        write(tmp_path / f"spec/mismatch/typ_sample_{seed}", "command.log",
              DIE_LOG.format(forced="1.5" if seed == "70001" else "-0.7", survivor="5" if seed == "70001" else "2"))
    lines = report("mc", tmp_path, "typ")
    assert lines[0] == "mismatch at typ, typ_sample_70001"
    assert "  forced_error_pct = 1.5" in lines and "  survivor = 5" in lines
    assert "  selection_loss_mv = 0.05" in lines and "  rest_offset_mv = 0.03" in lines


def test_mc_ignores_other_corners(tmp_path):
    write(tmp_path / "spec/mismatch/slow_sample_1", "command.log", DIE_LOG.format(forced="2.5", survivor="1"))
    write(tmp_path / "spec/mismatch/typ_sample_9", "command.log", DIE_LOG.format(forced="0.5", survivor="3"))
    assert "  forced_error_pct = 0.5" in report("mc", tmp_path, "typ")


def test_mc_of_a_failed_die_fails(tmp_path):
    write(tmp_path / "spec/mismatch/typ_sample_70001", "command.log", "die failed: pair 1 found no operating point\n")
    with pytest.raises(ReportError, match="lacks forced_error_pct"):
        report("mc", tmp_path, "typ")


def test_choice_prints_both_survivors(tmp_path):
    write(tmp_path / "spec/choice/typ_sample_70001", "command.log",
          "choice_match = 1\nsurvivor_offset_mv = 0.1\nmargin_mv = 0.02\nstartup_us = 305.5\n"
          "ready_us = 305.5\nvref_mv = 600.9\ntransient_pair = 3\nrule_pair = 3\n")
    lines = report("choice", tmp_path, "typ")
    assert lines[1:5] == ["  vref_mv = 600.9", "  transient_pair = 3", "  rule_pair = 3", "  startup_us = 305.5"]


def test_tempco_prints_vbg_and_tc(tmp_path):
    write(tmp_path / "spec/tempco/typ", "post.log",
          "core_ratio = 0.998\ntc_ppm = 15.2\nvbg_mv = 600.43\nvref_min_mv = 599.3\nvref_max_mv = 600.6\n")
    lines = report("tempco", tmp_path, "typ")
    assert lines == ["tempco at typ, typ", "  vbg_mv = 600.43", "  tc_ppm = 15.2", "  vref_min_mv = 599.3",
                     "  vref_max_mv = 600.6"]


def test_tempco_without_vbg_fails(tmp_path):
    write(tmp_path / "spec/tempco/typ", "post.log", "tc_ppm = 15.2\nvref_min_mv = 599.3\nvref_max_mv = 600.6\n")
    with pytest.raises(ReportError, match="vbg_mv"):
        report("tempco", tmp_path, "typ")


def dry_run(target):
    """What make would run for target, printed and not run."""
    return subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout


def test_makefile_layout_checks_and_compares_extracted_with_schematic():
    printed = dry_run("layout")
    assert "for block in banba_core candidate_bank error_amp" in printed
    assert "klayout -zz -r layout/$block.py" in printed
    assert "signoff run signoff/$block.toml" in printed
    assert "python3 layout/rules.py build/layout/$block.gds" in printed
    sims = [line for line in printed.splitlines() if "signoff sim" in line]
    assert len(sims) == 2 and all("tempco --corner typ" in line for line in sims)
    assert "--schematic" in sims[1] and "--schematic" not in sims[0]
    assert "piesel.report tempco build/layout/extracted typ" in printed
    assert "piesel.report tempco build/layout/schematic typ" in printed


def test_makefile_signs_off_the_drawn_blocks_beside_the_reference():
    printed = dry_run("signoff")
    assert "blocks > build/blocks.log" in printed
    assert "signoff run signoff/piesel.toml | tee build/signoff.log" in printed
    assert "tail -n 1 build/signoff.log" in printed


def test_main_exit_codes(tmp_path, capsys):
    assert main(["sim", str(tmp_path), "typ"]) == 1
    assert "report:" in capsys.readouterr().err
    assert main(["nothing", str(tmp_path), "typ"]) == 2


def test_makefile_sim_runs_one_power_up_and_reports_it():
    printed = subprocess.run(["make", "-n", "-B", "sim", "CORNER=slow"], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout
    command = next(line for line in printed.splitlines() if "signoff sim" in line)
    assert "powerup --corner slow --at ramp_us=10 --at rst_us=20 --at tstop_us=370" in command
    assert "python3 -m piesel.report sim build/sim slow" in printed


@pytest.mark.parametrize("target, bench, kind", [("sim", "choice", "choice"), ("mc", "mismatch", "mc")])
def test_makefile_seeded_targets_draw_two_dies_and_report_the_first(target, bench, kind):
    printed = subprocess.run(["make", "-n", "-B", target, "SEED=7"], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout
    command = next(line for line in printed.splitlines() if "signoff sim" in line)
    assert f"{bench} --corner typ --samples 2 --seed 7" in command
    assert f"python3 -m piesel.report {kind} build/" in printed
