"""Bench post-processing tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from piesel.post import (
    BenchError,
    check_core,
    core_ratio,
    core_start,
    core_states,
    crossings,
    first_rise,
    last_fall,
    main,
    powerup,
    read_transient,
    read_wrdata,
    tempco,
)

STEP = 100e-9


def edge(t, start, width, low=0.0, high=1.2):
    """Linear edge from low at start to high at start + width."""
    return low + (high - low) * np.clip((t - start) / width, 0.0, 1.0)


# Reading wrdata files

def test_read_wrdata_returns_scale_and_vectors_in_order(wrdata):
    t = np.linspace(0.0, 1e-6, 11)
    path = wrdata("three.txt", t, 0.6 + 0 * t, 2.0 * t / t[-1], -3e-6 + 0 * t)
    scale, (first, second, third) = read_wrdata(path, 3)
    assert np.allclose(scale, t, rtol=1e-10, atol=0.0)
    assert np.allclose(first, 0.6)
    assert second[-1] == pytest.approx(2.0) and second[0] == 0.0
    assert np.allclose(third, -3e-6)


def test_read_wrdata_reads_ngspice_layout(tmp_path):
    # Two rows as ngspice 45 writes them: a leading blank and a blank after every value.
    path = tmp_path / "core_start.txt"
    path.write_text(
        " 0.0000000000e+00 -6.0409067277e-25  0.0000000000e+00 -4.0462150395e-29  0.0000000000e+00  6.9953991090e-20 \n"
        " 1.0000000000e-09  3.2958393576e-04  1.0000000000e-09  5.6724876249e-07  1.0000000000e-09  1.2191130213e-04 \n")
    t, (vdd, vbg, core_ok) = read_wrdata(path, 3)
    assert list(t) == [0.0, 1e-9]
    assert vdd[1] == pytest.approx(3.2958393576e-04)
    assert vbg[1] == pytest.approx(5.6724876249e-07)
    assert core_ok[1] == pytest.approx(1.2191130213e-04)


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_wrdata(tmp_path / "powerup.txt", 13)


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", ["", "\n\n", " 0.0e+00  6.0e-01 \n"])
def test_read_wrdata_without_two_rows_raises(tmp_path, text):
    path = tmp_path / "short.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match="rows"):
        read_wrdata(path, 1)


@pytest.mark.parametrize("vectors, expected", [(2, 3), (4, 3), (3, 2)])
def test_read_wrdata_wrong_column_count_raises(wrdata, vectors, expected):
    t = np.linspace(0.0, 1.0, 5)
    path = wrdata("columns.txt", t, *([t] * vectors))
    with pytest.raises(BenchError, match="columns"):
        read_wrdata(path, expected)


def test_read_wrdata_odd_column_count_raises(tmp_path):
    path = tmp_path / "odd.txt"
    path.write_text(" 0.0 0.6 0.0 \n 1.0 0.6 1.0 \n")
    with pytest.raises(BenchError, match="columns"):
        read_wrdata(path, 1)


@pytest.mark.parametrize("line", [
    " 1.0e-09  6.0e-01  1.0e-09  x.0e-01 ",
    " 1.0e-09  6.0e-01  1.0e-09 ",
    " 1.0e-09  6.0e-01  1.0e-09  6.0e-01  5.0 ",
])
def test_read_wrdata_garbled_row_raises(tmp_path, line):
    path = tmp_path / "garbled.txt"
    path.write_text(" 0.0e+00  6.0e-01  0.0e+00  6.0e-01 \n" + line + "\n")
    with pytest.raises(BenchError, match="numeric"):
        read_wrdata(path, 2)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_read_wrdata_non_finite_value_raises(wrdata, value):
    t = np.linspace(0.0, 1.0, 5)
    v = np.full_like(t, 0.6)
    v[2] = value
    with pytest.raises(BenchError, match="finite"):
        read_wrdata(wrdata("nan.txt", t, v, v), 2)


def test_read_wrdata_scale_columns_that_differ_raise(tmp_path):
    # The second vector sits on another scale, as in a file pasted together from two runs.
    path = tmp_path / "pasted.txt"
    path.write_text(" 0.0  0.6  0.0  0.5 \n 1.0  0.6  2.0  0.5 \n")
    with pytest.raises(BenchError, match="scale"):
        read_wrdata(path, 2)


# Crossings

def test_first_rise_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert first_rise(t, np.array([0.0, 1.0, 2.0, 3.0]), 1.5) == pytest.approx(1.5)
    assert first_rise(t, np.array([0.0, 0.0, 4.0, 4.0]), 1.0) == pytest.approx(1.25)


def test_first_rise_takes_the_first_of_several():
    t = np.arange(10.0)
    pulses = np.array([0, 2, 0, 0, 2, 0, 2, 2, 0, 0], dtype=float)
    assert first_rise(t, pulses, 1.0) == pytest.approx(0.5)


def test_first_rise_ignores_a_falling_edge():
    t = np.arange(6.0)
    signal = np.array([2.0, 2.0, 0.0, 0.0, 2.0, 2.0])
    assert first_rise(t, signal, 1.0) == pytest.approx(3.5)


def test_first_rise_counts_a_sample_on_the_level():
    t = np.arange(4.0)
    assert first_rise(t, np.array([0.0, 1.0, 1.0, 2.0]), 1.0) == pytest.approx(1.0)


@pytest.mark.parametrize("signal", [[2.0, 2.0, 3.0], [0.0, 0.5, 0.9], [2.0, 0.0, 0.0]])
def test_first_rise_without_rise_is_none(signal):
    assert first_rise(np.arange(3.0), np.array(signal), 1.0) is None


def test_last_fall_takes_the_last_of_several():
    t = np.arange(10.0)
    pulses = np.array([0, 2, 0, 0, 2, 0, 2, 2, 0, 0], dtype=float)
    assert last_fall(t, pulses, 1.0) == pytest.approx(7.5)
    assert last_fall(t, pulses, 0.5) == pytest.approx(7.75)


def test_last_fall_ignores_a_rising_edge():
    t = np.arange(6.0)
    signal = np.array([0.0, 2.0, 2.0, 0.0, 0.0, 2.0])
    assert last_fall(t, signal, 1.0) == pytest.approx(2.5)


@pytest.mark.parametrize("signal", [[0.0, 0.0, 2.0], [2.0, 1.5, 1.1], [0.0, 0.0, 0.0]])
def test_last_fall_without_fall_is_none(signal):
    assert last_fall(np.arange(3.0), np.array(signal), 1.0) is None


# Core start-up

CORE_T = np.arange(0.0, 110e-6 + STEP / 2, STEP)
RAMP = 10e-6
SUPPLY = 3.3


def write_core_start(wrdata, tau, core_ok_at, vdd=None, vbg=None, core_ok=None, vref=None, gate=None):
    """One run's record: a 10 us supply ramp, vbg rising from the ramp's end, core_ok's edge, vref,
    the start-up's gate falling 1 us before core_ok and the tap current following vbg."""
    if vdd is None:
        vdd = SUPPLY * np.clip(CORE_T / RAMP, 0.0, 1.0)
    if vbg is None:
        vbg = 0.6 * (1.0 - np.exp(-np.clip(CORE_T - RAMP, 0.0, None) / tau))
    if core_ok is None:
        core_ok = edge(CORE_T, core_ok_at - 0.5e-6, 1e-6, high=SUPPLY)
    if vref is None:
        vref = vbg
    if gate is None:
        gate = SUPPLY - edge(CORE_T, core_ok_at - 1.5e-6, 1e-6, high=SUPPLY)
    tap = 0.75e-6 * vbg / 0.6
    wrdata("core_start.txt", CORE_T, vdd, vbg, core_ok, vref, gate, tap)


