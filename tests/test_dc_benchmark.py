"""DC bench benchmark"""

import itertools
import math
import resource
from pathlib import Path

import pytest

from unfurl_margins import cli
from unfurl_margins.cells.catalogue import CatalogueError, Project, model_library
from unfurl_margins.dc import benchmark
from unfurl_margins.dc.bench import PinBench
from unfurl_margins.dc.benchmark import BenchmarkError, PinTiming
from unfurl_margins.spice.models import section_text
from unfurl_margins.spice.runner import SimulationError

from synthetic import FakeSessions, inverting

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "benchmark"
DIVIDER_INCLUDE = Path(__file__).resolve().parent / "cases" / "runner" / "divider.inc"

# Resistors of the ladder whose load takes about half a core-second
LADDER_RESISTORS = 80000

# Least load time at which a factor of 2 stands out of the clock's tick
LEAST_MEASURED_SECONDS = 0.2


@pytest.fixture(scope="module")
def project():
    return Project.load(ROOT)


def divider():
    return (CASES / "divider.sp").read_text().replace("{include}", str(DIVIDER_INCLUDE))


def ladder(count):
    """Return a circuit of count resistors in series, which loads slowly enough to time."""
    lines = ["* Ladder of resistors to time a load", ".options num_threads=1", "V1 n0 0 1"]
    lines += [f"R{index} n{index} n{index + 1} 1k" for index in range(count)]
    lines += [f"Rend n{count} 0 1k", ".end"]
    return "\n".join(lines) + "\n"


def no_runs(*arguments, **options):
    raise AssertionError("the benchmark ran a pin although its sample is unusable")


# Ratio judgement


def test_ratio_at_the_limit_passes():
    print("benchmark: a ratio of exactly 1.5")
    assert benchmark.within_limit(1.5) is True
    timing = PinTiming("tt_025C_1v80", "inv_svt_r2", "A", bench=[3.0, 3.0, 3.0], load=[2.0, 2.0, 2.0])
    assert timing.ratio == 1.5
    assert timing.passed is True


@pytest.mark.parametrize("ratio", [math.nextafter(1.5, math.inf), 1.5001, 1.51])
def test_ratio_past_the_limit_fails(ratio):
    print(f"benchmark: a ratio of {ratio!r}")
    assert benchmark.within_limit(ratio) is False


def test_ratio_of_a_load_without_time_is_refused():
    print("benchmark: load-only runs that measured no time")
    timing = PinTiming("tt_025C_1v80", "inv_svt_r2", "A", bench=[1.0, 1.0, 1.0], load=[0.0, 0.0, 0.0])
    with pytest.raises(BenchmarkError, match="tt_025C_1v80 inv_svt_r2 A"):
        timing.ratio


def test_ratio_of_a_library_load_without_time_is_refused():
    print("benchmark: .lib load-only runs that measured no time")
    timing = PinTiming("tt_025C_1v80", "inv_svt_r2", "A", bench=[1.0] * 3, load=[1.0] * 3, library_load=[0.0] * 3)
    assert timing.ratio == 1.0
    with pytest.raises(BenchmarkError, match=r"tt_025C_1v80 inv_svt_r2 A: the \.lib load-only runs"):
        timing.library_ratio


@pytest.mark.kit
def test_library_circuit_puts_the_lib_line_in_place_of_the_section(project):
    print("benchmark: the .lib circuit of inv_svt_r2 A at tt_025C_1v80")
    cell, corner = project.cell("inv_svt_r2"), project.corner("tt_025C_1v80")
    circuit = PinBench(project, None, cell, corner, cell.pins["A"], "unused").circuit()
    library = benchmark.library_circuit(circuit, "tt", "inv_svt_r2 A")
    line = f'.lib "{model_library()}" tt'
    assert library.count(line) == 1
    assert library.replace(line, section_text(model_library(), "tt")) == circuit
    assert "parameters_fet_tt" not in library


def test_library_circuit_refuses_a_circuit_without_the_section():
    print("benchmark: a circuit that holds no model lines of section tt")
    with pytest.raises(BenchmarkError, match="divider.sp: the circuit does not hold the model lines of section tt once"):
        benchmark.library_circuit(divider(), "tt", "divider.sp")


