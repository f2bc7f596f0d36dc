"""Run a signoff command and report its progress while it runs.

    python3 -m piesel.watch OUT -- COMMAND...

Every minute it prints how long the command has run and how many run folders it has started under
OUT/spec, then it prints the command's own output and exits with its status.
"""

import subprocess
import sys
import time
from pathlib import Path

INTERVAL = 60


def started_runs(out):
    """The run folders under out/spec."""
    return sum(path.is_dir() for path in (Path(out) / "spec").glob("*/*"))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or argv[1] != "--":
        print(__doc__, file=sys.stderr)
        return 2
    out, command = argv[0], argv[2:]
    started = time.monotonic()
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as child:
        while True:
            try:
                output, _ = child.communicate(timeout=INTERVAL)
                break
            except subprocess.TimeoutExpired:
                minutes = (time.monotonic() - started) / 60
                print(f"running for {minutes:.0f} min, {started_runs(out)} run folders started", flush=True)
    print(output, end="")
    return child.returncode


if __name__ == "__main__":
    sys.exit(main())
