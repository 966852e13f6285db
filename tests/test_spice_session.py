"""ngspice sessions and their cache"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from unfurl_margins.dc import bench
from unfurl_margins.spice import session as session_module
from unfurl_margins.spice.runner import SimulationError
from unfurl_margins.spice.session import Sessions, shared_library_path


pytestmark = pytest.mark.ngspice

# A divider whose output is half its source, and a branch that has no DC
# solution once V2 passes 0.5 V
DIVIDER = """* Divider of the session tests
.include "{include}"
.options num_threads=1
V1 in 0 1
R1 in out 1k
XL out 0 lower
V2 trouble 0 0
B1 n 0 V = v(n)*v(n) + 0.5*v(trouble)
R3 n 0 1k
.end
"""

SETTINGS = {"passes": 4}


def divider_step(level, name="out.txt"):
    """Set V1 and write the divider's output at that level."""
    return [f"alter V1 dc = {level:g}", f"dc v1 {level:g} {level:g} 1", f"wrdata {name} v(out)"]


def output_voltage(text):
    words = text.split()
    assert len(words) == 2, text
    return float(words[1])


@pytest.fixture
def sessions(tmp_path):
    return Sessions(tmp_path / "cache")


@pytest.fixture
def starts(monkeypatch):
    """Record the folder, environment and first listing of each worker."""
    real_popen = subprocess.Popen
    recorded = []

    def recording_popen(command, **options):
        cwd = Path(options["cwd"])
        recorded.append({"command": command, "cwd": cwd, "env": options["env"], "listing": sorted(os.listdir(cwd))})
        if (cwd / ".spiceinit").is_file():
            recorded[-1]["spiceinit"] = (cwd / ".spiceinit").read_text()
        recorded[-1]["process"] = real_popen(command, **options)
        return recorded[-1]["process"]

    monkeypatch.setattr(session_module.subprocess, "Popen", recording_popen)
    return recorded


def entries(cache_dir):
    return sorted(path.relative_to(cache_dir) for path in Path(cache_dir).rglob("*") if path.is_file())


def run_levels(sessions, include, run_dir, levels, settings=SETTINGS):
    """Run one session of divider steps and return the output voltages."""
    found = []
    with sessions.open(DIVIDER.format(include=include), run_dir, "divider.sp", settings) as session:
        for index, level in enumerate(levels):
            files = session.run(divider_step(level), ["out.txt"], f"step {index + 1}")
            found.append(output_voltage(files["out.txt"]))
    return found, session


# One session per pin


def test_every_step_runs_in_one_process(tmp_path, include, sessions, starts):
    print("session: three divider steps in one session")
    found, session = run_levels(sessions, include, tmp_path / "run", [1.0, 2.0, 0.5])
    assert found == pytest.approx([0.5, 1.0, 0.25], abs=1e-9)
    assert len(starts) == 1
    assert session.core_seconds > 0.0
    assert output_voltage((tmp_path / "run" / "out.txt").read_text()) == pytest.approx(0.25, abs=1e-9)


def test_session_starts_in_a_fresh_folder_with_an_empty_home(tmp_path, include, sessions, starts, monkeypatch):
    print("session: the worker's folder and environment")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    run_levels(sessions, include, tmp_path / "run", [1.0])
    start = starts[0]
    home = Path(start["env"]["HOME"])
    assert start["listing"] == [".spiceinit"] and start["spiceinit"] == ""
    assert start["cwd"].parent.name.startswith("ngspice-session-")
    assert start["cwd"] != tmp_path / "run" and home != Path(os.environ["HOME"])
    assert home.parent == start["cwd"].parent
    assert "SPICE_USERINIT_DIR" not in start["env"]
    assert start["env"]["OMP_NUM_THREADS"] == "1"

    # Expect the session's folders gone and its files copied to the run folder
    assert not start["cwd"].parent.exists()
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == ["divider.sp", "ngspice.log", "out.txt"]


def test_relative_run_folder_is_taken_from_the_working_folder(tmp_path, include, sessions, monkeypatch):
    print("session: a run folder given relative to the working folder")
    monkeypatch.chdir(tmp_path)
    found, _ = run_levels(sessions, include, Path("build") / "run", [1.0])
    assert found == pytest.approx([0.5], abs=1e-9)
    assert (tmp_path / "build" / "run" / "out.txt").is_file()


SPICEINIT_MARKER = "session tests read this spiceinit"


