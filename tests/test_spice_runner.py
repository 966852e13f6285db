"""ngspice runner and result cache"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from unfurl_margins.cells.catalogue import Project
from unfurl_margins.spice import runner as runner_module
from unfurl_margins.spice.deck import DC_OPTIONS, cell_values, read_columns, render
from unfurl_margins.spice.models import section_text
from unfurl_margins.spice.runner import IncludeHasher, Runner, SimulationError, check_log

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "runner"
FAILURES = CASES / "failures"

DIVIDER = """* Resistor divider of the runner tests
.include "{include}"
.options num_threads=1
V1 in 0 1
R1 in out 1k
XL out 0 lower
.control
dc V1 1 1 1
wrdata out.txt v(out)
wrdata in.txt v(in)
quit
.endc
.end
"""

LIBRARY_DECK = """* Resistor divider from a library section
.lib "{library}" {section}
.options num_threads=1
V1 in 0 1
XU in out upper
XL out 0 lower
.control
dc V1 1 1 1
wrdata out.txt v(out)
quit
.endc
.end
"""


@pytest.fixture
def runner(tmp_path):
    return Runner(tmp_path / "cache")


@pytest.fixture
def calls(monkeypatch):
    """Record the folder, environment and exit status of each ngspice process."""
    real_run = subprocess.run
    recorded = []

    def recording_run(command, **options):
        cwd = Path(options["cwd"])
        call = {"command": command, "cwd": cwd, "env": options["env"], "listing": sorted(os.listdir(cwd))}
        recorded.append(call)
        completed = real_run(command, **options)
        call["returncode"] = completed.returncode
        return completed

    monkeypatch.setattr(runner_module.subprocess, "run", recording_run)
    return recorded


def output_voltage(result):
    """Return the divider's output from its wrdata row."""
    words = result.outputs["out.txt"].split()
    assert len(words) == 2, result.outputs["out.txt"]
    return float(words[1])


def cache_files(cache_dir):
    return sorted(path.relative_to(cache_dir) for path in Path(cache_dir).rglob("*")) if cache_dir.exists() else []


# Run folders and threads


def test_each_run_works_in_its_own_folder(tmp_path, include, runner, calls):
    print("runner: two divider runs in two folders, each run by ngspice in a fresh folder that holds only the deck")
    deck = DIVIDER.format(include=include)
    first = runner.run(deck, tmp_path / "run_a", ["out.txt"])
    second = runner.run(deck.replace("R1 in out 1k", "R1 in out 3k"), tmp_path / "run_b", ["out.txt"])

    # Expect two fresh folders that are gone after the runs
    folders = [call["cwd"] for call in calls]
    print(f"runner: ngspice ran in {folders[0]} and {folders[1]}")
    assert len(set(folders)) == 2
    assert all(call["listing"] == ["deck.sp"] for call in calls)
    assert not any(folder.exists() for folder in folders)
    assert [call["command"][1:] for call in calls] == [["-b", "-n", "deck.sp"], ["-b", "-n", "deck.sp"]]

    # Expect the deck, the log and the named outputs in each run folder, and nothing else
    for folder, result in (("run_a", first), ("run_b", second)):
        assert result.deck == tmp_path / folder / "deck.sp"
        assert sorted(path.name for path in (tmp_path / folder).iterdir()) == ["deck.sp", "ngspice.log", "out.txt"]
    assert output_voltage(first) == pytest.approx(0.5, abs=1e-9)
    assert output_voltage(second) == pytest.approx(0.25, abs=1e-9)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cache", "models", "run_a", "run_b"]


def test_runner_holds_ngspice_to_one_thread(tmp_path, include, runner, calls, monkeypatch):
    print("runner: OMP_NUM_THREADS of the ngspice process")
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    runner.run(DIVIDER.format(include=include), tmp_path / "run", ["out.txt"])
    assert len(calls) == 1
    assert calls[0]["env"]["OMP_NUM_THREADS"] == "1"


