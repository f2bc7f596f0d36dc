"""Print a run's figures for the make targets, from the folders that `signoff sim` leaves.

    python3 -m piesel.report sim OUT CORNER       the power-up: VREF, the chosen pair, the start-up time
    python3 -m piesel.report choice OUT CORNER    the first seeded die's power-up and choice
    python3 -m piesel.report mc OUT CORNER        the first seeded die's VREF errors
    python3 -m piesel.report tempco OUT CORNER    vbg at 27 C and the box tempco of vref

The figures are read from the run's own output, whatever the rows' statistic said, and a figure
that is missing fails.
"""

import re
import sys
from pathlib import Path

FIGURES = {
    "sim": ("powerup", "post.log", ("vref_mv", "chosen_pair", "startup_us", "ready_us", "idd_ua")),
    "choice": ("choice", "command.log", ("vref_mv", "transient_pair", "rule_pair", "startup_us",
                                         "choice_match", "survivor_offset_mv")),
    "mc": ("mismatch", "command.log", ("forced_error_pct", "vref_error_pct", "survivor", "survivor_offset_mv",
                                       "selection_loss_mv", "rest_offset_mv")),
    "tempco": ("tempco", "post.log", ("vbg_mv", "tc_ppm", "vref_min_mv", "vref_max_mv")),
}
LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class ReportError(Exception):
    """A run folder that does not hold the figures asked for."""


def run_folder(out, bench, corner, sampled):
    """The run's folder: the only one of the corner, or the sample with the lowest seed."""
    root = Path(out) / "spec" / bench
    if sampled:
        pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
        found = sorted((int(match.group(1)), path) for path in root.glob(f"{corner}_sample_*")
                       if (match := pattern.match(path.name)))
        if not found:
            raise ReportError(f"no sample folder of {bench} at {corner} under {root}")
        return found[0][1]
    found = [path for path in root.glob(f"{corner}*") if path.is_dir() and "_sample_" not in path.name]
    if len(found) != 1:
        raise ReportError(f"{len(found)} run folders of {bench} at {corner} under {root}, one expected")
    return found[0]


def figures_of(log):
    """{name: value text} of every 'name = number' line of a log; a later line wins."""
    if not log.is_file():
        raise ReportError(f"{log} is missing")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                float(match.group(2))
            except ValueError:
                raise ReportError(f"{log}: {line.strip()!r} is not a number") from None
            values[match.group(1)] = match.group(2)
    return values


def report(kind, out, corner):
    """The lines to print: the folder, then each figure."""
    bench, log_name, names = FIGURES[kind]
    folder = run_folder(out, bench, corner, sampled=kind in ("choice", "mc"))
    values = figures_of(folder / log_name)
    missing = [name for name in names if name not in values]
    if missing:
        raise ReportError(f"{folder / log_name} lacks {', '.join(missing)}")
    return [f"{bench} at {corner}, {folder.name}"] + [f"  {name} = {values[name]}" for name in names]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] not in FIGURES:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        lines = report(*argv)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
