"""DC bench in real ngspice sessions"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from synthetic import stub_root
from test_spice_runner import GMIN_SPICEINIT
from unfurl_margins import cli
from unfurl_margins.cells.catalogue import Project
from unfurl_margins.dc import bench
from unfurl_margins.dc.bench import BenchError
from unfurl_margins.spice.deck import DC_OPTIONS, cell_values, input_sources, node, read_columns, render
from unfurl_margins.spice.models import section_text
from unfurl_margins.spice.runner import Runner, install_prefix, spinit_path
from unfurl_margins.spice.session import LiveSession, Sessions, shared_library_path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "src"
CASES = Path(__file__).resolve().parent / "cases" / "session"
CORNER = "tt_025C_1v80"

SPICEINIT_MARKER = "bench session tests read this spiceinit"

# Progress line of a long sweep
PROGRESS = re.compile(r"^\s*Reference value\s*:")

# Level of VTRIP past which the loop of lost_solution.inc has no DC solution
TRIP_V = 1.0

# Agreement of the session's coarse sweep with a batch run of the same lines
SECOND_ROUTE_V = 2e-6

# Worker start-up or run that has hung; a hang fails the test
HANG_SECONDS = 600


@pytest.fixture(scope="module")
def project():
    return Project.load(ROOT)


def cache_files(cache_dir):
    """List every file under a cache folder, staged ones included."""
    return sorted(path.relative_to(cache_dir) for path in Path(cache_dir).rglob("*") if path.is_file())


def run_inverter(project, folder):
    """Run the whole bench of inv_svt_r2 pin A in folder with an empty cache."""
    cell, corner = project.cell("inv_svt_r2"), project.corner(CORNER)
    run_dir = folder / "A"
    vectors = bench.PinBench(project, Sessions(folder / "cache"), cell, corner, cell.pins["A"], run_dir).run()
    return vectors, run_dir.resolve()


def run_files(run_dir):
    """Read the run folder's files, with the folder's own path and ngspice's progress lines taken out.

    libngspice prints a "Reference value" progress line at intervals of the
    time that a sweep has taken, so a slower run adds lines that a faster one does not.
    """
    files = {}
    for path in sorted(run_dir.iterdir()):
        if path.name != ".spiceinit":
            lines = path.read_text().replace(str(run_dir), "<run>").splitlines(keepends=True)
            files[path.name] = "".join(line for line in lines if not PROGRESS.match(line))
    return files


def test_run_files_drop_only_the_progress_lines(tmp_path):
    # Keep every other line of the log, and the folder's path as a label
    (tmp_path / "ngspice.log").write_text(f" Reference value :  1.00000e-03\nNo. of Data Rows : 1\n> wrdata {tmp_path}/x.txt v(y)\n")
    (tmp_path / ".spiceinit").write_text("option gmin=1e-7\n")
    assert run_files(tmp_path) == {"ngspice.log": "No. of Data Rows : 1\n> wrdata <run>/x.txt v(y)\n"}


def figures_text(vectors):
    vector = vectors[0]
    return ", ".join(f"{name} {vector[name]:.6g}" for name in ("vil", "vm", "vih", "vol", "voh"))


@pytest.fixture(scope="module")
def clean_run(project, tmp_path_factory):
    """Run the bench of inv_svt_r2 A once with no .spiceinit anywhere."""
    folder = tmp_path_factory.mktemp("clean")
    home, work = folder / "home", folder / "work"
    home.mkdir()
    work.mkdir()
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("HOME", str(home))
        patch.delenv("SPICE_USERINIT_DIR", raising=False)
        patch.chdir(work)
        print(f"bench session: inv_svt_r2 A at {CORNER}, clean")
        vectors, run_dir = run_inverter(project, folder)
    print(f"bench session: clean figures {figures_text(vectors)}")
    return {"vectors": vectors, "run_dir": run_dir, "cache": folder / "cache"}


# Start-up files (design review, third round, F5)


@pytest.mark.ngspice
@pytest.mark.kit
def test_spiceinit_leaves_the_bench_figures_unchanged(project, clean_run, tmp_path, monkeypatch):
    # Put the gmin line in the run folder, HOME, SPICE_USERINIT_DIR and the working folder
    folders = {name: tmp_path / name for name in ("A", "home", "userinit", "work")}
    for folder in folders.values():
        folder.mkdir()
        (folder / ".spiceinit").write_text(GMIN_SPICEINIT)
    monkeypatch.setenv("HOME", str(folders["home"]))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folders["userinit"]))
    monkeypatch.chdir(folders["work"])

    print(f"bench session: inv_svt_r2 A with {GMIN_SPICEINIT.strip()!r} in the run folder, HOME, SPICE_USERINIT_DIR and here")
    vectors, run_dir = run_inverter(project, tmp_path)
    print(f"bench session: figures {figures_text(vectors)}")
    assert vectors == clean_run["vectors"]

    # Compare every file that the bench left in the run folder
    clean_files, files = run_files(clean_run["run_dir"]), run_files(run_dir)
    print(f"bench session: comparing {len(files)} run folder files: {', '.join(files)}")
    assert sorted(files) == sorted(clean_files)
    for name, text in files.items():
        assert text == clean_files[name], name


def namespace_prefix(folder, account_home):
    """Return a command prefix that gives the account the home folder account_home.

    libngspice takes the home folder from the account database, not from HOME.
    The prefix runs the command in its own user and mount namespaces, as uid 0,
    over a copy of /etc/passwd that names account_home for uid 0.
    """
    unshare = shutil.which("unshare")
    assert unshare is not None, "unshare is not on PATH; the account home case can't run"
    lines = [line for line in Path("/etc/passwd").read_text().splitlines() if line.split(":")[2:3] != ["0"]]
    passwd = folder / "passwd"
    passwd.write_text("\n".join([f"root:x:0:0:root:{account_home}:/bin/sh", *lines]) + "\n")
    return [unshare, "--user", "--map-root-user", "--mount", "sh", "-c", 'mount --bind "$0" /etc/passwd && exec "$@"', str(passwd)]


def spiceinit_folders(tmp_path, place):
    """Make a working folder, HOME and account home, with the marker file in place."""
    folders = {name: tmp_path / name for name in ("work", "home", "account")}
    for folder in folders.values():
        folder.mkdir()
    (folders[place] / ".spiceinit").write_text(f"echo {SPICEINIT_MARKER}\n")
    return folders


def worker_environment(home):
    """Return the environment of a worker started by hand, without SPICE_USERINIT_DIR."""
    environment = dict(os.environ, HOME=str(home), OMP_NUM_THREADS="1", PYTHONPATH=str(SOURCE))
    environment.pop("SPICE_USERINIT_DIR", None)
    return environment


# Where a .spiceinit lies, and whether libngspice-45 reads it. It takes the
# home folder from the account database and never from HOME.
SPICEINIT_PLACES = [
    pytest.param("work", True, id="working_folder-read"),
    pytest.param("home", False, id="HOME-not_read"),
    pytest.param("account", True, id="account_home-read"),
]


@pytest.mark.ngspice
@pytest.mark.parametrize("place, read", SPICEINIT_PLACES)
def test_worker_started_by_hand_reads_spiceinit(tmp_path, place, read):
    print(f"bench session: worker started by hand with a .spiceinit in its {place} folder")
    folders = spiceinit_folders(tmp_path, place)
    prefix = namespace_prefix(tmp_path, folders["account"]) if place == "account" else []

    # Start the worker as a child of this process and ask it to quit at once
    command = [*prefix, sys.executable, "-m", "unfurl_margins.spice.worker", str(shared_library_path()), str(os.getpid())]
    completed = subprocess.run(
        command,
        cwd=folders["work"],
        env=worker_environment(folders["home"]),
        input=json.dumps({"op": "quit"}) + "\n",
        capture_output=True,
        text=True,
        timeout=HANG_SECONDS,
    )
    assert completed.returncode == 0, completed.stderr
    replies = [json.loads(line) for line in completed.stdout.splitlines()]
    assert [reply["ok"] for reply in replies] == [True, True], completed.stdout

    # Read ngspice's start-up log from the first reply
    start_up = replies[0]["log"]
    print(f"bench session: start-up log {start_up!r}")
    assert "ngspice-45 shared library" in start_up
    assert (SPICEINIT_MARKER in start_up) == read


# A script that starts a live session and prints its start-up log
LIVE_SESSION_SCRIPT = """
import json
from unfurl_margins.spice.runner import install_prefix, spinit_path
from unfurl_margins.spice.session import LiveSession, shared_library_path
session = LiveSession(shared_library_path(), "start-up", spinit_path(install_prefix()))
print(json.dumps(session.log[0]))
session.close()
"""


@pytest.mark.ngspice
def test_live_session_reads_no_spiceinit_of_its_caller(tmp_path, monkeypatch):
    print("bench session: live session started from a folder, HOME and SPICE_USERINIT_DIR holding a .spiceinit")
    for name in ("work", "home", "userinit"):
        (tmp_path / name).mkdir()
        (tmp_path / name / ".spiceinit").write_text(f"echo {SPICEINIT_MARKER}\n")
    monkeypatch.chdir(tmp_path / "work")
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "userinit"))
    session = LiveSession(shared_library_path(), "start-up", spinit_path(install_prefix()))
    session.close()
    start_up = session.log[0]
    print(f"bench session: start-up log {start_up!r}")
    assert "ngspice-45 shared library" in start_up
    assert SPICEINIT_MARKER not in start_up


@pytest.mark.ngspice
def test_live_session_reads_no_spiceinit_of_the_account_home(tmp_path):
    print("bench session: live session started by an account whose home folder holds a .spiceinit")
    folders = spiceinit_folders(tmp_path, "account")
    command = [*namespace_prefix(tmp_path, folders["account"]), sys.executable, "-c", LIVE_SESSION_SCRIPT]
    completed = subprocess.run(
        command, cwd=folders["work"], env=worker_environment(folders["home"]), capture_output=True, text=True, timeout=HANG_SECONDS
    )
    assert completed.returncode == 0, completed.stderr
    start_up = json.loads(completed.stdout)
    print(f"bench session: start-up log {start_up!r}")
    assert "ngspice-45 shared library" in start_up
    assert SPICEINIT_MARKER not in start_up


# A script that runs the bench of inv_svt_r2 A and prints its figures
BENCH_SCRIPT = """
import json, sys
from pathlib import Path
from unfurl_margins.cells.catalogue import Project
from unfurl_margins.dc.bench import PinBench
from unfurl_margins.spice.session import Sessions
project = Project.load(Path(sys.argv[1]))
cell, corner = project.cell("inv_svt_r2"), project.corner("tt_025C_1v80")
folder = Path(sys.argv[2])
vectors = PinBench(project, Sessions(folder / "cache"), cell, corner, cell.pins["A"], folder / "A").run()
print(json.dumps(vectors))
"""


@pytest.mark.ngspice
@pytest.mark.kit
def test_spiceinit_of_the_account_home_leaves_the_bench_figures_unchanged(clean_run, tmp_path):
    print(f"bench session: inv_svt_r2 A run by an account whose home holds {GMIN_SPICEINIT.strip()!r}")
    folders = spiceinit_folders(tmp_path, "account")
    (folders["account"] / ".spiceinit").write_text(GMIN_SPICEINIT)
    command = [*namespace_prefix(tmp_path, folders["account"]), sys.executable, "-c", BENCH_SCRIPT, str(ROOT), str(tmp_path)]
    completed = subprocess.run(
        command, cwd=folders["work"], env=worker_environment(folders["home"]), capture_output=True, text=True, timeout=HANG_SECONDS
    )
    assert completed.returncode == 0, completed.stderr
    vectors = json.loads(completed.stdout)
    print(f"bench session: figures {figures_text(vectors)}")
    assert vectors == clean_run["vectors"]


# Failures on a behavioural inverter


@pytest.fixture
def stub_project(tmp_path):
    """Make a project root whose one cell is the behavioural inverter."""
    return Project.load(stub_root(tmp_path, CASES, ["stub_inverter.sp"]))


def stub_circuit(bench_run, netlist):
    """Render decks/dc.sp around a stub netlist, with the stub model library."""
    cell, corner, pin = bench_run.cell, bench_run.corner, bench_run.pin
    values = {
        "cell": cell.name,
        "corner": corner.name,
        "models": section_text(CASES / "models.lib", "typical"),
        "netlist": str(netlist),
        "temp": f"{corner.temp:g}",
        "vdd": f"{corner.vdd:.6g}",
        "nodes": " ".join(node(port) for port in cell.ports(bench_run.project.root)),
        **DC_OPTIONS,
    }
    return render("dc.sp", pin=pin.name, inputs=input_sources(cell, pin, pin.side[0], corner.vdd), **values)


class HalfWayBench(bench.PinBench):
    """The bench of the behavioural inverter, whose second pass loses its DC solution."""

    labels = []

    def circuit(self):
        text = stub_circuit(self, self.cell.netlist_path(self.project.root))
        body, end = text.rsplit(".end", 1)
        return f'{body}.include "{CASES / "lost_solution.inc"}"\n.end{end}'

    def _run(self, commands, outputs, label):
        # Move VTRIP past its level at the head of pass 2
        HalfWayBench.labels.append(label)
        if label == "pass 2":
            commands = [f"alter vtrip dc = {TRIP_V:g}", *commands]
        return super()._run(commands, outputs, label)


@pytest.mark.ngspice
def test_sweep_failing_half_way_stops_unfurl_dc(stub_project, monkeypatch, capsys):
    root = stub_project.root
    job = f"{CORNER}/stub_inverter"
    monkeypatch.setattr(bench, "PinBench", HalfWayBench)
    monkeypatch.setattr(HalfWayBench, "labels", [])

    # Let the stub's behavioural netlist stand in for a generated one
    monkeypatch.setattr(cli, "current_netlist", lambda project, cell: cell.netlist_path(project.root))

    # Record what characterise raises on its way to the command
    raised = []
    real_characterise = bench.characterise

    def recording_characterise(*arguments):
        try:
            return real_characterise(*arguments)
        except Exception as error:
            raised.append(error)
            raise

    monkeypatch.setattr(bench, "characterise", recording_characterise)
    print(f"bench session: unfurl dc {job} with VTRIP moved to {TRIP_V:g} V at pass 2")
    status = cli.main(["--root", str(root), "dc", job])
    errors = capsys.readouterr().err
    print(errors.strip())

    # Expect the command to stop at pass 2, naming the cell, input and pass
    assert HalfWayBench.labels == ["coarse", "pass 1", "pass 2"]
    assert [type(error) for error in raised] == [BenchError]
    assert status == 2
    deck = root / "build" / "runs" / CORNER / "stub_inverter" / "dc" / "A" / "A.sp"
    message = re.escape(f"unfurl dc: stub_inverter A at {CORNER}: pass 2: {deck}: pass 2: ngspice reported: ")
    assert re.search(message + ".*gmin stepping failed", errors), errors

    # Expect ngspice's own account of the failure, and only that step's, in the run folder's log
    log = (deck.parent / "ngspice.log").read_text()
    assert "* step pass 2" in log
    failed_step = log.split("* step pass 2", 1)[1]
    assert failed_step.lstrip().startswith(f"> alter vtrip dc = {TRIP_V:g}")
    assert 'trouble with node "lost"' in failed_step and "dc simulation(s) aborted" in failed_step
    assert "coarse0.txt" not in failed_step

    # Expect no result and no cache entry
    assert not (root / "build" / "runs" / CORNER / "stub_inverter" / "dc.json").exists()
    assert cache_files(root / "build" / "cache") == []


class LoadBench(bench.PinBench):
    """The bench of a cell whose netlist fails to load."""

    netlist = None

    def circuit(self):
        return stub_circuit(self, CASES / self.netlist)


@pytest.mark.ngspice
@pytest.mark.parametrize(
    "netlist, line",
    [
        ("unknown_subcircuit.sp", "Error: unknown subckt: xdut.xcore a y vgnd vpwr absent_core"),
        ("unknown_model.sp", "can't find model 'absent_diode'"),
    ],
)
def test_circuit_that_fails_to_load_stops_the_bench(stub_project, tmp_path, monkeypatch, netlist, line):
    print(f"bench session: stub_inverter A with the netlist {netlist}")
    monkeypatch.setattr(LoadBench, "netlist", netlist)
    cell, corner = stub_project.cell("stub_inverter"), stub_project.corner(CORNER)
    run_dir = tmp_path / "run" / "A"
    with pytest.raises(BenchError) as raised:
        LoadBench(stub_project, Sessions(tmp_path / "cache"), cell, corner, cell.pins["A"], run_dir).run()
    message = str(raised.value)
    print(f"bench session: {message.splitlines()[0]}")
    deck = run_dir.resolve() / "A.sp"
    assert message.startswith(f"stub_inverter A at {CORNER}: coarse: {deck}: load: ngspice reported: ")
    assert line in message
    assert line in (run_dir / "ngspice.log").read_text()
    assert cache_files(tmp_path / "cache") == []


# Second route to the coarse sweep


@pytest.mark.ngspice
@pytest.mark.kit
def test_coarse_sweep_matches_a_batch_run(project, clean_run, tmp_path):
    cell, corner = project.cell("inv_svt_r2"), project.corner(CORNER)
    pin = cell.pins["A"]

    # Take the coarse step's lines from the clean session's cache entry
    (entry,) = cache_files(clean_run["cache"])
    steps = json.loads((clean_run["cache"] / entry).read_text())["steps"]
    assert steps[0]["label"] == "coarse"
    commands = steps[0]["commands"]
    assert any(command.startswith("wrdata coarse0.txt") for command in commands)

    # Run the same lines in the holdout's batch deck
    print(f"bench session: the coarse step of inv_svt_r2 A as a batch run: {commands}")
    inputs = input_sources(cell, pin, pin.side[0], corner.vdd)
    text = render("holdout.sp", pin=pin.name, inputs=inputs, analyses="\n".join(commands), **cell_values(project, cell, corner))
    result = Runner(tmp_path / "cache").run(text, tmp_path / "A", ["coarse0.txt"], deck_name="A_coarse.sp")
    assert not result.cached

    session_vin, session_vout = read_columns((clean_run["run_dir"] / "coarse0.txt").read_text(), "session coarse0.txt")
    batch_vin, batch_vout = read_columns(result.outputs["coarse0.txt"], "batch coarse0.txt")
    assert len(session_vin) == len(batch_vin) == bench.COARSE_DIVISIONS
    assert np.array_equal(session_vin, batch_vin)
    difference = np.abs(session_vout - batch_vout).max()
    print(f"bench session: largest difference of session and batch coarse Vout {difference:.3g} V")
    assert difference <= SECOND_ROUTE_V