@pytest.mark.kit
@pytest.mark.parametrize("template", ["dc.sp", "holdout.sp"])
def test_dc_deck_sets_one_thread(template):
    print(f"runner: .options of the rendered {template}")
    project = Project.load(ROOT)
    values = cell_values(project, project.cell("inv_svt_r2"), project.corner("tt_025C_1v80"))
    text = render(template, pin="A", inputs="VA a 0 0", analyses="op", **values)
    options = [line for line in text.splitlines() if line.startswith(".options")]
    assert len(options) == 1
    assert "num_threads=1" in options[0].split()


@pytest.mark.parametrize(
    "line",
    [".options num_threads=4", ".option NUM_THREADS = 2", "option num_threads=0"],
)
def test_deck_asking_for_other_threads_fails(tmp_path, include, runner, calls, line):
    print(f"runner: deck with {line!r}")
    deck = DIVIDER.format(include=include).replace(".options num_threads=1", line)
    with pytest.raises(SimulationError, match=re.escape(str(tmp_path / "run" / "deck.sp")) + ".*one thread"):
        runner.run(deck, tmp_path / "run", ["out.txt"])
    assert calls == []


# Cache keys


def test_unchanged_deck_hits_the_cache(tmp_path, include, runner, calls):
    print("runner: the same divider twice")
    deck = DIVIDER.format(include=include)
    first = runner.run(deck, tmp_path / "run_a", ["out.txt"])
    second = runner.run(deck, tmp_path / "run_b", ["out.txt"])
    assert (first.cached, second.cached) == (False, True)
    assert first.key == second.key
    assert len(calls) == 1
    assert second.outputs == first.outputs
    assert (tmp_path / "run_b" / "out.txt").read_text() == first.outputs["out.txt"]
    assert second.core_seconds == 0.0


def test_edit_to_an_included_netlist_misses_the_cache(tmp_path, include, runner, calls):
    print("runner: divider before and after an edit of its included file")
    deck = DIVIDER.format(include=include)
    before = runner.run(deck, tmp_path / "run", ["out.txt"])

    # Keep the file's size, so only its text tells the two apart
    text = include.read_text()
    include.write_text(text.replace("R1 top bottom 1k", "R1 top bottom 3k"))
    assert include.stat().st_size == len(text)
    after = runner.run(deck, tmp_path / "run", ["out.txt"])

    assert (before.cached, after.cached) == (False, False)
    assert before.key != after.key
    assert len(calls) == 2
    assert output_voltage(before) == pytest.approx(0.5, abs=1e-9)
    assert output_voltage(after) == pytest.approx(0.75, abs=1e-9)


def test_new_ngspice_version_misses_the_cache(tmp_path, include, runner, calls):
    print("runner: the same divider under another version text")
    deck = DIVIDER.format(include=include)
    before = runner.run(deck, tmp_path / "run", ["out.txt"])
    runner.version += "\n** Compiled again"
    after = runner.run(deck, tmp_path / "run", ["out.txt"])
    assert not after.cached and after.key != before.key
    assert len(calls) == 2


def test_other_ngspice_flags_miss_the_cache(tmp_path, include, runner, calls, monkeypatch):
    print("runner: the same divider with ngspice started by other flags")
    deck = DIVIDER.format(include=include)
    before = runner.run(deck, tmp_path / "run", ["out.txt"])
    monkeypatch.setattr(runner_module, "NGSPICE_FLAGS", ("-b",))
    after = runner.run(deck, tmp_path / "run", ["out.txt"])
    assert not after.cached and after.key != before.key
    assert len(calls) == 2


def test_version_text_comes_from_ngspice(runner):
    completed = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=True)
    assert runner.version == completed.stdout.strip()
    assert runner.version_line.startswith("ngspice-")


def test_entry_without_a_requested_output_misses_the_cache(tmp_path, include, runner, calls):
    print("runner: a second run asking for one more output of the same deck")
    deck = DIVIDER.format(include=include)
    runner.run(deck, tmp_path / "run", ["out.txt"])
    result = runner.run(deck, tmp_path / "run", ["out.txt", "in.txt"])
    assert not result.cached
    assert len(calls) == 2
    assert float(result.outputs["in.txt"].split()[1]) == pytest.approx(1.0)


