"""Run folder locks"""

import fcntl
import os
import re
from pathlib import Path

# File of each run folder that its job holds
LOCK_NAME = "job.lock"

# Bytes of a lock file that a refused job reads
READ_LIMIT = 4096

# Text of a lock file, the holder's pid and command on one line
HOLDER_LINE = re.compile(r"([1-9][0-9]*) (\S[^\n]*)\n")


class LockError(RuntimeError):
    """A run folder that another job holds."""


def refusal(folder, path, text):
    """Return the message of a job that finds its run folder held."""
    match = HOLDER_LINE.fullmatch(text)
    if match is not None:
        return f"run folder {folder} is held by process {match.group(1)} ({match.group(2)})"
    found = "it is empty" if not text else f"it reads {text[:80]!r}"
    return f"run folder {folder} is held by a process that {path} does not name ({found})"


class RunLock:
    """An exclusive flock on the lock file of a run folder, held by one job.

    The flock alone decides. The holder's pid and command in the file only
    name it to a job that is refused, so a lock file that is empty or garbled
    refuses that job all the same. The flock belongs to the open file, which
    the job's ngspice processes do not inherit, so it ends with the job's
    process even when one of them lives on.
    """

    def __init__(self, folder, command):
        self.folder = Path(folder)
        self.path = self.folder / LOCK_NAME
        self.command = command
        self.descriptor = None

    def __enter__(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        descriptor = os.open(self.path, os.O_RDWR | os.O_CREAT | os.O_CLOEXEC, 0o644)

        # Take the lock, or stop naming its holder
        try:
            fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            text = os.pread(descriptor, READ_LIMIT, 0).decode(errors="backslashreplace")
            os.close(descriptor)
            raise LockError(refusal(self.folder, self.path, text)) from None
        except BaseException:
            os.close(descriptor)
            raise

        # Name this job in the lock file
        os.ftruncate(descriptor, 0)
        os.pwrite(descriptor, f"{os.getpid()} {self.command}\n".encode(), 0)
        self.descriptor = descriptor
        return self

    def __exit__(self, kind, value, traceback):
        # Clear the name before the lock goes, so that no stale pid is left
        try:
            os.ftruncate(self.descriptor, 0)
        finally:
            os.close(self.descriptor)
            self.descriptor = None
        return False