def core_settle_us(tau, window=20e-6):
    """Entry of vbg into 1% of its mean over the last window, from the supply's arrival at 99.9% (9.99 us)."""
    end = CORE_T[-1]
    mean = 0.6 * (1.0 - tau / window * (math.exp(-(end - window - RAMP) / tau) - math.exp(-(end - RAMP) / tau)))
    return (RAMP - tau * math.log(1.0 - 0.99 * mean / 0.6) - 9.99e-6) * 1e6


def core_release_pct(tau, core_ok_at):
    """The tap's share of its final current where the gate crosses half the supply, 1 us before core_ok."""
    return 100.0 * (1.0 - math.exp(-(core_ok_at - 1e-6 - RAMP) / tau))


@pytest.mark.parametrize("tau, core_ok_at, settle, release", [(8e-6, 30e-6, 36.84, 90.70),
                                                              (5e-6, 12e-6, 23.04, 18.13)])
def test_core_start_settling_and_release(tmp_path, wrdata, tau, core_ok_at, settle, release):
    write_core_start(wrdata, tau=tau, core_ok_at=core_ok_at)
    figures = core_start(tmp_path)
    assert figures["settle_us"] == pytest.approx(core_settle_us(tau), abs=0.005)
    assert figures["release_pct"] == pytest.approx(core_release_pct(tau, core_ok_at), abs=0.01)
    assert figures["settle_us"] == pytest.approx(settle, abs=0.01)
    assert figures["release_pct"] == pytest.approx(release, abs=0.01)


@pytest.mark.parametrize("peak_at", [5e-6, 60e-6])
def test_core_start_vref_peak(tmp_path, wrdata, peak_at):
    # vref follows vbg but for a 1 us spike to 2.64 V, during the ramp or long after it
    vbg = 0.6 * (1.0 - np.exp(-np.clip(CORE_T - RAMP, 0.0, None) / 5e-6))
    vref = vbg + (2.64 - vbg) * ((CORE_T >= peak_at) & (CORE_T < peak_at + 1e-6))
    write_core_start(wrdata, tau=5e-6, core_ok_at=20e-6, vbg=vbg, vref=vref)
    assert core_start(tmp_path)["vref_peak_mv"] == pytest.approx(2640.0)


def test_core_start_vref_peak_without_overshoot_is_final(tmp_path, wrdata):
    write_core_start(wrdata, tau=5e-6, core_ok_at=20e-6)
    assert core_start(tmp_path)["vref_peak_mv"] == pytest.approx(600.0, abs=1e-3)