@pytest.fixture
def library(tmp_path):
    """Copy the two-section library into tmp_path."""
    folder = tmp_path / "library"
    shutil.copytree(CASES / "library", folder)
    return folder


def test_hasher_follows_the_chosen_library_section(library):
    print("runner: files behind .lib typical")
    deck = LIBRARY_DECK.format(library=library / "models.lib", section="typical")
    files = IncludeHasher().included_files(deck.splitlines(), library)
    assert sorted(path.relative_to(library) for path in set(files.values())) == [
        Path("models.lib"),
        Path("shared/upper.inc"),
        Path("typical.inc"),
    ]


@pytest.mark.parametrize(
    "edited, misses",
    [("shared/upper.inc", True), ("typical.inc", True), ("models.lib", True), ("slow.inc", False)],
)
def test_library_edit_misses_only_when_the_section_reads_it(library, edited, misses):
    print(f"runner: edit {edited} behind .lib typical")
    deck = LIBRARY_DECK.format(library=library / "models.lib", section="typical")
    hasher = IncludeHasher()
    before = hasher.digest(deck, library, "ngspice-45")
    path = library / edited
    path.write_text(path.read_text() + "* edited\n")
    after = hasher.digest(deck, library, "ngspice-45")
    assert (before != after) is misses


def test_library_run_matches_its_section(tmp_path, library, runner):
    print("runner: divider from each library section")
    typical = runner.run(LIBRARY_DECK.format(library=library / "models.lib", section="typical"), tmp_path / "typical", ["out.txt"])
    slow = runner.run(LIBRARY_DECK.format(library=library / "models.lib", section="slow"), tmp_path / "slow", ["out.txt"])
    assert output_voltage(typical) == pytest.approx(0.5, abs=1e-9)
    assert output_voltage(slow) == pytest.approx(0.75, abs=1e-9)
    assert typical.key != slow.key


def test_missing_library_section_fails_naming_the_deck(tmp_path, library, runner, calls):
    print("runner: .lib of a section that the library lacks")
    deck = LIBRARY_DECK.format(library=library / "models.lib", section="fast")
    name = re.escape(str(tmp_path / "run" / "deck.sp"))
    with pytest.raises(SimulationError, match=name + ": section fast not found in .*models.lib"):
        runner.run(deck, tmp_path / "run", ["out.txt"])
    assert calls == []


def test_missing_include_fails_naming_the_deck(tmp_path, runner, calls):
    print("runner: .include of a file that does not exist")
    deck = DIVIDER.format(include=tmp_path / "models" / "absent.inc")
    name = re.escape(str(tmp_path / "run" / "deck.sp"))
    with pytest.raises(SimulationError, match=name + ": included file .*absent.inc does not exist"):
        runner.run(deck, tmp_path / "run", ["out.txt"])
    assert calls == []


@pytest.mark.kit
def test_key_covers_the_kit_model_files():
    print("runner: files behind the kit's tt section")
    project = Project.load(ROOT)
    values = cell_values(project, project.cell("inv_svt_r2"), project.corner("tt_025C_1v80"))
    text = render("dc.sp", pin="A", inputs="VA a 0 0", analyses="op", **values)
    files = {path.name for path in IncludeHasher().included_files(text.splitlines(), ROOT).values()}
    assert "inv_svt_r2.sp" in files
    assert "sky130.lib.spice" not in files and ".lib " not in text
    assert any(name.startswith("parameters_fet_tt") for name in files)
    assert not any(name.startswith("parameters_fet_ss") for name in files)


# Cache entries are written whole


def test_entry_appears_only_by_renaming_a_finished_folder(tmp_path, include, runner, monkeypatch):
    print("runner: the rename that stores an entry")
    real_rename = Path.rename
    renames = []

    def recording_rename(source, target):
        renames.append((Path(source), Path(target), sorted(path.name for path in Path(source).iterdir()), Path(target).exists()))
        return real_rename(source, target)

    monkeypatch.setattr(Path, "rename", recording_rename)
    result = runner.run(DIVIDER.format(include=include), tmp_path / "run", ["out.txt"])
    entry = tmp_path / "cache" / result.key[:2] / result.key
    assert len(renames) == 1
    source, target, names, existed = renames[0]
    assert source.name.startswith(".partial-") and source.parent == entry.parent
    assert (target, names, existed) == (entry, ["deck.sp", "ngspice.log", "out.txt"], False)
    assert sorted(path.name for path in entry.parent.iterdir()) == [result.key]


