"""Transient step study"""

import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from unfurl_margins.cells.catalogue import Project
from unfurl_margins.spice.measure import MeasureError
from unfurl_margins.tran import grid, study
from unfurl_margins.tran.bench import FIRST_TRANSITION, GRID_CELL, REFERENCE_STEP, STEP, ArcBench, Point, StepControl, TranError
from unfurl_margins.tran.study import StudyError, bound, choose, compare, cubic_crossing, load_results

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
INV_2 = "sky130_fd_sc_hd__inv_2"


# Step controls


def test_step_control_writes_its_options_and_limits():
    # Write each rule's limit and the options line
    step = StepControl("probe", "transition", 20, method="gear", chgtol=1e-16, reltol=1e-4)
    print(f"study: {step.describe()}: {step.options()}")
    assert step.options() == ".options method=gear reltol=0.0001 chgtol=1e-16"
    assert step.limit(200e-12, 4e-9) == pytest.approx(10e-12)
    assert StepControl("run", "run", 400).limit(200e-12, 4e-9) == pytest.approx(10e-12)
    assert StepControl("fixed", "fixed", 1e-12).limit(200e-12, 4e-9) == 1e-12
    assert StepControl("fixed", "fixed", 1e-12).options() == ".options method=trap"


@pytest.mark.parametrize(
    "fields",
    [
        {"rule": "share"},
        {"method": "euler"},
        {"value": 0.0},
        {"value": float("nan")},
        {"reltol": -1e-4},
        {"chgtol": 0.0},
        {"trtol": float("inf")},
    ],
)
def test_step_control_refuses_a_bad_field(fields):
    # Refuse an unknown rule or method, and a limit or tolerance that is not positive
    arguments = {"name": "bad", "rule": "transition", "value": 20, **fields}
    with pytest.raises(TranError, match="step control bad"):
        StepControl(**arguments)


# Crossings on a cubic


def test_cubic_crossing_finds_a_cubic_waveform_exactly():
    # Sample a cubic sparsely, so that the straight line misses its crossing
    time = np.linspace(0.0, 10e-12, 11)
    scaled = time / 10e-12
    voltage = 1.8 * (3 * scaled**2 - 2 * scaled**3)
    level = 0.9
    exact = 5e-12
    found = cubic_crossing(time, voltage, level, "rise", "probe")
    print(f"study: crossing of 0.9 V at {found * 1e12:.6f} ps, exact {exact * 1e12:.6f} ps")
    assert found == pytest.approx(exact, abs=1e-18)

    # Take a level off the samples, where the line is off by more than the bound
    level = 0.3
    exact = _cubic_root(level / 1.8) * 10e-12
    linear = study.crossing(time, voltage, level, "rise", "probe")
    found = cubic_crossing(time, voltage, level, "rise", "probe")
    print(f"study: crossing of 0.3 V at {found * 1e12:.6f} ps, linear {linear * 1e12:.6f} ps, exact {exact * 1e12:.6f} ps")
    assert found == pytest.approx(exact, abs=1e-18)
    assert abs(linear - exact) > 1e-15


def _cubic_root(share):
    roots = np.roots([-2.0, 3.0, 0.0, -share])
    return next(root.real for root in roots if abs(root.imag) < 1e-12 and 0 <= root.real <= 1)


def test_cubic_crossing_falls_back_to_the_line_in_the_last_interval():
    # Cross in the last interval, where no sample follows the crossing
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-12
    voltage = np.array([0.0, 0.1, 0.2, 0.4, 1.8])
    found = cubic_crossing(time, voltage, 0.9, "rise", "probe")
    assert found == pytest.approx(study.crossing(time, voltage, 0.9, "rise", "probe"))
    assert 3e-12 < found < 4e-12


