"""Liberty parser benchmark tests"""

import os
import sys
from importlib import metadata
from pathlib import Path

import pytest

from unfurl_margins.liberty import benchmark
from unfurl_margins.liberty.benchmark import BenchmarkError

CASES = Path(__file__).parent / "cases" / "liberty"
CASE = CASES / "cell_library.lib"

STEPS = ("project_parse", "project_write", "peer_parse", "peer_write")


@pytest.fixture(autouse=True)
def thread_limits(monkeypatch):
    """Restore the thread limits that the benchmark sets in the environment."""
    for name in benchmark.THREAD_LIMITS:
        monkeypatch.setenv(name, "1")


class FakeClock:
    """A clock for both perf_counter and process_time that moves only when told."""

    def __init__(self):
        self.now = 100.0

    def __call__(self):
        return self.now


def timed_steps(monkeypatch, seconds):
    """Run the real steps of both parsers, each moving a fake clock on by its given seconds."""
    clock = FakeClock()
    monkeypatch.setattr(benchmark, "perf_counter", clock)
    monkeypatch.setattr(benchmark, "process_time", clock)
    for step, extra in zip(STEPS, seconds):
        real = getattr(benchmark, step)

        def advanced(argument, real=real, extra=extra):
            result = real(argument)
            clock.now += extra
            return result

        monkeypatch.setattr(benchmark, step, advanced)


def failed(capsys, argv, reason):
    """Run the command, require the refusal status and return its message."""
    status = benchmark.main(argv)
    error = capsys.readouterr().err
    print(error.strip())
    assert status == benchmark.NOT_MEASURED
    assert error.startswith("bench-liberty: FAIL: ")
    assert reason in error
    return error


# Both parsers on the case file


def test_both_parsers_on_the_case_file():
    print(f"benchmark: both parsers on {CASE.name}")
    run = benchmark.run_benchmark(CASE)
    assert run.path == CASE and run.size == CASE.stat().st_size
    for timing in (run.project, run.peer):
        assert timing.parse_seconds > 0.0 and timing.write_seconds > 0.0
        assert timing.parse_cpu_seconds > 0.0 and timing.write_cpu_seconds > 0.0
        assert timing.cells == 1
        assert timing.written_characters > 0
    assert run.project.parser == "unfurl_margins.liberty" and run.peer.parser == "liberty-parser"
    assert run.peer.version == metadata.version("liberty-parser")

    # Give a table row for each step
    text = benchmark.report_text(run, "python -m unfurl_margins.liberty.benchmark")
    for step in ("parse", "write", "total"):
        assert sum(line.startswith(f"| {step} | ") for line in text.splitlines()) == 1


@pytest.mark.parametrize(
    "seconds, status, verdict",
    [
        pytest.param((1.0, 0.5, 1.0, 0.6), benchmark.PASSED, "pass: ", id="project_faster"),
        pytest.param((1.0, 0.6, 1.0, 0.5), benchmark.SLOWER, "FAIL: ", id="peer_faster"),
        pytest.param((1.0, 0.6, 1.0, 0.6), benchmark.SLOWER, "FAIL: ", id="equal"),
        pytest.param((1.0, 0.599, 1.0, 0.6), benchmark.PASSED, "pass: ", id="project_just_faster"),
        pytest.param((0.5, 1.0, 0.6, 1.0), benchmark.PASSED, "pass: ", id="project_parse_faster"),
        pytest.param((0.6, 1.0, 0.5, 1.0), benchmark.SLOWER, "FAIL: ", id="peer_parse_faster"),
    ],
)
def test_judgement_of_the_totals(tmp_path, monkeypatch, capsys, seconds, status, verdict):
    print(f"benchmark: steps of {seconds} seconds")
    timed_steps(monkeypatch, seconds)
    report = tmp_path / "bench" / "report.md"
    assert benchmark.main([str(CASE), "--report", str(report)]) == status
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[-1].startswith(f"bench-liberty: {verdict}")

    # Write the report before judging, with the table and the ratio
    project, peer = seconds[0] + seconds[1], seconds[2] + seconds[3]
    ratio = f"{peer / project:.3f}"
    assert f"ratio {ratio}" in lines[-3]
    text = report.read_text()
    assert f"| total | {project:.3f} | {peer:.3f} | {ratio} | {project:.3f} | {peer:.3f} |" in text
    assert f"| parse | {seconds[0]:.3f} | {seconds[2]:.3f} |" in text
    assert f"| write | {seconds[1]:.3f} | {seconds[3]:.3f} |" in text
    assert ("This run passes." in text) == (status == benchmark.PASSED)
    assert ("This run FAILS." in text) == (status == benchmark.SLOWER)
    assert f"-m unfurl_margins.liberty.benchmark {CASE} --report {report}" in text
    assert "| Cells | 1 |" in text and f"| {benchmark.PEER} | {metadata.version('liberty-parser')} |" in text


@pytest.mark.parametrize("step", STEPS)
def test_step_the_clock_did_not_see_is_refused(tmp_path, monkeypatch, capsys, step):
    print(f"benchmark: {step} taking no time on the clock")
    seconds = [0.0 if name == step else 1.0 for name in STEPS]
    timed_steps(monkeypatch, seconds)
    parser = benchmark.PROJECT if step.startswith("project") else benchmark.PEER
    error = failed(capsys, [str(CASE), "--report", str(tmp_path / "report.md")], f"{parser} ")
    assert "measured 0.0 wall seconds" in error
    assert not (tmp_path / "report.md").exists()