@pytest.mark.parametrize("step", ["write", "rename"])
def test_failure_while_storing_leaves_no_entry(tmp_path, include, runner, monkeypatch, step):
    print(f"runner: storing fails at the {step}")
    if step == "write":
        real_write = Path.write_text

        def failing_write(path, *arguments, **options):
            if path.parent.name.startswith(".partial-") and path.name == "ngspice.log":
                raise OSError(28, "No space left on device")
            return real_write(path, *arguments, **options)

        monkeypatch.setattr(Path, "write_text", failing_write)
    else:

        def failing_rename(source, target):
            raise OSError(28, "No space left on device")

        monkeypatch.setattr(Path, "rename", failing_rename)

    with pytest.raises(OSError, match="No space left"):
        runner.run(DIVIDER.format(include=include), tmp_path / "run", ["out.txt"])
    assert not any(path.is_file() for path in (tmp_path / "cache").rglob("*"))
    assert not any(path.name.startswith(".partial-") for path in (tmp_path / "cache").rglob("*"))


# Failed runs


def test_garbled_deck_fails_naming_its_deck(tmp_path, runner):
    print("runner: garbled deck")
    deck = tmp_path / "run" / "garbled.sp"
    with pytest.raises(SimulationError, match=re.escape(str(deck))):
        runner.run((CASES / "garbled.sp").read_text(), tmp_path / "run", ["out.txt"], deck_name="garbled.sp")
    assert (tmp_path / "run" / "ngspice.log").read_text().strip()
    assert cache_files(tmp_path / "cache") == []


def test_missing_output_fails_naming_its_deck(tmp_path, include, runner):
    print("runner: an output that the deck never writes, with a stale copy in the folder")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / "gain.txt").write_text("1 2\n")
    with pytest.raises(SimulationError, match=re.escape(str(run_dir / "deck.sp")) + ": ngspice wrote no gain.txt"):
        runner.run(DIVIDER.format(include=include), run_dir, ["out.txt", "gain.txt"])
    assert not (run_dir / "gain.txt").exists()
    assert cache_files(tmp_path / "cache") == []


CLEAN_LOG = """
Note: No compatibility mode selected!

Circuit: * resistor divider of the runner tests

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
ngspice-45 done
"""


@pytest.mark.parametrize(
    "line",
    [
        "Warning: Dc sweep: no convergence at V1 = 0.7",
        "Note: No Convergence in the operating point",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-25",
        "Error: timestep too small",
        "Warning: singular matrix:  check node out",
        "source stepping failed",
    ],
)
def test_log_reporting_a_failure_fails(line):
    print(f"runner: log with {line!r}")
    deck = Path("/runs/A_coarse.sp")
    log = CLEAN_LOG.replace("No. of Data Rows", line + "\nNo. of Data Rows")
    with pytest.raises(SimulationError, match=re.escape(f"{deck}: ngspice reported: {line}")):
        check_log(log, deck, 0)


def test_clean_log_passes():
    check_log(CLEAN_LOG, Path("/runs/A_coarse.sp"), 0)


@pytest.mark.parametrize("returncode", [1, -9])
def test_nonzero_exit_fails(returncode):
    with pytest.raises(SimulationError, match=re.escape(f"A_coarse.sp: ngspice exited with {returncode}")):
        check_log(CLEAN_LOG, Path("/runs/A_coarse.sp"), returncode)


def test_ngspice_missing_from_path_fails(tmp_path, monkeypatch):
    print("runner: PATH without ngspice")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        Runner(tmp_path / "cache")