def test_cubic_crossing_refuses_a_cubic_that_crosses_three_times():
    # Sample a cubic whose roots 2.2, 2.5 and 2.8 ps share one interval, so the samples rise once through the level
    time = np.arange(6) * 1e-12
    voltage = 0.9 + np.array([(t - 2.2) * (t - 2.5) * (t - 2.8) for t in range(6)])
    assert study.crossing(time, voltage, 0.9, "rise", "probe") == pytest.approx(2.5e-12)
    with pytest.raises(MeasureError, match="crosses 3 times between 2e-12 and 3e-12 s"):
        cubic_crossing(time, voltage, 0.9, "rise", "probe")


@pytest.mark.parametrize(
    "voltage, message",
    [
        ([0.0, 0.1, 0.2, 0.3, 0.4], "found none"),
        ([0.0, 1.0, 0.0, 1.0, 0.0], "crossings"),
        ([0.0, 0.1, float("nan"), 1.5, 1.8], "not a finite number"),
    ],
)
def test_cubic_crossing_refuses_a_waveform_without_one_crossing(voltage, message):
    # Refuse no crossing, several, and a garbled sample
    time = np.arange(5) * 1e-12
    with pytest.raises(MeasureError, match=message):
        cubic_crossing(time, np.array(voltage), 0.9, "rise", "probe")


# Bound and comparison


def test_bound_is_the_larger_of_0_1_ps_and_0_1_percent():
    # Hold the bound on both sides of the knee at 100 ps
    assert bound(50e-12) == pytest.approx(0.1e-12)
    assert bound(100e-12) == pytest.approx(0.1e-12)
    assert bound(300e-12) == pytest.approx(0.3e-12)


def result(edge, runs, sense="negative_unate"):
    job = {"part": "grid", "corner": "tt_025C_1v80", "cell": "cell", "pin": "A", "edge": edge}
    return {"job": job, "sense": sense, "runs": [dict(run, cubic=dict(run)) for run in runs]}


def runs(values):
    return [{"slew": 1e-11 * (1 + number), "load": 1e-15, "delay": delay, "transition": tran} for number, (delay, tran) in enumerate(values)]


@pytest.mark.parametrize("factor, over", [(1.01, 1), (0.99, 0)])
def test_compare_counts_a_difference_just_past_the_bound(factor, over):
    # Move one delay of 50 ps and one of 500 ps by just over or under its bound
    reference = {"rise": result("rise", runs([(50e-12, 80e-12), (500e-12, 80e-12)]))}
    candidate = {"rise": result("rise", runs([(50e-12 + factor * 0.1e-12, 80e-12), (500e-12 - factor * 0.5e-12, 80e-12)]))}
    tables, failures = compare(reference, candidate)
    entry = tables[("grid", "tt_025C_1v80", "cell", "A", "cell_fall")]
    print(f"study: factor {factor}: worst ratio {entry['ratio']:.4f}, {entry['over']} of {entry['entries']} over")
    assert entry["over"] == 2 * over
    assert entry["ratio"] == pytest.approx(factor)
    assert not failures


@pytest.mark.parametrize("order", [(0.3e-12, 0.05e-12), (0.05e-12, 0.3e-12)])
def test_compare_keeps_the_worst_difference_in_either_order(order):
    # Put the larger difference first, then last
    reference = {"fall": result("fall", runs([(50e-12, 80e-12), (50e-12, 80e-12)]))}
    candidate = {"fall": result("fall", runs([(50e-12 + order[0], 80e-12), (50e-12 - order[1], 80e-12)]))}
    tables, _ = compare(reference, candidate)
    entry = tables[("grid", "tt_025C_1v80", "cell", "A", "cell_rise")]
    assert entry["ps"] == pytest.approx(0.3)
    assert entry["percent"] == pytest.approx(0.6)
    assert entry["over"] == 1


def test_compare_names_the_table_by_the_output_edge():
    # A positive unate rise fills the rise tables, a negative unate one the fall tables
    reference = {"rise": result("rise", runs([(50e-12, 80e-12)]), "positive_unate")}
    tables, _ = compare(reference, reference)
    assert {key[4] for key in tables} == {"cell_rise", "rise_transition"}


