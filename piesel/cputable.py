"""CPU time by bench of a sign-off run, as the README's table.

    python3 -m piesel.cputable [RUN_FOLDER]      default build/signoff/piesel

A deck's run gives ngspice's own total analysis time (the decks end with `rusage time`), a die its
own note of the CPU time that it and its ngspice runs used. A run with neither is counted apart.
"""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)")
DIE = re.compile(r"^note: this die used (\d+) s of CPU time")


def run_seconds(folder):
    """CPU seconds of one run folder, or None where it recorded none."""
    command = folder / "command.log"
    if command.is_file():
        for line in reversed(command.read_text(errors="replace").splitlines()):
            match = DIE.match(line)
            if match:
                return float(match.group(1))
        return None
    deck = folder / "run.log"
    if deck.is_file():
        found = [float(match.group(1)) for line in deck.read_text(errors="replace").splitlines()
                 if (match := ANALYSIS.match(line.strip()))]
        return found[-1] if found else None
    return None


def table(run):
    """Rows (bench, runs, seconds each, total, runs without a record), longest total first."""
    rows = []
    for bench in sorted(path for path in (Path(run) / "spec").glob("*") if path.is_dir()):
        seconds = [run_seconds(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        known = [value for value in seconds if value is not None]
        if not seconds:
            continue
        total = sum(known)
        rows.append((bench.name, len(seconds), total / len(known) if known else None, total,
                     len(seconds) - len(known)))
    return sorted(rows, key=lambda row: -row[3])


def markdown(rows):
    lines = ["| Bench | Runs | CPU s each (mean) | CPU s in all |", "|---|---|---|---|"]
    for bench, runs, each, total, missing in rows:
        note = f" ({missing} runs without a record)" if missing else ""
        lines.append(f"| {bench} | {runs} | {'' if each is None else f'{each:,.0f}'} | {total:,.0f}{note} |")
    grand = sum(row[3] for row in rows)
    lines.append(f"| all | {sum(row[1] for row in rows)} | | {grand:,.0f} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = Path(argv[0] if argv else "build/signoff/piesel")
    if not (run / "spec").is_dir():
        print(f"cputable: {run / 'spec'} is missing", file=sys.stderr)
        return 1
    rows = table(run)
    if not rows:
        print(f"cputable: no runs under {run / 'spec'}", file=sys.stderr)
        return 1
    print(markdown(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