def test_session_reads_no_spiceinit(tmp_path, include, sessions, monkeypatch):
    print("session: .spiceinit in HOME, SPICE_USERINIT_DIR, the run folder and the working folder")
    folders = {name: tmp_path / name for name in ("home", "userinit", "run", "work")}
    for folder in folders.values():
        folder.mkdir()
        (folder / ".spiceinit").write_text(f"echo {SPICEINIT_MARKER}\nalter V1 dc = 3\n")
    monkeypatch.setenv("HOME", str(folders["home"]))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folders["userinit"]))
    monkeypatch.chdir(folders["work"])
    with sessions.open(DIVIDER.format(include=include), folders["run"], "divider.sp", SETTINGS) as session:
        files = session.run(["op", "wrdata out.txt v(out)"], ["out.txt"], "op")
    assert output_voltage(files["out.txt"]) == pytest.approx(0.5, abs=1e-9)
    assert SPICEINIT_MARKER not in (folders["run"] / "ngspice.log").read_text()


# Cache


def test_unchanged_session_hits_the_cache(tmp_path, include, sessions, starts):
    print("session: the same steps twice")
    first, _ = run_levels(sessions, include, tmp_path / "first", [1.0, 2.0])
    second, session = run_levels(sessions, include, tmp_path / "second", [1.0, 2.0])
    assert second == first
    assert len(starts) == 1
    assert session.core_seconds == 0.0
    assert (tmp_path / "second" / "out.txt").read_text() == (tmp_path / "first" / "out.txt").read_text()
    assert "* step step 2" in (tmp_path / "second" / "ngspice.log").read_text()


def test_changed_setting_misses_the_cache(tmp_path, include, sessions, starts):
    print("session: the same steps under another setting")
    run_levels(sessions, include, tmp_path / "first", [1.0], settings={"passes": 4})
    run_levels(sessions, include, tmp_path / "second", [1.0], settings={"passes": 5})
    assert len(starts) == 2


@pytest.mark.parametrize("name", sorted(bench.settings()))
def test_each_bench_constant_is_in_the_key(tmp_path, include, sessions, monkeypatch, name):
    print(f"session: key of the bench's settings with {name} changed")
    circuit = DIVIDER.format(include=include)
    before = sessions.key(circuit, tmp_path, bench.settings())
    constant = name.upper()
    value = getattr(bench, constant)
    changed = tuple(item * 1.5 for item in value) if isinstance(value, tuple) else value * 2
    monkeypatch.setattr(bench, constant, changed)
    assert sessions.key(circuit, tmp_path, bench.settings()) != before


def test_bench_settings_name_every_constant():
    print("session: bench.settings() against the bench's upper-case constants")
    constants = {name.lower() for name, value in vars(bench).items() if name.isupper() and isinstance(value, (int, float, tuple))}
    assert set(bench.settings()) == constants - {"roots"}


def test_edited_netlist_misses_the_cache(tmp_path, include, sessions, starts):
    print("session: the lower resistor doubled between two sessions")
    first, _ = run_levels(sessions, include, tmp_path / "first", [1.0])
    include.write_text(include.read_text().replace("1k", "3k"))
    second, _ = run_levels(sessions, include, tmp_path / "second", [1.0])
    assert len(starts) == 2
    assert first == pytest.approx([0.5], abs=1e-9)
    assert second == pytest.approx([0.75], abs=1e-9)


@pytest.mark.parametrize("field", ["version", "library_digest"])
def test_other_ngspice_misses_the_cache(tmp_path, include, sessions, field):
    print(f"session: key with another {field}")
    circuit = DIVIDER.format(include=include)
    before = sessions.key(circuit, tmp_path, SETTINGS)
    setattr(sessions, field, getattr(sessions, field) + "x")
    assert sessions.key(circuit, tmp_path, SETTINGS) != before


def test_other_step_goes_live_after_the_same_ones(tmp_path, include, sessions, starts):
    print("session: steps 1 V, 2 V cached, then 1 V, 0.5 V")
    run_levels(sessions, include, tmp_path / "first", [1.0, 2.0])
    found, session = run_levels(sessions, include, tmp_path / "second", [1.0, 0.5])
    assert found == pytest.approx([0.5, 0.25], abs=1e-9)
    assert len(starts) == 2
    assert session.core_seconds > 0.0

    # Expect the live session to have run the first step again, then the new one
    log = (tmp_path / "second" / "ngspice.log").read_text()
    assert log.count("> dc v1 1 1 1") == 2
    assert log.count("> dc v1 0.5 0.5 1") == 1

    # Expect the newer steps to replace the entry
    (entry,) = entries(tmp_path / "cache")
    steps = json.loads((tmp_path / "cache" / entry).read_text())["steps"]
    assert [step["commands"] for step in steps] == [divider_step(1.0), divider_step(0.5)]
    run_levels(sessions, include, tmp_path / "third", [1.0, 0.5])
    assert len(starts) == 2