def test_core_start_settled_before_ramp_end_is_zero(tmp_path, wrdata):
    write_core_start(wrdata, tau=5e-6, core_ok_at=5e-6, vbg=np.full_like(CORE_T, 0.6))
    figures = core_start(tmp_path)
    assert figures["settle_us"] == 0.0
    assert figures["release_pct"] == pytest.approx(100.0)


@pytest.mark.parametrize("glitch_at", [11e-6, 14e-6])
def test_core_start_release_reads_last_fall(tmp_path, wrdata, glitch_at):
    # The start-up's gate rising again for 1 us after an early fall: the last fall is the release.
    gate = SUPPLY - edge(CORE_T, 20e-6 - 1.5e-6, 1e-6, high=SUPPLY)
    gate[CORE_T < glitch_at] = 0.0
    write_core_start(wrdata, tau=5e-6, core_ok_at=20e-6, gate=gate)
    figures = core_start(tmp_path)
    assert figures["release_pct"] == pytest.approx(core_release_pct(5e-6, 20e-6), abs=0.01)


def test_core_start_gate_on_at_end_raises(tmp_path, wrdata):
    write_core_start(wrdata, tau=5e-6, core_ok_at=20e-6, gate=np.full_like(CORE_T, SUPPLY))
    with pytest.raises(BenchError, match="never lets go|still on"):
        core_start(tmp_path)


def test_core_start_core_ok_low_at_end_raises(tmp_path, wrdata):
    core_ok = edge(CORE_T, 20e-6 - 0.5e-6, 1e-6, high=SUPPLY)
    core_ok[CORE_T > 100e-6] = 0.0
    write_core_start(wrdata, tau=5e-6, core_ok_at=20e-6, core_ok=core_ok)
    with pytest.raises(BenchError, match="low at the end"):
        core_start(tmp_path)


def test_core_start_missing_record_raises(tmp_path):
    with pytest.raises(BenchError, match="core_start.txt is missing"):
        core_start(tmp_path)


def test_core_start_without_supply_ramp_raises(tmp_path, wrdata):
    write_core_start(wrdata, tau=5e-6, core_ok_at=20e-6, vdd=np.full_like(CORE_T, SUPPLY))
    with pytest.raises(BenchError, match="supply"):
        core_start(tmp_path)


def test_core_start_core_ok_never_rises_raises(tmp_path, wrdata):
    write_core_start(wrdata, tau=5e-6, core_ok_at=20e-6, core_ok=np.full_like(CORE_T, 0.1))
    with pytest.raises(BenchError, match="core_ok never rises"):
        core_start(tmp_path)


def test_core_start_vbg_never_settles_raises(tmp_path, wrdata):
    write_core_start(wrdata, tau=5e-6, core_ok_at=20e-6, vbg=0.6 * CORE_T / CORE_T[-1])
    with pytest.raises(ValueError, match="never settles"):
        core_start(tmp_path)


def test_core_start_garbled_file_raises(tmp_path, wrdata):
    wrdata("core_start.txt", CORE_T, CORE_T, CORE_T)
    with pytest.raises(BenchError, match="columns"):
        core_start(tmp_path)


# Core operating points

STATES_SUPPLY = 3.3
STATES_R3 = 100e3
DESIGN = 0.6 / STATES_R3


def states_current(vsg):
    """Square-law mirror: the design current at 1.13 V, zero below 0.8 V."""
    return DESIGN * (np.clip(vsg - 0.8, 0.0, None) / 0.33) ** 2


def write_core_states(wrdata, returned, release=75.0, top=1.9, start=1.13, current=None, passes=85.0):
    """Both sweeps of core_states for a returned current given as a function of % of the design current.

    The current test's gate qn falls linearly from the supply to zero between passes - 1% and
    passes + 1% of the design current.
    """
    current = current or states_current
    for name, vsg in (("core_states_fine.txt", np.arange(1.03, start + 0.1 + 1e-9, 0.002)),
                      ("core_states_coarse.txt", np.arange(start + 0.11, top + 1e-9, 0.01))):
        branch = current(vsg)
        pct = 100.0 * branch / DESIGN
        loop = returned(pct)
        cn = np.where(pct < release, STATES_SUPPLY, 0.0)
        qn = STATES_SUPPLY * np.clip((passes + 1.0 - pct) / 2.0, 0.0, 1.0)
        high = np.full_like(vsg, STATES_SUPPLY)
        wrdata(name, vsg, STATES_SUPPLY - vsg, -loop, loop, STATES_R3 * branch, branch / 8,
               cn, qn, high, high)
    # The closed loop at the design current, vbg at 600 mV
    wrdata("core_states_loop.txt", np.array([0.0]), np.array([0.6]), np.array([DESIGN / 8]))


def test_crossings_interpolate_and_sign_the_slope():
    vg = np.array([2.0, 1.9, 1.8, 1.7])
    pct = np.array([90.0, 100.0, 110.0, 120.0])
    # Rising with current, so falling with vg: stable, at 105%
    found = crossings(vg, np.array([-2e-6, -1e-6, 1e-6, 2e-6]), pct)
    assert len(found) == 1
    at, slope, stable = found[0]
    assert at == pytest.approx(105.0) and stable
    assert slope == pytest.approx(-2e-6 / 0.1)
    # The same curve the other way round is unstable
    at, slope, stable = crossings(vg, np.array([2e-6, 1e-6, -1e-6, -2e-6]), pct)[0]
    assert at == pytest.approx(105.0) and not stable and slope > 0


