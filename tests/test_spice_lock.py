"""Run folder locks"""

import fcntl
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from synthetic import stub_root
from unfurl_margins import cli
from unfurl_margins.dc import bench
from unfurl_margins.dc.bench import BenchError
from unfurl_margins.spice.lock import LOCK_NAME, LockError, RunLock

CASES = Path(__file__).resolve().parent / "cases" / "session"
CORNER = "tt_025C_1v80"
JOB = f"{CORNER}/stub_inverter"

# Each job's arguments and run folder under build/runs/CORNER/CELL
JOBS = {
    "dc": (["dc", JOB], "dc"),
    "holdout": (["holdout", JOB], "holdout"),
    "squarelaw": (["squarelaw", JOB], "squarelaw"),
    "cap": (["cap", JOB], "cap"),
    "tran": (["tran", JOB, "A", "Y"], "tran/A_Y"),
}

# A process that holds a run folder until its input ends
HOLDER_SCRIPT = """
import sys
from unfurl_margins.spice.lock import RunLock

with RunLock(sys.argv[1], sys.argv[2]):
    print("held", flush=True)
    sys.stdin.readline()
"""

# A job that takes the stub cell's netlist as it stands
JOB_SCRIPT = """
import sys
from unfurl_margins import cli

cli.current_netlist = lambda project, cell: cell.netlist_path(project.root)
sys.exit(cli.main(sys.argv[1:]))
"""

# Seconds after which a job or a holder counts as hung, as a job that waited for a lock would, and fails the test
HANG_SECONDS = 60


@pytest.fixture
def root(tmp_path, monkeypatch):
    """Make a project root whose one cell is the behavioural inverter."""
    monkeypatch.setattr(cli, "current_netlist", lambda project, cell: cell.netlist_path(project.root))
    return stub_root(tmp_path, CASES, ["stub_inverter.sp"])


def run_folder(root, name):
    return root / "build" / "runs" / CORNER / "stub_inverter" / JOBS[name][1]


def run_job(root, name):
    """Run one unfurl job as a process of its own and return its status and its error output."""
    completed = subprocess.run(
        [sys.executable, "-c", JOB_SCRIPT, "--root", str(root), *JOBS[name][0]],
        capture_output=True,
        text=True,
        timeout=HANG_SECONDS,
    )
    print(completed.stderr.strip())
    return completed.returncode, completed.stderr


def run_job_here(root, name, capsys):
    """Run one unfurl job in this process and return its status and its error output."""
    status = cli.main(["--root", str(root), *JOBS[name][0]])
    captured = capsys.readouterr()
    with capsys.disabled():
        print(captured.out.strip())
        print(captured.err.strip())
    return status, captured.err


@pytest.fixture
def holder():
    """Start processes that hold a run folder, and end them after the test."""
    processes = []

    def start(folder, command):
        process = subprocess.Popen(
            [sys.executable, "-c", HOLDER_SCRIPT, str(folder), command],
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            text=True,
        )
        processes.append(process)
        assert process.stdout.readline() == "held\n", f"holder {process.pid} took no lock"
        return process

    yield start
    for process in processes:
        process.stdin.close()
        process.wait(timeout=HANG_SECONDS)


@pytest.mark.parametrize("name", sorted(JOBS))
def test_second_job_on_a_held_folder_is_refused_at_once(root, holder, name):
    folder = run_folder(root, name)
    command = f"unfurl {' '.join(JOBS[name][0])}"
    first = holder(folder, command)
    print(f"lock: unfurl {name} on {folder}, which process {first.pid} holds")

    # Expect the holder named, and nothing written beside its lock
    status, errors = run_job(root, name)
    assert status == 2
    assert errors == f"unfurl {name}: run folder {folder} is held by process {first.pid} ({command})\n"
    assert os.listdir(folder) == [LOCK_NAME]
    assert list((root / "build" / "runs" / CORNER / "stub_inverter").glob("*.json")) == []


# Failures of a job that holds its run folder
FAILURES = {
    "project_error": (BenchError("stub_inverter A at tt_025C_1v80: coarse: no answer"), 2),
    "interrupt": (KeyboardInterrupt(), 130),
    "terminate": (KeyboardInterrupt("SIGTERM"), 143),
}