def test_entry_appears_only_by_renaming_a_finished_file(tmp_path, include, sessions, monkeypatch):
    print("session: the entry is renamed into place whole")
    renames = []
    real_replace = os.replace

    def recording_replace(source, target):
        renames.append((Path(source), Path(target)))
        assert json.loads(Path(source).read_text())["steps"]
        return real_replace(source, target)

    monkeypatch.setattr(session_module.os, "replace", recording_replace)
    run_levels(sessions, include, tmp_path / "run", [1.0])
    ((staging, target),) = renames
    assert staging.name.startswith(".partial-") and staging.parent == target.parent
    assert entries(tmp_path / "cache") == [target.relative_to(tmp_path / "cache")]


def test_failure_while_storing_leaves_no_entry(tmp_path, include, sessions, monkeypatch):
    print("session: a rename that fails")

    def failing_replace(source, target):
        raise OSError("disk full")

    monkeypatch.setattr(session_module.os, "replace", failing_replace)
    with pytest.raises(OSError, match="disk full"):
        run_levels(sessions, include, tmp_path / "run", [1.0])
    assert entries(tmp_path / "cache") == []


@pytest.mark.parametrize("garble", ["not json", '{"steps": [{"commands": "dc"}]}', '{"deck": ""}'])
def test_unreadable_entry_runs_afresh_and_is_replaced(tmp_path, include, sessions, starts, garble, capsys):
    print(f"session: cache entry holding {garble!r}")
    run_levels(sessions, include, tmp_path / "first", [1.0])
    (entry,) = entries(tmp_path / "cache")
    (tmp_path / "cache" / entry).write_text(garble)
    found, _ = run_levels(sessions, include, tmp_path / "second", [1.0])
    assert found == pytest.approx([0.5], abs=1e-9)
    assert len(starts) == 2
    assert "is unreadable" in capsys.readouterr().err
    assert json.loads((tmp_path / "cache" / entry).read_text())["steps"]


# Failures


# Commands that fail, and the log line that names the failure
FAILING_STEPS = [
    pytest.param(["dc v1 0 1 0.25", "wrdat out.txt v(out)"], "no such command", id="unknown_command"),
    pytest.param(["dc v1 0 1 0.25", "wrdata out.txt v(absent)"], "no such vector absent", id="unknown_vector"),
    pytest.param(["dc vabsent 0 1 0.25", "wrdata out.txt v(out)"], "is not in the circuit", id="unknown_source"),
    pytest.param(["dc v2 0 1 0.25", "wrdata out.txt v(out)"], "gmin stepping failed", id="no_convergence"),
]


@pytest.mark.parametrize("commands, line", FAILING_STEPS)
def test_failed_step_fails_naming_the_deck_and_step(tmp_path, include, sessions, commands, line):
    print(f"session: step {commands}")
    run_dir = tmp_path / "run"
    with pytest.raises(SimulationError, match=re.escape(f"{run_dir / 'divider.sp'}: pass 2")) as raised:
        with sessions.open(DIVIDER.format(include=include), run_dir, "divider.sp", SETTINGS) as session:
            session.run(divider_step(1.0), ["out.txt"], "pass 1")
            session.run(commands, ["out.txt"], "pass 2")
    print(f"session: {str(raised.value).splitlines()[0]}")
    assert line in str(raised.value)
    assert entries(tmp_path / "cache") == []
    assert "* step pass 2" in (run_dir / "ngspice.log").read_text()


def test_step_without_its_output_fails(tmp_path, include, sessions):
    print("session: a step that writes no file")
    with pytest.raises(SimulationError, match="ngspice wrote no out.txt"):
        with sessions.open(DIVIDER.format(include=include), tmp_path / "run", "divider.sp", SETTINGS) as session:
            session.run(["op"], ["out.txt"], "pass 1")
    assert entries(tmp_path / "cache") == []


def test_circuit_that_fails_to_load_fails_naming_the_load(tmp_path, include, sessions):
    print("session: a circuit naming an unknown subcircuit")
    circuit = DIVIDER.format(include=include).replace("XL out 0 lower", "XL out 0 absent_lower")
    with pytest.raises(SimulationError, match=re.escape(f"{tmp_path / 'run' / 'divider.sp'}: load")) as raised:
        with sessions.open(circuit, tmp_path / "run", "divider.sp", SETTINGS) as session:
            session.run(divider_step(1.0), ["out.txt"], "pass 1")
    assert "absent_lower" in str(raised.value)
    assert entries(tmp_path / "cache") == []


