"""Interrupted sessions and their workers"""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from synthetic import stub_root
from unfurl_margins.spice import session as session_module
from unfurl_margins.spice.lock import LOCK_NAME, RunLock
from unfurl_margins.spice.runner import Runner
from unfurl_margins.spice.session import Sessions

pytestmark = pytest.mark.ngspice

CASES = Path(__file__).resolve().parent / "cases" / "session"
CORNER = "tt_025C_1v80"
JOB = f"{CORNER}/stub_inverter"

# An RC net whose step below runs for days. The interp option keeps only the
# 1 us points, so the worker's memory stays small while it runs.
RC_NET = """* RC net of the interrupt tests
.options interp
V1 in 0 pulse(0 1 0 1n 1n 5n 10n)
R1 in out 1k
C1 out 0 1p
.end
"""
LONG_STEP = "tran 1u 100 0 1n"

# A job that runs unfurl dc on the stub cell, whose coarse step is the long
# step of the RC net. It answers SIGINT even when the test runs from a shell
# that ignores it.
JOB_SCRIPT = """
import signal
import sys
from unfurl_margins import cli
from unfurl_margins.dc import bench

signal.signal(signal.SIGINT, signal.default_int_handler)


class LongBench(bench.PinBench):
    def circuit(self):
        return {circuit!r}

    def coarse(self):
        self._run(["shell touch {marker}", {step!r}], [], "coarse")
        raise AssertionError("the long step ended")


bench.PinBench = LongBench
cli.current_netlist = lambda project, cell: cell.netlist_path(project.root)
sys.exit(cli.main(["--root", {root!r}, "dc", {job!r}]))
"""

# Polls of a condition, and the pause between two of them
POLLS = 1200
POLL_SECONDS = 0.05

# Seconds after which a job counts as hung and fails the test
HANG_SECONDS = 600


def process_state(pid):
    """Return the state letter of a process, or None when it is gone."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except (FileNotFoundError, ProcessLookupError):
        return None
    return text.rsplit(")", 1)[1].split()[0]


def children(pid):
    """Return the pids of the children of a process's main thread."""
    return [int(word) for word in Path(f"/proc/{pid}/task/{pid}/children").read_text().split()]


def cache_files(cache_dir):
    return sorted(path.relative_to(cache_dir) for path in Path(cache_dir).rglob("*") if path.is_file())


@pytest.fixture
def started():
    """Record the processes that a test starts, and kill any that a failed test leaves running."""
    processes = []
    yield processes
    for pid in processes:
        if process_state(pid) not in (None, "Z"):
            print(f"interrupt: killing process {pid}, which the test left running")
            os.kill(pid, signal.SIGKILL)


def start_long_job(tmp_path, started):
    """Start the long job and return it, its worker's pid and its project root once the worker is inside the step."""
    root = stub_root(tmp_path, CASES, ["stub_inverter.sp"])
    marker = tmp_path / "started"
    script = JOB_SCRIPT.format(circuit=RC_NET, marker=marker, step=LONG_STEP, root=str(root), job=JOB)
    job = subprocess.Popen(
        [sys.executable, "-c", script], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True
    )
    started.append(job.pid)

    # Wait for the worker to begin the long step
    for _ in range(POLLS):
        if marker.exists() or job.poll() is not None:
            break
        time.sleep(POLL_SECONDS)
    if not marker.exists():
        job.kill()
        _, errors = job.communicate(timeout=HANG_SECONDS)
        pytest.fail(f"the job's worker never began its long step\n{errors}")

    # Find the worker among the job's children
    found = children(job.pid)
    assert len(found) == 1, f"the job has children {found}"
    worker = found[0]
    started.append(worker)
    command = Path(f"/proc/{worker}/cmdline").read_bytes().split(b"\0")
    assert b"unfurl_margins.spice.worker" in command, command
    assert process_state(worker) in ("R", "S"), process_state(worker)
    print(f"interrupt: job {job.pid} is inside its long step in worker {worker}")
    return job, worker, root


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM], ids=["SIGINT", "SIGTERM"])
def test_interrupted_job_leaves_no_worker(tmp_path, started, number):
    name = signal.Signals(number).name
    print(f"interrupt: unfurl dc stopped by {name} inside a long ngspice step")
    job, worker, root = start_long_job(tmp_path, started)

    # Signal the job alone, not its worker
    os.kill(job.pid, number)
    _, errors = job.communicate(timeout=HANG_SECONDS)
    print(errors.strip())

    # Expect the worker killed and reaped by the job, with no quit and no wait
    assert job.returncode == 128 + number, errors
    assert f"session: killed ngspice worker {worker}\n" in errors
    assert f"unfurl dc: stopped by {name}" in errors
    assert process_state(worker) is None

    # Expect no result, no cache entry and a free run folder
    run_dir = root / "build" / "runs" / CORNER / "stub_inverter"
    assert not (run_dir / "dc.json").exists()
    assert cache_files(root / "build" / "cache") == []
    assert (run_dir / "dc" / LOCK_NAME).read_text() == ""
    with RunLock(run_dir / "dc", "unfurl dc after the interrupt"):
        pass