def test_crossings_skip_points_within_the_dead_band():
    vg = np.array([2.0, 1.9, 1.8, 1.7])
    pct = np.array([90.0, 100.0, 110.0, 120.0])
    found = crossings(vg, np.array([-1e-6, 1e-12, -1e-12, 3e-6]), pct)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(90.0 + 30.0 * 0.25)


def test_core_states_one_stable_crossing(tmp_path, wrdata):
    # The loop sinks below 100% and sources above it, like an amplifier with gain.
    write_core_states(wrdata, lambda pct: 1e-7 * (pct - 100.0))
    figures = core_states(tmp_path)
    assert figures["stable_states"] == 1
    assert figures["unstable_states"] == 0
    assert figures["state_pct"] == pytest.approx(100.0, abs=0.5)
    assert figures["release_pct"] == pytest.approx(75.0, abs=1.0)


@pytest.mark.parametrize("passes", [80.0, 88.0])
def test_core_states_current_test_passes_where_qn_falls(tmp_path, wrdata, passes):
    write_core_states(wrdata, lambda pct: 1e-7 * (pct - 100.0), passes=passes)
    assert core_states(tmp_path)["core_ok_pct"] == pytest.approx(passes, abs=0.05)


def test_core_states_current_test_that_never_passes_gives_the_highest_current(tmp_path, wrdata, capsys):
    write_core_states(wrdata, lambda pct: 1e-7 * (pct - 100.0), passes=1e6)
    figures = core_states(tmp_path)
    assert figures["core_ok_pct"] == pytest.approx(100.0 * states_current(1.9) / DESIGN)
    assert "never passes" in capsys.readouterr().out


def test_core_states_current_test_passing_throughout_gives_the_lowest_current(tmp_path, wrdata, capsys):
    write_core_states(wrdata, lambda pct: 1e-7 * (pct - 100.0), passes=0.0)
    figures = core_states(tmp_path)
    assert figures["core_ok_pct"] == pytest.approx(100.0 * states_current(1.03) / DESIGN)
    assert "passes over the whole sweep" in capsys.readouterr().out


def test_core_states_three_crossings(tmp_path, wrdata):
    # A second stable state at 250% with an unstable one at 180% between them
    write_core_states(wrdata, lambda pct: 1e-11 * (pct - 100.0) * (pct - 180.0) * (pct - 250.0))
    figures = core_states(tmp_path)
    assert figures["stable_states"] == 2
    assert figures["unstable_states"] == 1
    assert "state_pct" not in figures


def test_core_states_without_a_crossing(tmp_path, wrdata):
    # Sources everywhere and never touches zero: no state at all
    write_core_states(wrdata, lambda pct: 1e-6 + 1e-9 * (pct - 150.0) ** 2)
    figures = core_states(tmp_path)
    assert figures["stable_states"] == 0
    assert figures["unstable_states"] == 0


def test_core_states_ignores_a_state_below_the_release(tmp_path, wrdata):
    # A stable crossing at 50% lies below the 75% release and does not count
    write_core_states(wrdata, lambda pct: np.where(pct < 70.0, 1e-7 * (pct - 50.0), 1e-7 * (pct - 100.0)))
    figures = core_states(tmp_path)
    assert figures["stable_states"] == 1
    assert figures["state_pct"] == pytest.approx(100.0, abs=0.5)


def test_core_states_start_up_off_over_the_sweep(tmp_path, wrdata, capsys):
    # The start-up lets go below the sweep's lowest current, so every crossing lies above it
    write_core_states(wrdata, lambda pct: 1e-7 * (pct - 100.0), release=0.0)
    figures = core_states(tmp_path)
    assert figures["stable_states"] == 1
    assert figures["release_pct"] == pytest.approx(100.0 * states_current(1.03) / DESIGN)
    assert "off over the whole sweep" in capsys.readouterr().out


def test_core_states_short_sweep_raises(tmp_path, wrdata):
    write_core_states(wrdata, lambda pct: 1e-7 * (pct - 100.0), top=1.3)
    with pytest.raises(BenchError, match="short of 300%"):
        core_states(tmp_path)


def test_core_states_current_levelling_off_short_of_300_pct_passes(tmp_path, wrdata, capsys):
    # At the lowest supply the mirror runs out of headroom near 2.5 times the design current
    def levelled(vsg):
        return np.minimum(states_current(vsg), 2.5 * DESIGN)

    write_core_states(wrdata, lambda pct: 1e-7 * (pct - 100.0), current=levelled)
    assert core_states(tmp_path)["stable_states"] == 1
    assert "levels off at 250%" in capsys.readouterr().out


def test_core_states_start_up_never_releasing_raises(tmp_path, wrdata):
    write_core_states(wrdata, lambda pct: 1e-7 * (pct - 100.0), release=1e6)
    with pytest.raises(BenchError, match="still on"):
        core_states(tmp_path)