def test_ngspice_gone_before_a_run_fails_naming_the_deck(tmp_path, include, runner, monkeypatch):
    print("runner: PATH loses ngspice after the runner started")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SimulationError, match=re.escape(str(tmp_path / "run" / "deck.sp")) + ": ngspice could not be started"):
        runner.run(DIVIDER.format(include=include), tmp_path / "run", ["out.txt"])
    assert cache_files(tmp_path / "cache") == []


def failure_lines(log):
    """Return the log lines that the failure patterns match."""
    return [line.strip() for line in log.splitlines() if any(pattern.search(line) for pattern in runner_module.FAILURE_PATTERNS)]


def with_strict_errorhandling(deck_text):
    """Set strict_errorhandling at the head of the control block, as decks/holdout.sp does."""
    return deck_text.replace(".control\n", ".control\npre_set strict_errorhandling\n", 1)


# Deck, exit status without and with strict_errorhandling, and a log line that voids the run.
# The id names the checks that catch each kind.
NGSPICE_FAILURES = [
    pytest.param("ignored_line.sp", 0, 0, "is not a valid resistor instance line", id="ignored_line-log"),
    pytest.param("garbled_device.sp", 1, 1, "could not find a valid modelname", id="garbled_device-status-log"),
    pytest.param("unknown_subcircuit.sp", 1, 1, "Error: unknown subckt", id="unknown_subcircuit-status-log"),
    pytest.param("unknown_model.sp", 1, 1, "can't find model 'absent_diode'", id="unknown_model-status-log"),
    pytest.param("no_convergence.sp", 0, 1, "Error: Transient op failed", id="no_convergence-log-strict_status"),
    pytest.param("source_loop.sp", 0, 1, "singular matrix", id="source_loop-log-strict_status"),
    pytest.param("unknown_vector.sp", 0, 0, "Error: no such vector absent", id="unknown_vector-log"),
    pytest.param("unknown_command.sp", 0, 0, "wrdat: no such command", id="unknown_command-log"),
]


@pytest.mark.parametrize("strict", [False, True], ids=["plain", "strict"])
@pytest.mark.parametrize("name, plain_status, strict_status, line", NGSPICE_FAILURES)
def test_failed_run_fails_naming_the_deck(tmp_path, runner, calls, name, plain_status, strict_status, line, strict):
    status = strict_status if strict else plain_status
    print(f"runner: {name} {'with' if strict else 'without'} strict_errorhandling, status {status} expected")
    deck_text = (FAILURES / name).read_text()
    if strict:
        deck_text = with_strict_errorhandling(deck_text)

    # Expect the status to speak first and the log where the status is 0
    run_dir = tmp_path / "run"
    verdict = f"ngspice exited with {status}" if status else "ngspice reported"
    with pytest.raises(SimulationError, match=re.escape(f"{run_dir / name}: {verdict}")):
        runner.run(deck_text, run_dir, ["out.txt"], deck_name=name)

    # Check each judge on its own
    log = (run_dir / "ngspice.log").read_text()
    assert [call["returncode"] for call in calls] == [status]
    assert any(line in text for text in failure_lines(log)), log
    assert cache_files(tmp_path / "cache") == []


# Decks that the hasher refuses before ngspice starts, and the line of ngspice's log
MISSING_FILES = [
    pytest.param("missing_include.sp", "included file", "Could not find include file {folder}/absent.inc", id="missing_include-hasher-status-log"),
    pytest.param("missing_library.sp", "included file", "Could not find library file {folder}/absent.lib", id="missing_library-hasher-status-log"),
    pytest.param("missing_section.sp", "section fast not found", "section definition fast not found", id="missing_section-hasher-status-log"),
]


