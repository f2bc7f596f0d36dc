"""Figures from the files that the benches write."""

import os
import sys
from pathlib import Path

import numpy as np

from .startup import settle_us, startup_us
from .tempco import box_tc_ppm


class BenchError(Exception):
    """A bench output that cannot give its figures."""


def read_wrdata(path, columns, least_rows=2):
    """Return the scale and `columns` vectors of an ngspice wrdata file.

    wrdata writes the scale before every vector, so a file of n vectors has
    2 n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is not a numeric table: {error}") from None
    if data.shape[0] < least_rows:
        raise BenchError(f"{path} has {data.shape[0]} rows")
    if data.shape[1] != 2 * columns:
        raise BenchError(f"{path} has {data.shape[1]} columns, {2 * columns} expected")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    if np.any(data[:, 2::2] != data[:, :1]):
        raise BenchError(f"{path} has scale columns that differ")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def read_transient(path, columns):
    """read_wrdata for a transient: rows of one printed time are merged, keeping the last.

    wrdata prints time to 9 significant digits, so two time points closer than that near a
    breakpoint print equal (seen twice in 34,793 rows of a seeded die's power-up). A time that
    falls is still an error.
    """
    t, vectors = read_wrdata(path, columns)
    if np.any(np.diff(t) < 0):
        raise BenchError(f"{path} has a time that falls")
    keep = np.append(t[1:] != t[:-1], True)
    return t[keep], [vector[keep] for vector in vectors]


def first_rise(t, signal, level):
    """Time of the first rising crossing of level, or None."""
    above = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    if above.size == 0:
        return None
    index = above[0]
    span = signal[index + 1] - signal[index]
    return float(t[index] + (level - signal[index]) / span * (t[index + 1] - t[index]))


def core_start(folder):
    """Settling of vbg after the supply ramp, the core's current at the start-up's release and the peak of vref.

    The current is read from the start-up's tap XPX, an eighth of the core mirror, and the release
    is the last fall of the start-up's gate cn.
    """
    t, (vdd, vbg, core_ok, vref, gate, tap) = read_transient(folder / "core_start.txt", 6)

    # Take the ramp's end as the supply's arrival within 0.1% of its final value
    supply = vdd[-1]
    ramp_end = first_rise(t, vdd, 0.999 * supply)
    if ramp_end is None:
        raise BenchError("the supply never reaches its final value")
    settle = settle_us(t, vbg, t0=ramp_end, band=0.01, window=20e-6)

    # Read the tap's current where the start-up lets go for good
    # The gate is taken against the supply of the moment: on a 1 ms ramp it falls while the supply
    # is still far below its final value.
    share = gate / np.maximum(vdd, 1e-3)
    if share[-1] > 0.5:
        raise BenchError("the start-up is still on at the end")
    release = last_fall(t, share, 0.5)
    if release is None:
        raise BenchError("the start-up never lets go")
    final = tap[t >= t[-1] - 20e-6].mean()
    if final <= 0:
        raise BenchError("the core carries no current at the end")
    release_pct = 100.0 * np.interp(release, t, tap) / final

    # core_ok must rise for good
    # A glitch while the detector's nodes are still charging does not count: the logic
    # restarts its count whenever core_ok falls before ready.
    rise = last_rise(t, core_ok, supply / 2)
    if rise is None:
        raise BenchError("core_ok never rises")
    if core_ok[-1] < supply / 2:
        raise BenchError("core_ok is low at the end")
    print(f"settles {settle:.2f} us after the ramp, start-up off at {release * 1e6:.2f} us, "
          f"core_ok for good at {rise * 1e6:.2f} us")
    return {"settle_us": settle, "release_pct": release_pct, "vref_peak_mv": 1e3 * float(vref.max()),
            "core_ok_us": 1e6 * rise}


def core_ratio(vbg):
    """The core's current over its design value at each point, read as vbg over 600 mV.

    vbg is the output branch's current into R3, and the drawn core's devices carry no names to probe.
    """
    return np.asarray(vbg, dtype=float) / 0.6


def check_core(ratio):
    """Fail a DC bench whose core rests below 90% or above 110% of its expected current."""
    low = float(np.min(ratio))
    if low < 0.9:
        raise BenchError(f"core current at {100 * low:.1f}% of its design value (vbg over 600 mV), "
                         f"the core rests in a low-current state")
    high = float(np.max(ratio))
    if high > 1.1:
        raise BenchError(f"core current at {100 * high:.1f}% of its design value (vbg over 600 mV), "
                         f"the core rests in a high-current state")
    return low


TEMPCO_COLUMNS = 6


def tempco(folder):
    """Box-method temperature coefficient of vref, and core_ok in the closed loop, from sweeps outward from 27 C.

    tempco_hot runs from 27 C up, tempco_top on from there in finer steps to the hot end, and
    tempco_cold from 27 C down. Each holds vref, vbg, core_ok_lv, vdd_logic, and the current test's
    inputs dk and va.
    """
    parts = [read_wrdata(folder / f"tempco_{name}.txt", TEMPCO_COLUMNS) for name in ("hot", "top", "cold")]
    (hot_t, hot), (top_t, top), (cold_t, cold) = parts
    temps = np.concatenate((cold_t[::-1], hot_t[1:], top_t))
    vref = np.concatenate((cold[0][::-1], hot[0][1:], top[0]))
    vbg = np.concatenate((cold[1], hot[1], top[1]))
    core_ok, logic, dk, va = (np.concatenate((cold[n], hot[n], top[n])) for n in range(2, TEMPCO_COLUMNS))
    return {"core_ratio": check_core(core_ratio(vbg)), "tc_ppm": box_tc_ppm(temps, vref), "vbg_mv": 1e3 * hot[1][0],
            "vref_min_mv": 1e3 * vref.min(), "vref_max_mv": 1e3 * vref.max(),
            "core_ok_share": float(np.min(core_ok / logic)), "core_ok_margin_mv": 1e3 * float(np.min(dk - va))}


CORE_STATES_COLUMNS = 9


def read_core_states(folder):
    """Both parts of the core_states sweep, joined in order of rising core current, and the loop's scale.

    Each sweep file holds, against the Vsg that holds vg: vg, i(vdrive), i(vamp), vbg, the current
    of the start-up's tap XPX (an eighth of the core mirror), the start-up's gate cn, qn, ocn and
    core_ok. The fine part runs up from below the start-up's release, the coarse part on from there.
    core_states_loop.txt holds vbg and the tap current of the closed loop in its last row.
    """
    fine_vsg, fine = read_wrdata(folder / "core_states_fine.txt", CORE_STATES_COLUMNS)
    coarse_vsg, coarse = read_wrdata(folder / "core_states_coarse.txt", CORE_STATES_COLUMNS)
    vsg = np.concatenate((fine_vsg, coarse_vsg))
    if np.any(np.diff(vsg) <= 0):
        raise BenchError("the joined sweep's Vsg does not rise strictly")
    _, (vbg, tap) = read_wrdata(folder / "core_states_loop.txt", 2, least_rows=1)
    loop_vbg, loop_tap = float(vbg[-1]), float(tap[-1])
    if loop_tap <= 0 or not 0.3 < loop_vbg < 0.9:
        raise BenchError(f"the closed loop is not at its current (vbg {loop_vbg:.3f} V, tap {loop_tap:.3g} A)")
    design_tap = loop_tap * 0.6 / loop_vbg
    return vsg, [np.concatenate(pair) for pair in zip(fine, coarse)], design_tap


def crossings(vg, returned, pct, dead=1e-9):
    """Zeros of the current that the loop returns into vg, as (pct, slope in A/V, stable).

    A point within dead of zero takes no sign. A crossing lies between the last signed point
    before it and the first after, and is stable where the returned current falls as vg rises.
    """
    signed = np.nonzero(np.abs(returned) > dead)[0]
    found = []
    for before, after in zip(signed[:-1], signed[1:]):
        if np.sign(returned[before]) == np.sign(returned[after]):
            continue
        share = returned[before] / (returned[before] - returned[after])
        at = pct[before] + share * (pct[after] - pct[before])
        slope = (returned[after] - returned[before]) / (vg[after] - vg[before])
        found.append((float(at), float(slope), bool(slope < 0)))
    return found


def current_test_pct(pct, qn, supply):
    """The core current above which core_ok's current test passes for good, in % of the design current.

    The test passes where its gate qn is low. A test that passes over the whole sweep passes below
    its lowest current, and one that never passes lies above its highest; either end is returned.
    """
    failing = np.nonzero(qn > supply / 2)[0]
    if failing.size == 0:
        print(f"core_ok's current test passes over the whole sweep, so below {pct[0]:.1f}% of the design current")
        return float(pct[0])
    last = failing[-1]
    if last == pct.size - 1:
        print(f"core_ok's current test never passes up to {pct[-1]:.1f}% of the design current")
        return float(pct[-1])
    share = (qn[last] - supply / 2) / (qn[last] - qn[last + 1])
    return float(pct[last] + share * (pct[last + 1] - pct[last]))


def core_states(folder):
    """Stable operating points of the core above the start-up's release."""
    vsg, (vg, i_drive, i_amp, vbg, tap, cn, qn, ocn, core_ok), design_tap = read_core_states(folder)
    supply = float(np.max(vg + vsg))

    # Scale the tap current by its value where vbg is 600 mV in the closed loop
    # The sweep must pass three times the design current, or reach the supply's headroom, where the
    # current rises by less than 5% over its last 0.1 V
    pct = 100.0 * tap / design_tap
    if pct.max() < 300.0:
        tail = pct[vsg >= vsg[-1] - 0.1]
        if tail[-1] - tail[0] > 0.05 * tail[-1]:
            raise BenchError(f"the sweep ends at {pct.max():.0f}% of the design current, short of 300%, "
                             "and the current still rises")
        print(f"the current levels off at {pct.max():.0f}% of the design current, the supply's headroom")

    # Find the start-up's release, above which it stays off
    # A start-up that is off over the whole sweep releases below its lowest current
    on = np.nonzero(cn > supply / 2)[0]
    if on.size:
        if on[-1] == pct.size - 1:
            raise BenchError("the start-up is still on at the end of the sweep")
        release = float(pct[on[-1] + 1])
    else:
        release = float(pct[0])
        print(f"the start-up is off over the whole sweep, so it releases below {release:.1f}% of the design current")

    # The loop returns into vg whatever the holding source must take out
    returned = -i_drive
    found = crossings(vg, returned, pct)
    stable = [state for state in found if state[2] and state[0] > release]
    for number, (at, slope, is_stable) in enumerate(found, 1):
        kind = "stable" if is_stable else "unstable"
        where = "above" if at > release else "below"
        print(f"crossing {number}: {at:.1f}% of the design current, slope {slope * 1e6:.3g} uA/V, "
              f"{kind}, {where} the release")
    figures = {"stable_states": len(stable), "unstable_states": len(found) - sum(s[2] for s in found),
               "release_pct": release, "core_ok_pct": current_test_pct(pct, qn, supply)}
    if len(stable) == 1:
        figures["state_pct"] = stable[0][0]
    return figures


def last_rise(t, signal, level):
    """Time of the last rising crossing of level, or None."""
    above = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    if above.size == 0:
        return None
    index = above[-1]
    span = signal[index + 1] - signal[index]
    return float(t[index] + (level - signal[index]) / span * (t[index + 1] - t[index]))


def last_fall(t, signal, level):
    """Time of the last falling crossing of level, or None."""
    below = np.nonzero((signal[:-1] >= level) & (signal[1:] < level))[0]
    if below.size == 0:
        return None
    index = below[-1]
    span = signal[index + 1] - signal[index]
    return float(t[index] + (level - signal[index]) / span * (t[index + 1] - t[index]))


# Half the lowest logic supply of the corners (1.08 V): a line that never rises counts no edge
LOGIC_HALF = 0.5


def strobe_edges(t, strobe, half):
    """Times of the strobe's rises and falls through half."""
    above = strobe >= half
    rises = t[1:][~above[:-1] & above[1:]]
    falls = t[1:][above[:-1] & ~above[1:]]
    return list(rises), list(falls)


def powerup(folder):
    """Start-up, final vref, supply current and chosen pair of the whole-circuit transient."""
    t, (vref, vdd, vbg, ready, contest, core_ok, cmp, i_vdd, i_logic, bit0, bit1, bit2, strobe) = \
        read_transient(folder / "powerup.txt", 13)
    window = t >= t[-1] - 20e-6
    strobes = len(strobe_edges(t, strobe, LOGIC_HALF)[0])
    logic_high = ready.max()
    if logic_high < LOGIC_HALF:
        raise BenchError(f"ready never rises, after {strobes} strobes")
    half = logic_high / 2
    ready_time = first_rise(t, ready, half)
    if ready_time is None:
        raise BenchError("ready never rises through half its swing")

    # Read the selection
    first_contest = first_rise(t, contest, half)
    closing = last_fall(t, contest, half)
    if first_contest is None or closing is None:
        raise BenchError("no contest ran")
    chosen = sum(int(bit[-1] > half) << index for index, bit in enumerate((bit0, bit1, bit2)))
    final = vref[window].mean()
    after = t > closing
    print(f"first contest at {first_contest * 1e6:.2f} us, loop closed at {closing * 1e6:.2f} us")

    return {
        "vref_mv": 1e3 * final,
        "startup_us": startup_us(t, vref, ready, t0=0.0, band=0.01, window=20e-6),
        "ready_us": 1e6 * ready_time,
        "idd_ua": -1e6 * (i_vdd[window].mean() + i_logic[window].mean()),
        "chosen_pair": chosen,
        "contest_vdd_v": float(np.interp(first_contest, t, vdd)),
        "closing_step_mv": 1e3 * float(np.max(np.abs(vref[after] - final))),
        "vref_peak_mv": 1e3 * float(vref.max()),
        "strobes": strobes,
    }


BENCHES = {"core_start": core_start, "core_states": core_states, "tempco": tempco, "powerup": powerup}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m piesel.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except (BenchError, ValueError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