@pytest.mark.parametrize("name", ["core_states_fine.txt", "core_states_coarse.txt"])
def test_core_states_missing_sweep_raises(tmp_path, wrdata, name):
    write_core_states(wrdata, lambda pct: 1e-7 * (pct - 100.0))
    (tmp_path / name).unlink()
    with pytest.raises(BenchError, match="missing"):
        core_states(tmp_path)


def test_core_states_garbled_sweep_raises(tmp_path, wrdata):
    write_core_states(wrdata, lambda pct: 1e-7 * (pct - 100.0))
    path = tmp_path / "core_states_coarse.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(BenchError, match="numeric"):
        core_states(tmp_path)


def test_core_states_overlapping_parts_raise(tmp_path, wrdata):
    write_core_states(wrdata, lambda pct: 1e-7 * (pct - 100.0))
    coarse = np.loadtxt(tmp_path / "core_states_coarse.txt")
    coarse[:, ::2] -= 0.05
    np.savetxt(tmp_path / "core_states_coarse.txt", coarse)
    with pytest.raises(BenchError, match="rise strictly"):
        core_states(tmp_path)


# Core current check

def test_core_ratio_known_values():
    assert core_ratio(0.6) == pytest.approx(1.0)
    assert core_ratio(0.3) == pytest.approx(0.5)
    assert core_ratio(1.2) == pytest.approx(2.0)


def test_core_ratio_is_elementwise():
    assert np.allclose(core_ratio(np.array([0.6, 0.3, 0.894])), [1.0, 0.5, 1.49])


@pytest.mark.parametrize("ratio", [[1.02, 0.95, 1.10], [1.10, 1.02, 0.95], [0.95, 1.10, 1.02]])
def test_check_core_returns_lowest(ratio):
    assert check_core(np.array(ratio)) == pytest.approx(0.95)


def test_check_core_accepts_ninety_percent():
    assert check_core(np.array([0.9, 1.0])) == pytest.approx(0.9)


@pytest.mark.parametrize("ratio", [[1.0, 0.89, 1.0], [0.45, 1.0], [1.0, 0.0]])
def test_check_core_low_current_raises(ratio):
    with pytest.raises(BenchError, match="low-current"):
        check_core(np.array(ratio))


@pytest.mark.parametrize("ratio", [[1.0, 1.11, 1.0], [1.92, 1.0], [1.0, 1.92]])
def test_check_core_high_current_raises(ratio):
    with pytest.raises(BenchError, match="high-current"):
        check_core(np.array(ratio))


def test_check_core_accepts_one_hundred_ten_percent():
    assert check_core(np.array([1.1, 1.0])) == pytest.approx(1.0)


# Temperature coefficient

HOT = np.array([27.0, 40.25, 53.5, 66.75, 80.0, 85.0, 90.0, 95.0, 100.0, 105.0])
COLD = np.array([27.0, 13.6, 0.2, -13.2, -26.6, -40.0])
TOP = 5  # the last five hot points are the fine steps of tempco_top


LOGIC = 1.2


def write_tempco(wrdata, hot_v, cold_v, hot_ratio=None, cold_ratio=None, hot_ok=None, cold_ok=None,
                 margin_mv=lambda temps: 20.0 - 0.05 * (temps - 27.0), hot_vbg=None):
    """The sweeps from 27 C, with vbg set for the given core current ratios.

    core_ok_lv is at the logic supply unless given, and dk - va falls from 23.35 mV at -40 C to
    16.1 mV at 105 C unless margin_mv gives it.
    """
    hot_ratio = np.ones_like(HOT) if hot_ratio is None else np.asarray(hot_ratio)
    cold_ratio = np.ones_like(COLD) if cold_ratio is None else np.asarray(cold_ratio)
    hot_ok = np.full_like(HOT, LOGIC) if hot_ok is None else np.asarray(hot_ok)
    cold_ok = np.full_like(COLD, LOGIC) if cold_ok is None else np.asarray(cold_ok)
    hot_vbg = 0.6 * hot_ratio if hot_vbg is None else np.asarray(hot_vbg)
    hot_v = np.asarray(hot_v)
    for name, temps, vref, vbg, ok in (("hot", HOT[:-TOP], hot_v[:-TOP], hot_vbg[:-TOP], hot_ok[:-TOP]),
                                       ("top", HOT[-TOP:], hot_v[-TOP:], hot_vbg[-TOP:], hot_ok[-TOP:]),
                                       ("cold", COLD, cold_v, 0.6 * cold_ratio, cold_ok)):
        va = 0.55 - 2e-3 * (temps - 27.0)
        wrdata(f"tempco_{name}.txt", temps, vref, vbg, ok, np.full_like(temps, LOGIC),
               va + 1e-3 * margin_mv(temps), va)


def linear(temps, slope):
    return 0.6 * (1.0 + slope * (temps - 27.0))


