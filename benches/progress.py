"""Follows a whole-circuit run while signoff runs it: the bench sequencer's command lines, with the
simulated and wall time, from the run's log. `python3 benches/progress.py RUN_FOLDER` stops when it
is killed or when the log says that ngspice has finished."""

import sys
import time
from pathlib import Path

POLL = 2.0
DONE = ("No. of Data Rows", "Simulation interrupted", "simulation(s) aborted")


def new_lines(path, position):
    """Whole lines written to a file after a byte position, and the position after them."""
    with open(path, "rb") as log:
        log.seek(position)
        chunk = log.read()
    complete = chunk.rfind(b"\n") + 1
    return chunk[:complete].decode(errors="replace").splitlines(), position + complete


def follow(folder, started, out=sys.stdout, poll=POLL, limit=None):
    log = Path(folder) / "run.log"
    position = 0
    polls = 0
    while limit is None or polls < limit:
        polls += 1
        if not log.exists() or log.stat().st_mtime < started:
            time.sleep(poll)
            continue
        lines, position = new_lines(log, position)
        for line in lines:
            if line.startswith("bench: "):
                print(f"[{time.time() - started:5.0f} s] {line[len('bench: '):]}", file=out, flush=True)
            elif any(line.strip().startswith(mark) for mark in DONE):
                print(f"[{time.time() - started:5.0f} s] ngspice has finished, measuring", file=out, flush=True)
                return
        time.sleep(poll)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: progress.py RUN_FOLDER")
    print("whole circuit running in ngspice; the bench's commands follow, with the simulated time", flush=True)
    follow(sys.argv[1], time.time())