def test_step_just_past_no_time_is_timed(monkeypatch):
    print("benchmark: steps of a microsecond")
    timed_steps(monkeypatch, (1e-6, 1e-6, 1e-6, 1e-6))
    run = benchmark.run_benchmark(CASE)
    assert run.project.parse_seconds > 0.0 and run.peer.write_seconds > 0.0


# Runs that cannot be measured


@pytest.mark.parametrize("step", STEPS)
def test_parser_exception_fails_the_run_by_name(tmp_path, monkeypatch, capsys, step):
    print(f"benchmark: {step} raising")

    def broken(argument):
        raise RuntimeError("planted failure")

    monkeypatch.setattr(benchmark, step, broken)
    parser = benchmark.PROJECT if step.startswith("project") else benchmark.PEER
    error = failed(capsys, [str(CASE), "--report", str(tmp_path / "report.md")], f"{parser} failed to")
    assert "RuntimeError: planted failure" in error
    assert not (tmp_path / "report.md").exists()


def test_garbled_file_fails_naming_the_parser_and_file(tmp_path, capsys):
    print("benchmark: a truncated file")
    path = CASES / "truncated.lib"
    error = failed(capsys, [str(path), "--report", str(tmp_path / "report.md")], f"{benchmark.PROJECT} failed to parse")
    assert f"{path}:" in error and "ends inside a group" in error
    assert not (tmp_path / "report.md").exists()


@pytest.mark.parametrize("step", ["project_write", "peer_write"])
def test_empty_text_fails_the_run(monkeypatch, capsys, step):
    print(f"benchmark: {step} giving no text")
    monkeypatch.setattr(benchmark, step, lambda tree: "")
    parser = benchmark.PROJECT if step.startswith("project") else benchmark.PEER
    failed(capsys, [str(CASE)], f"{parser} wrote no text for {CASE}")


@pytest.mark.parametrize("project_cells, peer_cells", [(1, 2), (2, 1), (0, 0)])
def test_cell_counts_must_agree(monkeypatch, capsys, project_cells, peer_cells):
    print(f"benchmark: {project_cells} cells against {peer_cells}")
    monkeypatch.setattr(benchmark, "project_cells", lambda tree: project_cells)
    monkeypatch.setattr(benchmark, "peer_cells", lambda library: peer_cells)
    failed(
        capsys,
        [str(CASE)],
        f"{CASE}: {benchmark.PROJECT} found {project_cells} cells and {benchmark.PEER} found {peer_cells}",
    )


def test_missing_file_fails_before_any_run(tmp_path, monkeypatch, capsys):
    print("benchmark: a file that does not exist")
    for step in STEPS:
        monkeypatch.setattr(benchmark, step, lambda argument: pytest.fail("a parser ran on a missing file"))
    absent = tmp_path / "absent.lib"
    failed(capsys, [str(absent), "--report", str(tmp_path / "report.md")], f"{absent} does not exist")
    assert sorted(tmp_path.iterdir()) == []


def test_missing_kit_file_is_named(tmp_path, monkeypatch, capsys):
    print("benchmark: a PDK_ROOT without the tt file")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    failed(capsys, [], f"{tmp_path / benchmark.KIT_FILE} does not exist")


def test_unset_pdk_root_without_a_path_fails(monkeypatch, capsys):
    print("benchmark: no path and no PDK_ROOT")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    failed(capsys, [], "PDK_ROOT is not set")


def test_missing_liberty_parser_is_named(monkeypatch, capsys):
    print("benchmark: liberty-parser not installed")
    installed = metadata.version

    def version(name):
        if name == "liberty-parser":
            raise metadata.PackageNotFoundError(name)
        return installed(name)

    monkeypatch.setattr(benchmark.metadata, "version", version)
    error = failed(capsys, [str(CASE)], "liberty-parser is not installed")
    assert ".[bench]" in error


def test_report_in_a_folder_that_cannot_be_made_fails(tmp_path, monkeypatch, capsys):
    print("benchmark: a report below a file")
    timed_steps(monkeypatch, (1.0, 0.5, 1.0, 0.6))
    (tmp_path / "file").write_text("not a folder\n")
    failed(capsys, [str(CASE), "--report", str(tmp_path / "file" / "report.md")], str(tmp_path / "file"))


# Command line


def test_command_names_the_interpreter_below_the_current_folder(tmp_path, monkeypatch):
    print("benchmark: command line of the report")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(sys, "executable", str(tmp_path / ".venv" / "bin" / "python"))
    command = benchmark.command_text(["--report", "reports/bench liberty.md"])
    assert command == ".venv/bin/python -m unfurl_margins.liberty.benchmark --report 'reports/bench liberty.md'"


@pytest.mark.kit
def test_default_file_is_the_kit_tt_file():
    path = benchmark.kit_file()
    print(f"benchmark: default file {path}")
    assert path.is_file(), f"{path} is missing"
    assert path.name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert path.is_relative_to(os.environ["PDK_ROOT"])