@pytest.mark.parametrize("slope, low_mv, high_mv", [(10e-6, 599.598, 600.468), (-10e-6, 599.532, 600.402)])
def test_tempco_joins_both_sweeps(tmp_path, wrdata, slope, low_mv, high_mv):
    # The joined sweep has a mean temperature of 45.1 C, so the mean vref is 0.6 * (1 + 18.1 slope).
    write_tempco(wrdata, linear(HOT, slope), linear(COLD, slope))
    figures = tempco(tmp_path)
    assert figures["tc_ppm"] == pytest.approx(10.0 / (1.0 + 18.1 * slope), rel=1e-7)
    assert figures["vref_min_mv"] == pytest.approx(low_mv, abs=1e-6)
    assert figures["vref_max_mv"] == pytest.approx(high_mv, abs=1e-6)
    assert figures["core_ratio"] == pytest.approx(1.0)


def test_tempco_counts_room_temperature_once(tmp_path, wrdata):
    # The hot sweep's first point repeats 27 C, so an outlier there must not count.
    hot = np.full_like(HOT, 0.6)
    hot[0] = 0.6005
    write_tempco(wrdata, hot, np.full_like(COLD, 0.6))
    figures = tempco(tmp_path)
    assert figures["tc_ppm"] == 0.0
    assert figures["vref_max_mv"] == pytest.approx(600.0, abs=1e-6)


@pytest.mark.parametrize("hot_low, cold_low", [(0.95, 0.97), (0.97, 0.95)])
def test_tempco_core_ratio_is_lowest_of_both(tmp_path, wrdata, hot_low, cold_low):
    hot_ratio = np.ones_like(HOT)
    hot_ratio[-1] = hot_low
    cold_ratio = np.ones_like(COLD)
    cold_ratio[-1] = cold_low
    write_tempco(wrdata, linear(HOT, 10e-6), linear(COLD, 10e-6), hot_ratio, cold_ratio)
    assert tempco(tmp_path)["core_ratio"] == pytest.approx(0.95, rel=1e-8)


@pytest.mark.parametrize("sweep", ["hot", "cold"])
def test_tempco_low_core_current_raises(tmp_path, wrdata, sweep):
    low = {"hot_ratio": None, "cold_ratio": None}
    temps = HOT if sweep == "hot" else COLD
    low[f"{sweep}_ratio"] = np.where(temps == temps[-1], 0.5, 1.0)
    write_tempco(wrdata, linear(HOT, 10e-6), linear(COLD, 10e-6), **low)
    with pytest.raises(BenchError, match="50.0%"):
        tempco(tmp_path)


def test_tempco_core_ok_share_and_margin_in_the_closed_loop(tmp_path, wrdata):
    write_tempco(wrdata, linear(HOT, 10e-6), linear(COLD, 10e-6))
    figures = tempco(tmp_path)
    assert figures["core_ok_share"] == pytest.approx(1.0)
    assert figures["core_ok_margin_mv"] == pytest.approx(16.1, abs=1e-6)


@pytest.mark.parametrize("hot_low, cold_low", [(0.3, 0.9), (0.9, 0.3)])
def test_tempco_core_ok_share_is_the_lowest_of_both(tmp_path, wrdata, hot_low, cold_low):
    hot_ok = np.full_like(HOT, LOGIC)
    hot_ok[-1] = hot_low * LOGIC
    cold_ok = np.full_like(COLD, LOGIC)
    cold_ok[-1] = cold_low * LOGIC
    write_tempco(wrdata, linear(HOT, 10e-6), linear(COLD, 10e-6), hot_ok=hot_ok, cold_ok=cold_ok)
    assert tempco(tmp_path)["core_ok_share"] == pytest.approx(0.3)


def test_tempco_margin_takes_its_sign(tmp_path, wrdata):
    # The current test fails below 0 C: dk lies under va there
    write_tempco(wrdata, linear(HOT, 10e-6), linear(COLD, 10e-6), margin_mv=lambda temps: 0.3 * temps)
    assert tempco(tmp_path)["core_ok_margin_mv"] == pytest.approx(-12.0, abs=1e-6)


def test_tempco_swapped_sweeps_raise(tmp_path, wrdata):
    write_tempco(wrdata, linear(HOT, 10e-6), linear(COLD, 10e-6))
    hot = (tmp_path / "tempco_hot.txt").read_text()
    (tmp_path / "tempco_hot.txt").write_text((tmp_path / "tempco_cold.txt").read_text())
    (tmp_path / "tempco_cold.txt").write_text(hot)
    with pytest.raises(ValueError, match="rise strictly"):
        tempco(tmp_path)


@pytest.mark.parametrize("name", ["tempco_hot.txt", "tempco_top.txt", "tempco_cold.txt"])
def test_tempco_missing_sweep_raises(tmp_path, wrdata, name):
    write_tempco(wrdata, linear(HOT, 10e-6), linear(COLD, 10e-6))
    (tmp_path / name).unlink()
    with pytest.raises(BenchError, match="missing"):
        tempco(tmp_path)


def test_tempco_sweep_without_vbg_raises(tmp_path, wrdata):
    write_tempco(wrdata, linear(HOT, 10e-6), linear(COLD, 10e-6))
    wrdata("tempco_cold.txt", COLD, linear(COLD, 10e-6))
    with pytest.raises(BenchError, match="columns"):
        tempco(tmp_path)


# Power-up

POWER_T = np.arange(0.0, 300e-6 + STEP / 2, STEP)
FINAL = 0.6012


