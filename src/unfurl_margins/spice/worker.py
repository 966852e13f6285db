"""ngspice session worker"""

import ctypes
import json
import os
import signal
import sys
from pathlib import Path

from .runner import SimulationError
from .shared import Ngspice


def reply(stream, **fields):
    stream.write(json.dumps(fields) + "\n")
    stream.flush()


def run_step(ngspice, request):
    """Run one step's commands and return the files that it must write."""
    outputs = request["outputs"]
    for name in outputs:
        Path(name).unlink(missing_ok=True)
    logs = []
    for command in request["commands"]:
        logs.append(f"> {command}")
        start = len(ngspice.lines)
        try:
            logs.append(ngspice.command(command, request["where"]))
        except SimulationError as error:
            error.log = "\n".join([*logs, *ngspice.lines[start:]])
            raise

    # Refuse a step that left a file out
    files = {}
    for name in outputs:
        path = Path(name)
        if not path.is_file() or path.stat().st_size == 0:
            error = SimulationError(f"{request['where']}: ngspice wrote no {name}")
            error.log = "\n".join(logs)
            raise error
        files[name] = path.read_text()
        path.unlink()
    return "\n".join(logs), files


def serve(library, requests, replies):
    """Answer requests, one JSON line each, until quit or the end of input."""
    try:
        ngspice = Ngspice(library)
    except SimulationError as error:
        reply(replies, ok=False, error=str(error), log="")
        return 1
    reply(replies, ok=True, log="\n".join(ngspice.lines))

    for line in requests:
        request = json.loads(line)
        if request["op"] == "quit":
            reply(replies, ok=True, log="")
            return 0
        try:
            log, files = run_step(ngspice, request)
        except SimulationError as error:
            reply(replies, ok=False, error=str(error), log=getattr(error, "log", ""))
            return 1
        reply(replies, ok=True, log=log, outputs=files)
    return 0


# prctl option of linux/prctl.h
PR_SET_PDEATHSIG = 1


def die_with_parent(parent):
    """Have the kernel kill this worker when its session's process ends.

    The kernel sends the signal when the thread that started the worker ends,
    not its process, so a session opened from a short-lived thread would lose
    its worker early. A parent that ended before the call is seen by the
    worker's new parent id.
    """
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        number = ctypes.get_errno()
        raise OSError(number, f"prctl(PR_SET_PDEATHSIG) failed: {os.strerror(number)}")
    if os.getppid() != parent:
        raise OSError(f"the session's process {parent} ended before its worker started")


def main():
    library, parent = sys.argv[1], int(sys.argv[2])
    die_with_parent(parent)

    # Keep replies on their own descriptor, because ngspice prints some lines
    # straight to stdout
    replies = os.fdopen(os.dup(1), "w")
    os.dup2(2, 1)
    sys.stdout = sys.stderr
    return serve(library, sys.stdin, replies)


if __name__ == "__main__":
    sys.exit(main())