def test_missing_include_fails_before_the_session(tmp_path, sessions, starts):
    print("session: a circuit including a missing file")
    with pytest.raises(SimulationError, match="included file .* does not exist"):
        sessions.open(DIVIDER.format(include=tmp_path / "absent.inc"), tmp_path / "run", "divider.sp", SETTINGS)
    assert starts == []


def test_worker_killed_between_steps_fails(tmp_path, include, sessions, starts):
    print("session: a worker killed after its first step")
    with pytest.raises(SimulationError, match="pass 2: ngspice session ended with status -9"):
        with sessions.open(DIVIDER.format(include=include), tmp_path / "run", "divider.sp", SETTINGS) as session:
            session.run(divider_step(1.0), ["out.txt"], "pass 1")
            starts[0]["process"].kill()
            starts[0]["process"].wait()
            session.run(divider_step(2.0), ["out.txt"], "pass 2")
    assert entries(tmp_path / "cache") == []


@pytest.mark.parametrize("answer", ["not json", '{"ok": true}', "[1, 2]"])
def test_unreadable_answer_fails(tmp_path, include, sessions, monkeypatch, answer):
    print(f"session: a worker that answers {answer!r}")
    real_popen = subprocess.Popen

    def garbling_popen(command, **options):
        return real_popen(["sh", "-c", f"echo '{answer}'; sleep 20"], **options)

    monkeypatch.setattr(session_module.subprocess, "Popen", garbling_popen)
    with pytest.raises(SimulationError, match="gave an unreadable answer"):
        with sessions.open(DIVIDER.format(include=include), tmp_path / "run", "divider.sp", SETTINGS) as session:
            session.run(divider_step(1.0), ["out.txt"], "pass 1")
    assert entries(tmp_path / "cache") == []


def test_hung_step_fails_after_its_limit(tmp_path, include, sessions, monkeypatch):
    print("session: a step that outlasts a 1 s limit")
    monkeypatch.setattr(session_module, "STEP_TIMEOUT", 1)
    with pytest.raises(SimulationError, match="gave no answer in 1 s"):
        with sessions.open(DIVIDER.format(include=include), tmp_path / "run", "divider.sp", SETTINGS) as session:
            session.run(["shell sleep 20"], [], "pass 1")


def test_file_that_is_no_library_fails(tmp_path, include):
    print("session: a text file given as libngspice")
    fake = tmp_path / "libngspice.so.0"
    fake.write_text("not a shared library\n")
    sessions = Sessions(tmp_path / "cache", library=fake)
    with pytest.raises(SimulationError, match="could not be loaded"):
        with sessions.open(DIVIDER.format(include=include), tmp_path / "run", "divider.sp", SETTINGS) as session:
            session.run(divider_step(1.0), ["out.txt"], "pass 1")


def test_missing_library_fails(tmp_path):
    print("session: libngspice path that does not exist")
    with pytest.raises(SimulationError, match="does not exist"):
        Sessions(tmp_path / "cache", library=tmp_path / "absent.so")


def test_library_is_found_beside_ngspice():
    print("session: libngspice beside the ngspice on PATH")
    path = shared_library_path()
    assert path.name == "libngspice.so.0" and path.is_file()
    assert path.parent == Path(shutil.which("ngspice")).resolve().parent.parent / "lib"


def test_ngspice_missing_from_path_fails(monkeypatch):
    print("session: no ngspice on PATH")
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(SimulationError, match="not on PATH"):
        shared_library_path()


def test_deck_asking_for_other_threads_fails(tmp_path, include, sessions, starts):
    print("session: a circuit asking for four threads")
    circuit = DIVIDER.format(include=include).replace("num_threads=1", "num_threads=4")
    with pytest.raises(SimulationError, match="num_threads=4"):
        sessions.open(circuit, tmp_path / "run", "divider.sp", SETTINGS)
    assert starts == []


def test_deck_name_with_a_space_fails(tmp_path, include, sessions, starts):
    print("session: a deck name with a space, which ngspice's source command can't take")
    with pytest.raises(SimulationError, match="no deck name with spaces"):
        sessions.open(DIVIDER.format(include=include), tmp_path / "run", "divider deck.sp", SETTINGS)
    assert starts == []


def test_run_folder_with_a_space_loads(tmp_path, include, sessions):
    print("session: a run folder whose path has a space, while the worker sources its own copy of the deck")
    found, _ = run_levels(sessions, include, tmp_path / "run folder", [1.0])
    assert found == pytest.approx([0.5], abs=1e-9)