@pytest.mark.parametrize("strict", [False, True], ids=["plain", "strict"])
@pytest.mark.parametrize("name, refusal, line", MISSING_FILES)
def test_missing_file_fails_before_and_inside_ngspice(tmp_path, runner, calls, monkeypatch, name, refusal, line, strict):
    print(f"runner: {name} {'with' if strict else 'without'} strict_errorhandling")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    shutil.copy(FAILURES / "sections.lib", run_dir)
    deck_text = (FAILURES / name).read_text().replace("{folder}", str(run_dir))
    line = line.replace("{folder}", str(run_dir))
    if strict:
        deck_text = with_strict_errorhandling(deck_text)
    deck = re.escape(str(run_dir / name))
    with pytest.raises(SimulationError, match=f"{deck}: {refusal}"):
        runner.run(deck_text, run_dir, ["out.txt"], deck_name=name)
    assert calls == []

    # Let the deck past the hasher to see how ngspice itself ends
    monkeypatch.setattr(runner.hasher, "digest", lambda *arguments: "0" * 64)
    with pytest.raises(SimulationError, match=f"{deck}: ngspice exited with 1"):
        runner.run(deck_text, run_dir, ["out.txt"], deck_name=name)
    log = (run_dir / "ngspice.log").read_text()
    assert [call["returncode"] for call in calls] == [1]
    assert any(line in text for text in failure_lines(log)), log
    assert cache_files(tmp_path / "cache") == []


def test_holdout_template_ends_a_failed_sweep_with_status_1(tmp_path, runner, calls):
    print("runner: decks/holdout.sp around a stub cell that loses its solution past A = 0.5 V")
    stub = CASES / "stub"
    values = {
        "cell": "stub_cell",
        "corner": "stub",
        "models": section_text(stub / "models.lib", "typical"),
        "netlist": str(stub / "stub_cell.sp"),
        "temp": "25",
        "vdd": "1.8",
        "nodes": "a vgnd vnb vpb vpwr y",
        **DC_OPTIONS,
    }
    text = render("holdout.sp", pin="A", inputs="VA a 0 0", analyses="dc VA 0 1 0.25\nwrdata coarse0.txt v(y)", **values)
    control = text.split(".control\n", 1)[1]
    assert "pre_set strict_errorhandling" in control.splitlines()

    # Expect status 1 and no partial sweep
    run_dir = tmp_path / "run"
    with pytest.raises(SimulationError, match=re.escape(f"{run_dir / 'A_coarse.sp'}: ngspice exited with 1")):
        runner.run(text, run_dir, ["coarse0.txt"], deck_name="A_coarse.sp")
    assert [call["returncode"] for call in calls] == [1]
    assert not (run_dir / "coarse0.txt").exists()
    assert any("Transient op failed" in line for line in failure_lines((run_dir / "ngspice.log").read_text()))


@pytest.fixture
def stand_in(tmp_path):
    """Install the ngspice stand-in as an executable in tmp_path."""
    path = tmp_path / "bin" / "ngspice"
    path.parent.mkdir()
    shutil.copy(FAILURES / "fake_ngspice.sh", path)
    path.chmod(0o755)

    # Give the stand-in's installation a start-up file, as ngspice's has
    spinit = tmp_path / "share" / "ngspice" / "scripts" / "spinit"
    spinit.parent.mkdir(parents=True)
    spinit.write_text("* Start-up file of the ngspice stand-in\n")
    return path


ERROR_LOG = CLEAN_LOG.replace("No. of Data Rows", "Error: no such vector v(absent)\nNo. of Data Rows")


@pytest.mark.parametrize(
    "status, log, verdict",
    [
        pytest.param(0, CLEAN_LOG, None, id="clean_log-status_0-passes"),
        pytest.param(1, CLEAN_LOG, "ngspice exited with 1", id="clean_log-status_1-fails"),
        pytest.param(0, ERROR_LOG, "ngspice reported: Error: no such vector", id="error_log-status_0-fails"),
    ],
)
def test_stand_in_is_judged_by_status_and_log(tmp_path, stand_in, monkeypatch, status, log, verdict):
    print(f"runner: stand-in ngspice ending with status {status}")
    monkeypatch.setenv("STAND_IN_STATUS", str(status))
    monkeypatch.setenv("STAND_IN_LOG", log)
    runner = Runner(tmp_path / "cache", executable=str(stand_in))
    run_dir = tmp_path / "run"
    if verdict is None:
        result = runner.run("* stand-in deck\n.end\n", run_dir, ["out.txt"])
        assert output_voltage(result) == 0.5
        return
    with pytest.raises(SimulationError, match=re.escape(f"{run_dir / 'deck.sp'}: {verdict}")):
        runner.run("* stand-in deck\n.end\n", run_dir, ["out.txt"])
    assert (run_dir / "out.txt").read_text() == "1 0.5\n"
    assert cache_files(tmp_path / "cache") == []