def closing_step(size):
    """A step of vref at 145 us that decays with 3 us."""
    return size * np.exp(-np.clip(POWER_T - 145e-6, 0.0, None) / 3e-6) * (POWER_T > 144.95e-6)


def powerup_signals(chosen=6):
    """A power-up record with known answers.

    vdd ramps over 100 us, so the first contest at 40.5 us sees 1.3365 V. vref dips 30 mV during
    the seven contests, which end at 140.5 us, then steps 10 mV at 145 us and re-enters 1% at
    146.526 us, after ready at 146 us.
    """
    t = POWER_T
    vdd = SUPPLY * np.clip(t / 100e-6, 0.0, 1.0)
    vref = (FINAL * (1.0 - np.exp(-np.clip(t - 12e-6, 0.0, None) / 5e-6))
            - 0.030 * ((t >= 60e-6) & (t < 100e-6))
            + closing_step(0.010))
    contest = sum(edge(t, start, 1e-6) - edge(t, start + 10e-6, 1e-6) for start in 40e-6 + 15e-6 * np.arange(7))
    bits = [edge(t, 150e-6, 1e-6) if chosen >> index & 1
            else 1.2 - edge(t, 150e-6, 1e-6) for index in range(3)]
    i_vdd = np.where(t < 200e-6, -100e-6, -20e-6)
    i_logic = np.where(t < 200e-6, -5e-6, -1e-6)
    # Two 1 us strobes in each contest, at 3 and 8 us into it
    strobe = sum(edge(t, start, 50e-9) - edge(t, start + 1e-6, 50e-9)
                 for start in 40e-6 + 15e-6 * np.arange(7)[:, None] + np.array([3e-6, 8e-6]) for start in start)
    return {"vref": vref, "vdd": vdd, "vbg": np.full_like(t, 0.6), "ready": edge(t, 145.5e-6, 1e-6),
            "contest": contest, "core_ok": edge(t, 30e-6, 1e-6), "cmp": np.zeros_like(t),
            "i_vdd": i_vdd, "i_logic": i_logic, "bit0": bits[0], "bit1": bits[1], "bit2": bits[2],
            "strobe": strobe}


def write_powerup(wrdata, signals):
    return wrdata("powerup.txt", POWER_T, *signals.values())