def test_pin_over_the_limit_fails_the_run_by_name(tmp_path, project, monkeypatch, capsys):
    print("benchmark: one pin of the sample over the limit")
    local = Project(tmp_path, project.corners, project.cells)
    ratios = {"inv_svt_r2": 1.5, "sky130_fd_sc_hd__inv_2": 1.52, "inv_hv_r2": 1.0}

    # Give each pin fixed samples instead of ngspice runs
    def fixed_timing(project, corner, cell, pin, run_dir, say):
        bench = [ratios[cell.name]] * 3
        return PinTiming(corner.name, cell.name, pin.name, bench=bench, load=[1.0] * 3, library_load=[4.0] * 3)

    monkeypatch.setattr(benchmark, "time_pin", fixed_timing)
    monkeypatch.setattr(benchmark, "commit_text", lambda root: "commit 0000000 on a clean tree")
    monkeypatch.setattr(benchmark, "simulator_line", lambda: "ngspice-45")
    with pytest.raises(BenchmarkError) as raised:
        benchmark.run_benchmark(local, CASES / "sample.toml")
    message = str(raised.value)
    assert "tt_025C_1v80 sky130_fd_sc_hd__inv_2 A" in message
    assert "inv_svt_r2" not in message and "inv_hv_r2" not in message

    report = (tmp_path / "build" / "bench-dc" / "report.md").read_text()
    assert "| tt_025C_1v80 | inv_svt_r2 | A | 1.50 | 1.00 | 1.500 | 4.00 | 0.375 | pass |" in report
    assert "| tt_025C_1v80 | sky130_fd_sc_hd__inv_2 | A | 1.52 | 1.00 | 1.520 | 4.00 | 0.380 | FAIL |" in report
    assert "| tt_025C_1v80 | inv_svt_r2 | A | 1 | 1.50 | 1.00 | 4.00 |" in report
    assert report in capsys.readouterr().out


def test_command_exits_non_zero_over_the_limit(monkeypatch, capsys):
    print("benchmark: unfurl bench-dc with a pin over the limit")

    def over(project, sample, command):
        raise BenchmarkError("bench to load-only ratio above 1.5 on tt_025C_1v80 inv_svt_r2 A (1.60)")

    monkeypatch.setattr(benchmark, "run_benchmark", over)
    with pytest.raises(SystemExit) as raised:
        cli.main(["--root", str(ROOT), "bench-dc"])
    assert raised.value.code not in (0, None)
    assert "tt_025C_1v80 inv_svt_r2 A" in str(raised.value.code)


# Medians


@pytest.mark.parametrize("samples", [[1.0, 3.0], [3.0, 1.0]])
def test_median_of_two_unequal_samples(samples):
    print(f"benchmark: median of {samples}")
    assert benchmark.median(samples) == 2.0


@pytest.mark.parametrize("samples", list(itertools.permutations([3.6, 5.3, 4.1])))
def test_median_of_three_samples_in_any_order(samples):
    print(f"benchmark: median of {list(samples)}")
    assert benchmark.median(list(samples)) == 4.1


def test_median_of_no_samples_is_refused():
    print("benchmark: median of no samples")
    with pytest.raises(BenchmarkError):
        benchmark.median([])


# Load-only decks


def test_load_only_deck_puts_quit_before_the_final_end():
    print("benchmark: control block of the load-only deck")
    lines = benchmark.load_only_deck(divider(), "divider.sp").splitlines()
    assert lines[-4:] == [".control", "quit", ".endc", ".end"]
    assert lines[:-4] == divider().splitlines()[:-1]


def test_load_only_deck_refuses_a_circuit_without_end():
    print("benchmark: a circuit without .end")
    with pytest.raises(BenchmarkError, match="does not end with a .end line"):
        benchmark.load_only_deck(divider().replace(".end", ""), "divider.sp")


