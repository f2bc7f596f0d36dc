"""The README's plots, drawn from a sign-off run's folders.

    python3 -m piesel.plots RUN_FOLDER

RUN_FOLDER is build/signoff/piesel/spec of a `signoff run`, or of a `signoff sim` with the same
benches. It writes doc/powerup_typ.png (the whole-circuit power-up at typ) and doc/tempco.png
(VREF over temperature at the three corners, nominal devices). Both files say in their title
which run folder they came from.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .post import read_transient, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def powerup_plot(run, out):
    folder = run / "powerup" / "typ"
    t, (vref, vdd, vbg, ready, contest, core_ok, *_rest) = read_transient(folder / "powerup.txt", 13)
    us = 1e6 * t
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(us, 1e3 * vref, label="vref")
    top.plot(us, 1e3 * vbg, label="vbg", linewidth=0.8)
    top.axhspan(594, 606, color="0.9", label="600 mV ± 1%")
    top.set_ylim(0, max(800, 1050 * vref.max()))
    top.set_ylabel("mV")
    top.legend(loc="lower right", fontsize=8)
    bottom.plot(us, vdd, label="vdd")
    bottom.plot(us, core_ok, label="core_ok_lv")
    bottom.plot(us, contest, label="contest", linewidth=0.6)
    bottom.plot(us, ready, label="ready")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center right", fontsize=7, ncol=2)
    figure.suptitle("Piesel power-up and selection, typ, schematic (nominal devices)", fontsize=10)
    figure.text(0.01, 0.005, f"from {folder}", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def tempco_plot(run, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in ("typ", "slow", "fast"):
        folder = run / "tempco" / corner
        temps, volts = [], []
        for name in ("tempco_cold.txt", "tempco_hot.txt", "tempco_top.txt"):
            scale, (vref, _vbg) = read_wrdata(folder / name, 2)
            temps += list(scale)
            volts += list(vref)
        order = np.argsort(temps)
        axes.plot(np.asarray(temps)[order], 1e3 * np.asarray(volts)[order], marker=".", label=corner)
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("vref (mV)")
    axes.legend(fontsize=8)
    axes.grid(linewidth=0.3)
    figure.suptitle("VREF over temperature, schematic (nominal devices)", fontsize=10)
    figure.text(0.01, 0.005, f"from {run / 'tempco'}", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(argv[0])
    powerup_plot(run, ROOT / "doc" / "powerup_typ.png")
    tempco_plot(run, ROOT / "doc" / "tempco.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