@pytest.mark.parametrize("failure", sorted(FAILURES))
def test_lock_is_released_when_its_job_fails(root, capsys, monkeypatch, failure):
    error, expected = FAILURES[failure]
    folder = run_folder(root, "dc")
    print(f"lock: unfurl dc failing by {error!r}, then unfurl dc again")

    # Fail the first job inside its lock
    def failing_characterise(project, sessions, cell, corner, run_dir):
        assert (Path(run_dir) / LOCK_NAME).read_text() == f"{os.getpid()} unfurl dc {JOB}\n"
        raise error

    monkeypatch.setattr(bench, "characterise", failing_characterise)
    status, errors = run_job_here(root, "dc", capsys)
    assert status == expected, errors
    assert (folder / LOCK_NAME).read_text() == ""

    # Expect the next job to take the lock and write its result
    monkeypatch.setattr(bench, "characterise", lambda *arguments: {"core_seconds": 0.0})
    status, errors = run_job_here(root, "dc", capsys)
    assert status == 0, errors
    assert (folder.parent / "dc.json").is_file()


# Lock file texts of a holder that gives no usable name
GARBLED = {
    "empty": b"",
    "no_pid": b"unfurl dc tt_025C_1v80/stub_inverter\n",
    "pid_zero": b"0 unfurl dc tt_025C_1v80/stub_inverter\n",
    "negative_pid": b"-1 unfurl dc tt_025C_1v80/stub_inverter\n",
    "no_command": b"4242\n",
    "no_newline": b"4242 unfurl dc tt_025C_1v80/stub_inverter",
    "two_lines": b"4242 unfurl dc\n4243 unfurl dc\n",
    "binary": b"\xff\xfe\x00\x01",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_lock_file_still_refuses_the_second_job(root, case):
    folder = run_folder(root, "dc")
    folder.mkdir(parents=True)
    path = folder / LOCK_NAME
    print(f"lock: unfurl dc on a held folder whose lock file reads {GARBLED[case]!r}")

    # Hold the flock with the garbled text in the file
    with open(path, "wb") as stream:
        stream.write(GARBLED[case])
        stream.flush()
        fcntl.flock(stream, fcntl.LOCK_EX)
        status, errors = run_job(root, "dc")

    # Expect the job refused, naming the folder and the unreadable file
    assert status == 2
    assert errors.startswith(f"unfurl dc: run folder {folder} is held by a process that {path} does not name (")
    assert path.read_bytes() == GARBLED[case]
    assert not (folder.parent / "dc.json").exists()


def test_stale_name_in_a_held_lock_file_still_refuses(root):
    folder = run_folder(root, "dc")
    folder.mkdir(parents=True)
    print("lock: unfurl dc on a held folder whose lock file names a process that has ended")
    with open(folder / LOCK_NAME, "w") as stream:
        stream.write("4194304 unfurl dc old\n")
        stream.flush()
        fcntl.flock(stream, fcntl.LOCK_EX)
        status, errors = run_job(root, "dc")
    assert status == 2
    assert errors == f"unfurl dc: run folder {folder} is held by process 4194304 (unfurl dc old)\n"


def test_unheld_lock_file_of_an_ended_job_is_taken(tmp_path):
    print("lock: a lock file left by a job that was killed, with no flock on it")
    (tmp_path / LOCK_NAME).write_text("4242 unfurl dc old\n")
    with RunLock(tmp_path, "unfurl dc new"):
        assert (tmp_path / LOCK_NAME).read_text() == f"{os.getpid()} unfurl dc new\n"
    assert (tmp_path / LOCK_NAME).read_text() == ""


def test_lock_of_a_killed_holder_is_free(tmp_path, holder):
    print("lock: a holder killed by SIGKILL")
    first = holder(tmp_path / "run", "unfurl dc first")
    first.kill()
    first.wait(timeout=HANG_SECONDS)
    with RunLock(tmp_path / "run", "unfurl dc second"):
        pass


def test_lock_refuses_a_second_holder_in_the_same_process(tmp_path):
    print("lock: two locks of one folder in one process")
    with RunLock(tmp_path, "unfurl dc first"):
        with pytest.raises(LockError, match=re.escape(f"run folder {tmp_path} is held by process {os.getpid()} (unfurl dc first)")):
            with RunLock(tmp_path, "unfurl dc second"):
                pass
