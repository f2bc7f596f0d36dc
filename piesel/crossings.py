"""Run each block's shortest bench at the crossings, and the mismatch set at one, then write doc/crossings.rst.

    python3 -m piesel.crossings [-j CORES]

The corners are in crossings/crossings.toml. Every run's rows and figures go into the document,
failures too, with the commit that was run.
"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"
DOCUMENT = ROOT / "doc" / "crossings.rst"
CORNERS = ("slow_cold_high", "fast_hot_low", "hbt_wcs_res_bcs", "ss_hbt_wcs_res_bcs", "hbt_bcs_res_wcs")
# The shortest bench of each block, with the settings that make one run of it
BENCHES = {
    "tempco": ("banba_core, core_support", []),
    "core_states": ("banba_core, core_support", []),
    "core_start": ("core_support", ["--at", "ramp_us=10", "--at", "offset_mv=1.6"]),
    "core_loop": ("error_amp, candidate_bank", []),
    "buffer_loop": ("output_buffer", []),
    "load": ("output_buffer", []),
    "comparator_check": ("survivor_comparator", []),
    "level_shift_check": ("level_shifters", []),
}
MISMATCH_CORNER = "hbt_wcs_res_bcs"
DIES = 30


def runs(cores):
    """(name, corner, command) of every bench run, then of the mismatch set on cores at a time."""
    planned = []
    for bench, (_, extra) in BENCHES.items():
        for corner in CORNERS:
            out = OUT / corner / bench
            planned.append((bench, corner, ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
                                            "--out", str(out)] + extra))
    out = OUT / MISMATCH_CORNER / "mismatch"
    planned.append(("mismatch", MISMATCH_CORNER, ["signoff", "sim", CONFIG, "mismatch", "--corner", MISMATCH_CORNER,
                                                  "--samples", str(DIES), "-j", str(cores), "--out", str(out)]))
    return planned


def run(entry):
    bench, corner, command = entry
    print(f"crossings: {bench} at {corner}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    return bench, corner, done.returncode, lines


def document(results, commit):
    """The text of doc/crossings.rst."""
    text = ["Crossings",
            "=========",
            "",
            "This file is written by ``make crossings`` (python3 -m piesel.crossings); edit the generator, not",
            "the file. Each block's shortest bench ran once at each crossing of crossings/crossings.toml, and",
            f"the mismatch set ran {DIES} dies at {MISMATCH_CORNER}, on commit {commit} (schematic unless a line",
            "says extracted). Every line that signoff printed for a run is kept, failures too.",
            ""]
    for bench, corner, status, lines in results:
        title = f"{bench} at {corner}" + ("" if status == 0 else f" (signoff exited with {status})")
        text += [title, "-" * len(title), "", "::", ""]
        text += [f"    {line}" for line in lines] or ["    (no output)"]
        text.append("")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", type=int, default=2, help="runs at a time, each on one core")
    options = parser.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    cores = max(1, options.j)
    planned = runs(cores)
    with ThreadPoolExecutor(max_workers=cores) as pool:
        results = list(pool.map(run, planned[:-1]))
    results.append(run(planned[-1]))
    DOCUMENT.write_text(document(results, commit) + "\n")
    failed = [f"{bench} at {corner}" for bench, corner, status, _ in results if status]
    print(f"crossings: wrote {DOCUMENT.relative_to(ROOT)}; {len(failed)} of {len(results)} runs failed"
          + (f": {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