def test_compare_refuses_a_missing_or_unequal_job():
    # Refuse a candidate without the job, with fewer runs, or at another point
    reference = {"rise": result("rise", runs([(50e-12, 80e-12), (60e-12, 90e-12)]))}
    with pytest.raises(StudyError, match="no candidate result of rise"):
        compare(reference, {})
    with pytest.raises(StudyError, match="1 runs against the reference's 2"):
        compare(reference, {"rise": result("rise", runs([(50e-12, 80e-12)]))})
    moved = result("rise", runs([(50e-12, 80e-12), (60e-12, 90e-12)]))
    moved["runs"][1]["load"] = 2e-15
    with pytest.raises(StudyError, match="point"):
        compare(reference, {"rise": moved})


def test_compare_keeps_a_failed_candidate_job_and_refuses_a_failed_reference():
    # Return a candidate's failure apart, and stop on the reference's
    reference = {"rise": result("rise", runs([(50e-12, 80e-12)]))}
    failed = dict(result("rise", []), failure="Timestep too small")
    tables, failures = compare(reference, {"rise": failed})
    assert failures == ["rise: Timestep too small"] and not tables
    with pytest.raises(StudyError, match="the reference failed"):
        compare({"rise": failed}, reference)


# Choice


def row(name, points, over=0, failures=(), seconds=100.0):
    return {"name": name, "grid_points": points, "grid_seconds": seconds, "over": over, "failures": list(failures)}


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_setting_of_fewest_time_points_that_passes(order):
    # List the settings in both orders; the cheapest one misses, another fails a job, and core-seconds disagree
    rows = [
        row("dear", 300_000, seconds=10.0),
        row("cheap", 120_000, seconds=90.0),
        row("cheapest", 50_000, over=1),
        row("broken", 10_000, failures=["x"]),
    ]
    assert choose(rows[::order]) == "cheap"


def test_choose_returns_none_when_nothing_passes():
    assert choose([row("a", 1, over=2), row("b", 2, failures=["x"])]) is None


def test_grid_points_count_the_grid_jobs_alone():
    # Leave the extreme points out of the cost
    results = {
        "a": {"job": {"part": "grid"}, "runs": [{"samples": 100}, {"samples": 250}]},
        "b": {"job": {"part": "extreme"}, "runs": [{"samples": 7000}]},
    }
    assert study.grid_points(results) == 350


def test_load_results_refuses_a_missing_or_garbled_result(tmp_path):
    # Refuse a job without a file, then one whose file is cut short
    step = StepControl("probe", "fixed", 1e-12)
    job = study.Job("tt_025C_1v80", "cell", "A", "Y", "rise", "", ((1e-11, 1e-15),))
    with pytest.raises(StudyError, match="no result of probe"):
        load_results(tmp_path, step, [job])
    path = study.result_path(tmp_path, step, job)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"job": {}})[:5])
    with pytest.raises(StudyError, match="not a result of probe"):
        load_results(tmp_path, step, [job])


def test_job_names_differ_by_edge_side_and_stop_scale():
    # Keep one result file for each job
    jobs = [
        study.Job("tt_025C_1v80", "cell", "A", "Y", edge, side, ((1e-11, 1e-15),), scale, "extreme")
        for edge in ("rise", "fall")
        for side in ("", "B=1 C=0")
        for scale in (1.0, 2.0)
    ]
    names = {job.name() for job in jobs}
    assert len(names) == len(jobs)
    assert all(" " not in name and "=" not in name for name in names)


@pytest.mark.kit
def test_extreme_jobs_run_the_smallest_load_again_at_twice_the_stop_time():
    # List the extreme jobs of the committed project, whose grids come from the kit
    project = Project.load(ROOT)
    jobs = study.extreme_jobs(project)
    plain = [job for job in jobs if job.stop_scale == 1.0]
    doubled = [job for job in jobs if job.stop_scale != 1.0]
    print(f"study: {len(plain)} extreme jobs at the stop time and {len(doubled)} at another")
    assert plain and len(doubled) == len(plain)

    # Check each doubled job against the kit grid of its corner and arc
    for job in doubled:
        cell = project.cell(job.cell)
        source = cell.name if not cell.is_own else GRID_CELL[cell.kind]
        index_1, index_2 = grid.kit_grid(project.corner(job.corner).header_path(), source, job.pin, job.output)
        wanted = ((min(index_1), min(index_2)), (max(index_1), min(index_2)))
        assert job.stop_scale == 2.0, f"{job.name()} runs at {job.stop_scale:g} times its stop time"
        assert job.points == wanted, f"{job.name()} runs {job.points}, not {wanted}"

    # Give every plain job a doubled twin of the same corner, arc, edge and side
    twins = {dataclasses.replace(job, points=(), stop_scale=1.0) for job in doubled}
    assert twins == {dataclasses.replace(job, points=()) for job in plain}