# Start-up files

SPICEINIT_MARKER = "runner tests read this spiceinit"


@pytest.mark.parametrize("place", ["home", "userinit", "run"])
def test_spiceinit_is_kept_out_of_a_run(tmp_path, include, runner, monkeypatch, place):
    print(f"runner: divider with a .spiceinit in the {place} folder")
    folders = {name: tmp_path / name for name in ("home", "userinit", "run")}
    for folder in folders.values():
        folder.mkdir()
    (folders[place] / ".spiceinit").write_text(f"echo {SPICEINIT_MARKER}\n")
    monkeypatch.setenv("HOME", str(folders["home"]))
    if place == "userinit":
        monkeypatch.setenv("SPICE_USERINIT_DIR", str(folders["userinit"]))
    else:
        monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)

    result = runner.run(DIVIDER.format(include=include), folders["run"], ["out.txt"])
    assert SPICEINIT_MARKER not in result.log
    assert output_voltage(result) == pytest.approx(0.5, abs=1e-9)

    # Start the same deck without -n to show that ngspice reads the file there
    completed = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folders["run"], capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1")
    )
    assert completed.returncode == 0
    assert SPICEINIT_MARKER in completed.stdout


# A .spiceinit that raises gmin. Repeated runs of one deck write the same text,
# so any move of the sweep comes from the file. It moved the coarse Vout of
# inv_svt_r2 by 11.1 mV when ngspice was started without -n.
GMIN_SPICEINIT = "option gmin=1e-7\n"
SPICEINIT_MOVE_V = 5e-3


@pytest.mark.ngspice
@pytest.mark.kit
def test_spiceinit_leaves_the_dc_figures_unchanged(tmp_path, monkeypatch):
    project = Project.load(ROOT)
    cell, corner = project.cell("inv_svt_r2"), project.corner("tt_025C_1v80")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    values = cell_values(project, cell, corner)
    analyses = "dc VA 0.000371 1.8 0.01\nwrdata coarse0.txt v(y)"
    text = render("holdout.sp", pin="A", inputs="VA a 0 0", analyses=analyses, **values)

    def coarse(name, spiceinit):
        home, run_dir = tmp_path / name / "home", tmp_path / name / "A"
        for folder in (home, run_dir):
            folder.mkdir(parents=True)
            if spiceinit:
                (folder / ".spiceinit").write_text(spiceinit)
        monkeypatch.setenv("HOME", str(home))
        result = Runner(tmp_path / name / "cache").run(text, run_dir, ["coarse0.txt"], deck_name="A_coarse.sp")
        return result.outputs["coarse0.txt"], run_dir

    print("runner: coarse batch sweep of inv_svt_r2 at tt_025C_1v80 with a clean HOME and run folder")
    clean_text, _ = coarse("clean", "")
    print(f"runner: the same sweep with {GMIN_SPICEINIT.strip()!r} in .spiceinit of HOME and the run folder")
    spiceinit_text, spiceinit_dir = coarse("spiceinit", GMIN_SPICEINIT)
    assert spiceinit_text == clean_text

    # Start the same deck without -n to show that the file moves the sweep
    print("runner: the same deck started without -n")
    monkeypatch.setenv("HOME", str(tmp_path / "spiceinit" / "home"))
    completed = subprocess.run(
        ["ngspice", "-b", "A_coarse.sp"], cwd=spiceinit_dir, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1")
    )
    check_log(completed.stdout + completed.stderr, spiceinit_dir / "A_coarse.sp", completed.returncode)
    _, clean_vout = read_columns(clean_text, "clean coarse0.txt")
    _, moved_vout = read_columns((spiceinit_dir / "coarse0.txt").read_text(), "moved coarse0.txt")
    move = np.abs(moved_vout - clean_vout).max()
    print(f"runner: without -n the coarse Vout moved by up to {move * 1e3:.2f} mV")
    assert move > SPICEINIT_MOVE_V