def test_killed_job_takes_its_worker_with_it(tmp_path, started):
    print("interrupt: unfurl dc killed by SIGKILL inside a long ngspice step")
    job, worker, root = start_long_job(tmp_path, started)
    job.kill()
    job.communicate(timeout=HANG_SECONDS)

    # Expect the run folder free, since the worker holds no copy of the lock
    with RunLock(root / "build" / "runs" / CORNER / "stub_inverter" / "dc", "unfurl dc after the kill"):
        pass

    # Wait for the kernel's death signal to end the worker
    for count in range(POLLS):
        if process_state(worker) in (None, "Z"):
            break
        time.sleep(POLL_SECONDS)
    state = process_state(worker)
    print(f"interrupt: worker {worker} after {count} polls: {state or 'gone'}")
    assert state in (None, "Z"), f"worker {worker} lives on in state {state}"


def test_exception_during_a_step_kills_the_worker_at_once(tmp_path, monkeypatch, capsys):
    print("interrupt: an exception in the caller while the worker is inside a long step")
    marker = tmp_path / "started"
    real_select = session_module.select.select

    # Raise in the caller once the worker has begun the long step
    def stopping_select(readers, writers, errors, timeout):
        for _ in range(POLLS):
            ready = real_select(readers, writers, errors, POLL_SECONDS)
            if ready[0]:
                return ready
            if marker.exists():
                raise RuntimeError("stopped inside the step")
        raise AssertionError("the worker never began its long step")

    monkeypatch.setattr(session_module.select, "select", stopping_select)
    sessions = Sessions(tmp_path / "cache")
    with pytest.raises(RuntimeError, match="stopped inside the step"):
        with sessions.open(RC_NET, tmp_path / "run", "rc.sp", {}) as session:
            session.run([f"shell touch {marker}", LONG_STEP], [], "long")
    worker = session.live.pid
    errors = capsys.readouterr().err
    print(errors.strip())

    # Expect the worker gone, no entry and the step in the log
    assert f"session: killed ngspice worker {worker}\n" in errors
    assert process_state(worker) is None
    assert cache_files(tmp_path / "cache") == []
    assert "* step long" in (tmp_path / "run" / "ngspice.log").read_text()


# A batch deck that lists ngspice's working folder
LISTING_DECK = """* Listing of the interrupt tests
V1 a 0 1
R1 a 0 1k
.tran 1n 2n
.print tran v(a)
.control
shell ls -A | tee listing.txt
.endc
.end
"""


def listing(text):
    """Return the names of a folder listing without the listing itself, which ls may list before tee makes it."""
    return sorted(set(text.split()) - {"listing.txt"})


def test_lock_file_stays_out_of_the_worker_folder(tmp_path):
    print("interrupt: a session step in a locked run folder lists the worker's folder")
    run_dir = tmp_path / "run"
    with RunLock(run_dir, "unfurl test"):
        with Sessions(tmp_path / "cache").open(RC_NET, run_dir, "rc.sp", {}) as session:
            files = session.run(["shell ls -A | tee listing.txt"], ["listing.txt"], "listing")
    print(f"interrupt: worker folder {listing(files['listing.txt'])}")
    assert listing(files["listing.txt"]) == [".spiceinit", "rc.sp"]
    assert sorted(os.listdir(run_dir)) == [LOCK_NAME, "listing.txt", "ngspice.log", "rc.sp"]


def test_lock_file_stays_out_of_the_batch_folder(tmp_path):
    print("interrupt: a batch run in a locked run folder lists ngspice's folder")
    run_dir = tmp_path / "run"
    with RunLock(run_dir, "unfurl test"):
        result = Runner(tmp_path / "cache").run(LISTING_DECK, run_dir, ["listing.txt"], "listing.sp")
    print(f"interrupt: batch folder {listing(result.outputs['listing.txt'])}")
    assert listing(result.outputs["listing.txt"]) == ["listing.sp"]
    assert sorted(os.listdir(run_dir)) == [LOCK_NAME, "listing.sp", "listing.txt", "ngspice.log"]