@pytest.mark.parametrize("chosen", [1, 6])
def test_powerup_figures(tmp_path, wrdata, chosen):
    write_powerup(wrdata, powerup_signals(chosen))
    figures = powerup(tmp_path)
    assert figures["chosen_pair"] == chosen
    assert figures["vref_mv"] == pytest.approx(1e3 * FINAL, abs=1e-6)
    assert figures["startup_us"] == pytest.approx(145.0 + 3.0 * math.log(10.0 / (10 * FINAL)), abs=0.005)
    assert figures["startup_us"] == pytest.approx(146.526, abs=0.005)
    assert figures["ready_us"] == pytest.approx(146.0, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(21.0, abs=1e-6)
    assert figures["contest_vdd_v"] == pytest.approx(1.3365, abs=1e-6)
    assert figures["closing_step_mv"] == pytest.approx(10.0, abs=1e-4)
    assert figures["vref_peak_mv"] == pytest.approx(1e3 * FINAL + 10.0, abs=0.01)
    assert figures["strobes"] == 14


def test_powerup_ready_sets_startup_after_settling(tmp_path, wrdata):
    signals = powerup_signals()
    signals["ready"] = edge(POWER_T, 200e-6, 1e-6)
    write_powerup(wrdata, signals)
    figures = powerup(tmp_path)
    assert figures["startup_us"] == pytest.approx(200.5, abs=1e-6)
    assert figures["ready_us"] == pytest.approx(200.5, abs=1e-6)


def test_powerup_closing_step_below_final(tmp_path, wrdata):
    signals = powerup_signals()
    signals["vref"] = signals["vref"] - closing_step(0.020)
    write_powerup(wrdata, signals)
    assert powerup(tmp_path)["closing_step_mv"] == pytest.approx(10.0, abs=1e-4)


def test_powerup_ready_never_rises_raises(tmp_path, wrdata):
    signals = powerup_signals()
    signals["ready"] = np.zeros_like(POWER_T)
    write_powerup(wrdata, signals)
    with pytest.raises(BenchError, match="ready never rises, after 14 strobes"):
        powerup(tmp_path)


def test_powerup_counts_strobes_that_stop_early(tmp_path, wrdata):
    # The logic restarts after the third contest's first phase and runs all seven again
    signals = powerup_signals()
    signals["strobe"] = signals["strobe"] + edge(POWER_T, 41e-6, 50e-9) - edge(POWER_T, 42e-6, 50e-9)
    write_powerup(wrdata, signals)
    assert powerup(tmp_path)["strobes"] == 15


def test_powerup_ready_high_from_start_raises(tmp_path, wrdata):
    # ready dips to 0.9 V but never passes half its swing.
    signals = powerup_signals()
    signals["ready"] = 1.2 - 0.3 * (edge(POWER_T, 100e-6, 1e-6, high=1.0) - edge(POWER_T, 145e-6, 1e-6, high=1.0))
    write_powerup(wrdata, signals)
    with pytest.raises(BenchError, match="ready never rises"):
        powerup(tmp_path)


def test_powerup_without_contest_raises(tmp_path, wrdata):
    signals = powerup_signals()
    signals["contest"] = np.zeros_like(POWER_T)
    write_powerup(wrdata, signals)
    with pytest.raises(BenchError, match="no contest"):
        powerup(tmp_path)


def test_powerup_contest_still_running_raises(tmp_path, wrdata):
    signals = powerup_signals()
    signals["contest"] = edge(POWER_T, 40e-6, 1e-6)
    write_powerup(wrdata, signals)
    with pytest.raises(BenchError, match="no contest"):
        powerup(tmp_path)


def test_powerup_vref_never_settles_raises(tmp_path, wrdata):
    signals = powerup_signals()
    signals["vref"] = FINAL * POWER_T / POWER_T[-1]
    write_powerup(wrdata, signals)
    with pytest.raises(ValueError, match="never settles"):
        powerup(tmp_path)


def test_powerup_missing_file_raises(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        powerup(tmp_path)


def test_powerup_missing_vector_raises(tmp_path, wrdata):
    signals = powerup_signals()
    del signals["strobe"]
    write_powerup(wrdata, signals)
    with pytest.raises(BenchError, match="26 expected"):
        powerup(tmp_path)


# Command line

def figures_printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_main_prints_figures(tmp_path, wrdata, monkeypatch, capsys):
    write_tempco(wrdata, linear(HOT, 10e-6), linear(COLD, 10e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["tempco"]) == 0
    figures = figures_printed(capsys.readouterr().out)
    assert set(figures) == {"core_ratio", "tc_ppm", "vbg_mv", "vref_min_mv", "vref_max_mv", "core_ok_share",
                            "core_ok_margin_mv"}
    assert figures["tc_ppm"] == pytest.approx(10.0 / (1.0 + 18.1e-5), rel=1e-6)
    assert figures["vref_min_mv"] == pytest.approx(599.598, abs=1e-3)


def test_main_reads_working_directory_without_signoff_dir(tmp_path, wrdata, monkeypatch, capsys):
    write_tempco(wrdata, linear(HOT, -10e-6), linear(COLD, -10e-6))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert main(["tempco"]) == 0
    assert figures_printed(capsys.readouterr().out)["vref_max_mv"] == pytest.approx(600.402, abs=1e-3)


def test_main_runs_core_start(tmp_path, wrdata, monkeypatch, capsys):
    write_core_start(wrdata, tau=8e-6, core_ok_at=30e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["core_start"]) == 0
    figures = figures_printed(capsys.readouterr().out.split("\n", 1)[1])
    assert figures == pytest.approx({"settle_us": 36.84, "release_pct": 90.70, "vref_peak_mv": 600.0,
                                    "core_ok_us": 30.0}, abs=0.01)


@pytest.mark.parametrize("argv", [[], ["noise"], ["tempco", "powerup"]])
def test_main_usage(argv, capsys):
    assert main(argv) == 2
    assert "usage" in capsys.readouterr().err


def test_main_missing_output_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["powerup"]) == 1
    assert "powerup.txt is missing" in capsys.readouterr().err


def test_main_value_error_fails(tmp_path, wrdata, monkeypatch, capsys):
    write_tempco(wrdata, linear(HOT, 10e-6), linear(COLD, 10e-6))
    (tmp_path / "tempco_hot.txt").write_text((tmp_path / "tempco_cold.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["tempco"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "rise strictly" in captured.err


# Reading transients

CASES = Path(__file__).parent / "cases"


def test_read_transient_merges_a_time_printed_twice():
    t, vectors = read_transient(CASES / "wrdata_repeated_time.txt", 13)
    raw_t, raw = read_wrdata(CASES / "wrdata_repeated_time.txt", 13)
    assert len(raw_t) == 6 and len(t) == 5
    assert np.all(np.diff(t) > 0)
    # The later of the two rows is kept
    assert vectors[7][2] == raw[7][3] and vectors[7][2] != raw[7][2]


def test_read_transient_rejects_a_falling_time(tmp_path):
    rows = np.loadtxt(CASES / "wrdata_repeated_time.txt")
    rows[[1, 4]] = rows[[4, 1]]
    np.savetxt(tmp_path / "powerup.txt", rows)
    with pytest.raises(BenchError, match="falls"):
        read_transient(tmp_path / "powerup.txt", 13)


def test_read_transient_keeps_a_strictly_rising_record(wrdata):
    path = wrdata("powerup.txt", np.array([0.0, 1e-9, 2e-9]), np.array([1.0, 2.0, 3.0]))
    t, (v,) = read_transient(path, 1)
    assert list(t) == [0.0, 1e-9, 2e-9] and list(v) == [1.0, 2.0, 3.0]


def test_tempco_vbg_is_the_hot_sweeps_first_point(tmp_path, wrdata):
    write_tempco(wrdata, linear(HOT, 10e-6), linear(COLD, 10e-6), cold_ratio=np.full_like(COLD, 0.5990 / 0.6),
                 hot_vbg=0.6012 + 1e-5 * (HOT - 27.0))
    assert tempco(tmp_path)["vbg_mv"] == pytest.approx(601.2, abs=1e-9)