# Commands of the study's benches


def study_bench(project, step, tmp_path, stop_scale=1.0):
    """Return the study's bench of inv_2 A to Y at tt, without the session that building commands does not need."""
    cell, corner = project.cell(INV_2), project.corner(CORNER)
    bench = study.StudyBench(project, None, cell, corner, cell.pins["A"], cell.pins["Y"], tmp_path, step)
    bench.stop_scale = stop_scale
    return bench


def tran_line(bench, point):
    """Build a point's first run as run_point does and return the fields of its tran line."""
    expected = bench.expected_transition(point)
    stop = bench.stop_time(point, expected)
    commands = bench.commands(point, stop, bench.step.limit(expected, stop), bench.file_name(point))
    found = [line.split() for line in commands if line.split()[:1] == ["tran"]]
    assert len(found) == 1, f"{len(found)} tran lines in {commands}"
    return found[0]


@pytest.mark.kit
@pytest.mark.parametrize(
    "step, limit",
    [(REFERENCE_STEP, 1e-13), (next(step for step in study.CANDIDATES if step.name == "gear-t20-r5"), 5e-12)],
    ids=["reference", "gear-t20-r5"],
)
def test_study_bench_runs_under_its_own_step_control(tmp_path, step, limit):
    # Expect the reference's fixed 0.1 ps, and a 20th of the first guess of 100 ps for the candidate
    bench = study_bench(Project.load(ROOT), step, tmp_path)
    fields = tran_line(bench, Point("rise", "", 100e-12, 5e-15))
    print(f"study: {step.name} runs {' '.join(fields)}")
    assert float(fields[1]) == pytest.approx(limit, rel=1e-6, abs=0)
    assert float(fields[4]) == pytest.approx(limit, rel=1e-6, abs=0)


@pytest.mark.kit
def test_study_bench_scales_the_stop_time_of_a_doubled_job(tmp_path):
    # Run the slowest slew of the tt grid at its smallest load, setting each bench's scale from its job as run_job does
    project = Project.load(ROOT)
    point = Point("fall", "", 1.5e-9, 5e-16)
    stops = {}
    for scale in (1.0, 2.0):
        job = study.Job(CORNER, INV_2, "A", "Y", point.edge, point.side, ((point.slew, point.load),), scale, "extreme")
        bench = study_bench(project, STEP, tmp_path, job.stop_scale)
        stops[scale] = float(tran_line(bench, point)[2])
        print(f"study: {job.name()} stops at {stops[scale] * 1e9:.6g} ns")

    # Compare the doubled stop with the bench's own
    plain = ArcBench.stop_time(bench, point, FIRST_TRANSITION)
    assert stops[1.0] == pytest.approx(plain, rel=1e-9, abs=0)
    assert stops[2.0] == pytest.approx(2 * plain, rel=1e-9, abs=0)


# Runs on the kit


def kit_point(project, corner_name, source, fastest):
    """Return the fastest slew with the smallest and largest loads, or the slowest slew with the smallest load, of a kit grid."""
    index_1, index_2 = grid.kit_grid(project.corner(corner_name).header_path(), source, "A", "Y")
    if fastest:
        return ((min(index_1), min(index_2)), (min(index_1), max(index_2)))
    return ((max(index_1), min(index_2)),)