@pytest.mark.ngspice
def test_load_only_run_of_the_divider(tmp_path):
    print("benchmark: load-only run of the divider")
    (tmp_path / "load").mkdir()
    (tmp_path / "load" / "stale.txt").write_text("left by an earlier run\n")
    seconds = benchmark.load_only(divider(), tmp_path / "load")
    assert seconds >= 0.0
    assert sorted(path.name for path in (tmp_path / "load").iterdir()) == ["deck.sp", "ngspice.log"]


@pytest.mark.ngspice
def test_load_only_run_of_a_broken_deck_names_the_deck(tmp_path):
    print("benchmark: load-only run of a deck with an unknown subcircuit")
    deck = tmp_path / "load" / "deck.sp"
    with pytest.raises(SimulationError) as raised:
        benchmark.load_only((CASES / "unknown_subcircuit.sp").read_text(), tmp_path / "load")
    assert str(deck) in str(raised.value)
    assert "absent_cell" in deck.read_text()


@pytest.mark.ngspice
def test_load_only_core_seconds_agree_with_rusage(tmp_path):
    print(f"benchmark: load-only run of {LADDER_RESISTORS} resistors against RUSAGE_CHILDREN")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = benchmark.load_only(ladder(LADDER_RESISTORS), tmp_path / "load")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    measured = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"benchmark: load_only gave {seconds:.3f} core-seconds, RUSAGE_CHILDREN {measured:.3f}")

    # Require a load long enough for a factor of 2 to show
    assert measured >= LEAST_MEASURED_SECONDS
    assert seconds == pytest.approx(measured, rel=0.2, abs=0.02)


# Bench runs that can't be timed


class TimedSessions(FakeSessions):
    """Stand-in sessions that report a live worker and its core-seconds."""

    def __init__(self, worker_seconds, live=True):
        super().__init__(lambda sweep_inputs, side, calls: inverting(sweep_inputs))
        self.worker_seconds = worker_seconds
        self.live = live

    def open(self, circuit_text, run_dir, deck_name, settings):
        session = super().open(circuit_text, run_dir, deck_name, settings)
        session.live = object() if self.live else None
        session.core_seconds = self.worker_seconds
        return session


@pytest.mark.kit
@pytest.mark.parametrize(
    "worker_seconds, live, refusal",
    [
        pytest.param(0.5, True, None, id="timed_worker"),
        pytest.param(0.0, True, "the session's worker measured 0.0 core-seconds", id="untimed_worker"),
        pytest.param(0.5, False, "the bench ran no live session", id="no_live_session"),
    ],
)
def test_bench_run_is_refused_unless_a_timed_worker_ran(tmp_path, project, monkeypatch, worker_seconds, live, refusal):
    print(f"benchmark: bench of inv_svt_r2 A with a worker of {worker_seconds} core-seconds, live {live}")
    monkeypatch.setattr(benchmark, "Sessions", lambda cache: TimedSessions(worker_seconds, live))
    cell, corner = project.cell("inv_svt_r2"), project.corner("tt_025C_1v80")
    if refusal is None:
        seconds, _ = benchmark.bench_once(project, cell, corner, cell.pins["A"], tmp_path / "bench")
        assert seconds >= worker_seconds
    else:
        with pytest.raises(BenchmarkError, match=refusal):
            benchmark.bench_once(project, cell, corner, cell.pins["A"], tmp_path / "bench")


# Samples that can't be used


def test_missing_sample_file_fails_before_any_run(tmp_path, project, monkeypatch):
    print("benchmark: a sample file that does not exist")
    monkeypatch.setattr(benchmark, "time_pin", no_runs)
    absent = tmp_path / "absent.toml"
    with pytest.raises(CatalogueError, match=f"{absent} does not exist"):
        benchmark.run_benchmark(project, absent)


@pytest.mark.parametrize(
    "case, message",
    [("unknown_cell.toml", "unknown cell inv_absent_r2"), ("unknown_corner.toml", "unknown corner ff_n40C_9v99")],
)
def test_unknown_job_fails_before_any_run(project, monkeypatch, case, message):
    print(f"benchmark: sample {case}")
    monkeypatch.setattr(benchmark, "time_pin", no_runs)
    with pytest.raises(CatalogueError, match=message):
        benchmark.run_benchmark(project, CASES / case)