@pytest.mark.ngspice
@pytest.mark.kit
def test_reference_runs_at_the_falling_10_ps_input_of_inv_hv_r2(tmp_path):
    # Run the smallest load first, so that the bench's guess of the transition scales to the largest
    project = Project.load(ROOT)
    points = kit_point(project, "tt_025C_5v00", "sky130_fd_sc_hd__inv_2", fastest=True)
    assert points[1][0] == pytest.approx(10e-12)
    job = study.Job("tt_025C_5v00", "inv_hv_r2", "A", "Y", "fall", "", points, part="test")
    found = json.loads(study.run_job(project, REFERENCE_STEP, job, tmp_path).read_text())
    last = found["runs"][-1]
    print(f"study: reference at inv_hv_r2 fall 10 ps {points[1][1] * 1e15:g} fF: delay {last['delay'] * 1e12:.3f} ps, transition {last['transition'] * 1e12:.3f} ps")
    assert "failure" not in found
    assert len(found["runs"]) == 2 and last["delay"] > 0 and last["transition"] > 0


@pytest.mark.ngspice
@pytest.mark.kit
def test_chosen_step_meets_the_bound_at_the_slowest_slew_and_smallest_load_of_inv_2(tmp_path):
    # Compare the bench's setting with the reference on both edges
    project = Project.load(ROOT)
    points = kit_point(project, "tt_025C_1v80", "sky130_fd_sc_hd__inv_2", fastest=False)
    jobs = [study.Job("tt_025C_1v80", "sky130_fd_sc_hd__inv_2", "A", "Y", edge, "", points, part="test") for edge in ("rise", "fall")]
    results = {}
    for step in (REFERENCE_STEP, STEP):
        for job in jobs:
            study.run_job(project, step, job, tmp_path)
        results[step.name] = load_results(tmp_path, step, jobs)
    tables, failures = compare(results[REFERENCE_STEP.name], results[STEP.name])
    for key, entry in sorted(tables.items()):
        print(f"study: {STEP.name} at {points[0][0] * 1e12:g} ps {points[0][1] * 1e15:g} fF: {key[4]} off by {entry['ps']:.4f} ps, {entry['ratio']:.3f} of the bound")
    assert not failures
    assert len(tables) == 4
    assert all(entry["over"] == 0 for entry in tables.values())


def test_bench_takes_the_setting_that_the_committed_study_chose():
    # Read the choice from the committed report
    text = (ROOT / study.REPORT).read_text()
    chosen = [line for line in text.splitlines() if line.startswith("The cheapest setting that meets the bound everywhere is ")]
    assert len(chosen) == 1, "reports/tran-step.md names no chosen setting"
    name = chosen[0].rsplit(" ", 1)[1].rstrip(".")
    print(f"study: the report chose {name}; the bench uses {STEP.name}")
    assert STEP.name == name
    assert STEP == next(step for step in study.CANDIDATES if step.name == name)


def test_worst_ratio_of_a_candidate_whose_every_job_failed_is_none():
    # Keep an undefined worst apart from a figure
    assert study.worst_ratio({}) is None
    assert study.worst_ratio({"a": {"ratio": 0.5}, "b": {"ratio": 1.5}}) == 1.5
    assert study.worst_ratio({"b": {"ratio": 1.5}, "a": {"ratio": 0.5}}) == 1.5
    assert study.ratio_text(None) == "none ran"


@pytest.mark.kit
def test_run_job_never_reuses_an_earlier_result(tmp_path, monkeypatch):
    # Leave a result of the same step and job, then run the job with a bench that can't open
    step = StepControl("probe", "fixed", 1e-12)
    job = study.Job("tt_025C_1v80", "sky130_fd_sc_hd__inv_2", "A", "Y", "rise", "", ((1e-11, 1e-15),), part="test")
    path = study.result_path(tmp_path, step, job)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"step": dataclasses.asdict(step), "job": dataclasses.asdict(job), "runs": []}))

    def refuse(self):
        raise TranError("the bench was asked to run")

    monkeypatch.setattr(study.StudyBench, "open", refuse)
    with pytest.raises(TranError, match="the bench was asked to run"):
        study.run_job(Project.load(ROOT), step, job, tmp_path)
