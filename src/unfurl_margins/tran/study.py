"""Transient step study"""

import json
import multiprocessing
import sys
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..cells.catalogue import CatalogueError, Project, side_text
from ..reading import read_json
from ..spice.deck import DeckError, read_columns
from ..spice.measure import EDGES, MeasureError, _level, crossing
from ..spice.session import Sessions
from . import grid
from .bench import GRID_CELL, REFERENCE_STEP, STEP, ArcBench, Point, StepControl, TranError, output_edge, starting_grid

# Candidates of the study, the earlier fixed step first. A limit tied to the
# output transition keeps 1 ps as its floor, because a shorter share of a
# fast edge costs more than the fixed step. reltol=1e-4 is left out. Under
# trap, inv_hv_r2 failed with "Timestep too small" at tt, and one of its runs
# at ss_100C_4v50 went on for over four core-minutes, in the study's run on
# the tree of commit 21c5b51. Under gear, a probe run of inv_hv_r2 at tt went
# on for over ten core-minutes at one point.
CANDIDATES = (
    StepControl("fixed-1ps", "fixed", 1e-12),
    StepControl("trap-t100", "transition", 100, floor=1e-12),
    StepControl("trap-t200", "transition", 200, floor=1e-12),
    StepControl("trap-t400", "transition", 400, floor=1e-12),
    StepControl("gear-t200", "transition", 200, method="gear", floor=1e-12),
    StepControl("trap-t200-c16", "transition", 200, chgtol=1e-16, floor=1e-12),
    StepControl("gear-t20-r5", "transition", 20, method="gear", chgtol=1e-17, reltol=1e-5, trtol=1),
    StepControl("trap-run400-r5", "run", 400, chgtol=1e-16, reltol=1e-5, trtol=1),
)

# Arcs whose whole final grids the study runs, at tt
GRID_ARCS = (
    ("tt_025C_1v80", "sky130_fd_sc_hd__inv_2", "A", "Y"),
    ("tt_025C_1v80", "sky130_fd_sc_hd__nand3_1", "A", "Y"),
    ("tt_025C_1v80", "sky130_fd_sc_hd__o22ai_4", "A1", "Y"),
    ("tt_025C_5v00", "inv_hv_r2", "A", "Y"),
)

# The specification's bound on a step setting, against the reference
ABSOLUTE_BOUND = 0.1e-12
RELATIVE_BOUND = 0.001

FIGURES = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition")}

REPORT = Path("reports") / "tran-step.md"


class StudyError(RuntimeError):
    """A study that can't be run or compared."""


@dataclass(frozen=True)
class Job:
    """The runs of one input edge under one side vector of one arc, in the bench's order.

    The bench guesses each run's output transition from earlier runs of the
    same edge and side only, so a job of one edge and side gives each point the
    stop time and step limit that the whole arc would give it.
    """

    corner: str
    cell: str
    pin: str
    output: str
    edge: str
    side: str
    points: tuple
    stop_scale: float = 1.0
    part: str = "grid"

    def name(self):
        side = self.side.replace(" ", "_").replace("=", "") or "none"
        scale = "" if self.stop_scale == 1.0 else f"_stop{self.stop_scale:g}x"
        return f"{self.part}_{self.corner}_{self.cell}_{self.pin}_{self.edge}_{side}{scale}"


class StudyBench(ArcBench):
    """The bench under a chosen step control, with every stop time scaled."""

    stop_scale = 1.0

    def stop_time(self, point, expected):
        return self.stop_scale * super().stop_time(point, expected)

    def run_point(self, point):
        figures = super().run_point(point)
        figures = dict(figures)
        figures["cubic"], figures["samples"] = self.cubic_figures(point)
        self.measured[point] = figures

        # Drop the waveform, which the reference writes at up to a hundred thousand samples
        (self.run_dir / self.file_name(point)).unlink()
        return figures

    def cubic_figures(self, point):
        """Measure a point again with the output's crossings found on a cubic through four samples.

        Return the figures and the count of time points that ngspice accepted.
        """
        name = self.file_name(point)
        time, vin, vout = read_columns((self.run_dir / name).read_text(), name, columns=3)
        out_edge = output_edge(self.sense, point.edge)
        where = self.where(point)
        vdd = self.corner.vdd
        thresholds = self.thresholds
        start = crossing(time, vin, _level(thresholds.input(point.edge), 0.0, vdd), point.edge, where)
        end = cubic_crossing(time, vout, _level(thresholds.output(out_edge), 0.0, vdd), out_edge, where)
        lower, upper = thresholds.slew(out_edge)
        first, second = (lower, upper) if out_edge == "rise" else (upper, lower)
        span = cubic_crossing(time, vout, _level(second, 0.0, vdd), out_edge, where) - cubic_crossing(
            time, vout, _level(first, 0.0, vdd), out_edge, where
        )
        return {"delay": end - start, "transition": span / thresholds.derate}, len(time)


def cubic_crossing(time, voltage, level, edge, where):
    """Return a crossing time found on the cubic through the two samples on each side of it.

    The linear crossing chooses the interval and refuses a waveform that does
    not cross once. In the first or the last interval of the waveform, which
    has no sample beyond it, the linear crossing stands. A cubic that crosses
    the level more than once in the interval is refused.
    """
    linear = crossing(time, voltage, level, edge, where)
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    index = int(np.searchsorted(time, linear, side="right")) - 1
    if index < 1 or index + 2 >= len(time):
        return linear
    window = slice(index - 1, index + 3)
    origin = time[index]
    scale = time[index + 1] - time[index]
    coefficients = np.polyfit((time[window] - origin) / scale, voltage[window] - level, 3)
    roots = [root.real for root in np.roots(coefficients) if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
    if len(roots) != 1:
        raise MeasureError(
            f"{where}: {edge} crossing of {level:.6g} V: the cubic through the samples at {time[index - 1]:.6g} to"
            f" {time[index + 2]:.6g} s crosses {len(roots)} times between {time[index]:.6g} and {time[index + 1]:.6g} s"
        )
    return origin + roots[0] * scale


# Jobs


def grid_jobs(project, arcs=GRID_ARCS):
    """Return a job for each edge and side of each arc's committed grid at tt."""
    jobs = []
    for corner_name, cell_name, pin_name, output_name in arcs:
        corner, cell = project.corner(corner_name), project.cell(cell_name)
        (index_1, index_2), source = starting_grid(project, corner, cell, pin_name, output_name)
        if source.startswith("kit"):
            raise StudyError(f"{corner_name}/{cell_name} {pin_name} to {output_name}: no committed grid in config/grids.toml")
        points = tuple((slew, load) for slew in index_1 for load in index_2)
        jobs += _edge_jobs(cell, corner_name, pin_name, output_name, points, "grid")
    return jobs


def extreme_jobs(project, arcs=GRID_ARCS):
    """Return jobs of the extreme points of every corner, for each study arc of the corner's supply.

    The points are the slowest slew with the smallest load and the fastest slew
    with the largest load of the kit's grid at the corner. The bench guesses a
    run's output transition from the nearest load that it ran, so the fastest
    slew is run at every load of the kit's grid on the way to the largest, as in
    the first row of a grid. The slowest slew is also run with twice its stop time.
    """
    jobs = []
    for corner in project.corners.values():
        for _, cell_name, pin_name, output_name in arcs:
            cell = project.cell(cell_name)
            if cell.supply != corner.supply:
                continue
            source = cell.name if not cell.is_own else GRID_CELL[cell.kind]
            try:
                index_1, index_2 = grid.kit_grid(corner.header_path(), source, pin_name, output_name)
            except grid.GridError as error:
                raise StudyError(f"{corner.name}/{cell_name} {pin_name} to {output_name}: {error}") from error
            fast_row = tuple((min(index_1), load) for load in sorted(index_2))
            slow = (max(index_1), min(index_2))
            jobs += _edge_jobs(cell, corner.name, pin_name, output_name, (*fast_row, slow), "extreme")
            jobs += _edge_jobs(cell, corner.name, pin_name, output_name, (fast_row[0], slow), "extreme", stop_scale=2.0)
    return jobs


def _edge_jobs(cell, corner_name, pin_name, output_name, points, part, stop_scale=1.0):
    pin = cell.pins[pin_name]
    return [
        Job(corner_name, cell.name, pin_name, output_name, edge, side_text(vector), points, stop_scale, part)
        for edge in EDGES
        for vector in pin.side
    ]


# Runs


def result_path(folder, step, job):
    return Path(folder) / step.name / f"{job.name()}.json"


def run_job(project, step, job, folder):
    """Run one job under one step control and write its figures over any earlier result.

    An earlier result is never reused, because its key could not hold the
    bench, the models and ngspice that made it.
    """
    path = result_path(folder, step, job)
    wanted = {"step": asdict(step), "job": asdict(job)}

    # Run in a fresh cache, so that every run is live and its core-seconds count
    corner, cell = project.corner(job.corner), project.cell(job.cell)
    run_dir = Path(folder) / step.name / "runs" / job.name()
    with tempfile.TemporaryDirectory(prefix="study-cache-") as cache:
        bench = StudyBench(project, Sessions(cache), cell, corner, cell.pins[job.pin], cell.pins[job.output], run_dir, step)
        bench.stop_scale = job.stop_scale
        runs, failure = [], None
        with bench.open() as session:
            for slew, load in job.points:
                point = Point(job.edge, job.side, slew, load)
                try:
                    figures = bench.run_point(point)
                except TranError as error:
                    # Keep a candidate's failed run as a finding; a failed reference stops the study
                    if step == REFERENCE_STEP:
                        raise
                    failure = str(error).replace(f"{Path(project.root).resolve()}/", "")
                    break
                runs.append({"slew": slew, "load": load, **figures})
        core_seconds = session.core_seconds
    path.parent.mkdir(parents=True, exist_ok=True)
    result = {**wanted, "sense": bench.sense, "runs": runs, "repeats": bench.repeats, "core_seconds": core_seconds}
    if failure:
        result["failure"] = failure
        print(f"study: {step.name} {job.name()}: FAIL {failure}", file=sys.stderr)
    else:
        print(f"study: {step.name} {job.name()}: {len(runs)} points in {core_seconds:.1f} core-seconds", file=sys.stderr)
    path.write_text(json.dumps(result, indent=1) + "\n")
    return path


def _worker(arguments):
    root, step, job, folder = arguments
    try:
        return run_job(Project.load(root), step, job, folder), None
    except (TranError, MeasureError, DeckError, CatalogueError, OSError) as error:
        return None, f"{step.name} {job.name()}: {error}"


def run_study(project, steps, jobs, folder, workers):
    """Run every job under every step control, dearest first, in a pool of workers."""
    tasks = [(project.root, step, job, folder) for step in steps for job in jobs]

    # Start the reference and the long grids first
    tasks.sort(key=lambda task: (task[1] != REFERENCE_STEP, task[2].part != "grid", -len(task[2].points)))
    errors = []
    with multiprocessing.Pool(workers) as pool:
        for done, (path, error) in enumerate(pool.imap_unordered(_worker, tasks), 1):
            if error:
                errors.append(error)
                print(f"study: FAIL {error}", file=sys.stderr)
            print(f"study: {done} of {len(tasks)} jobs done", file=sys.stderr)
    if errors:
        raise StudyError(f"{len(errors)} of {len(tasks)} study jobs failed; the first: {errors[0]}")


# Comparison


def bound(reference):
    """Return the allowed difference from a reference figure, 0.1 ps or 0.1%, whichever is larger."""
    return max(ABSOLUTE_BOUND, RELATIVE_BOUND * abs(reference))


def table_name(sense, edge, figure):
    """Return the Liberty table that a figure of an input edge fills."""
    rise, fall = FIGURES[figure]
    return rise if output_edge(sense, edge) == "rise" else fall


def compare(reference_results, candidate_results, measure="linear"):
    """Compare each figure of a candidate with the reference's and return the worst of each table.

    A table is keyed by its part (the tt grid or a corner's extreme points),
    corner, cell, pin and Liberty name. measure "cubic" compares the figures of
    the cubic crossings instead of the bench's linear ones. A candidate's failed
    jobs are returned apart, with their errors.
    """
    tables, failures = {}, []
    for job_name, reference in reference_results.items():
        candidate = candidate_results.get(job_name)
        if candidate is None:
            raise StudyError(f"no candidate result of {job_name}")
        job = reference["job"]
        if "failure" in reference:
            raise StudyError(f"{job_name}: the reference failed: {reference['failure']}")
        if "failure" in candidate:
            failures.append(f"{job_name}: {candidate['failure']}")
            continue
        if len(candidate["runs"]) != len(reference["runs"]):
            raise StudyError(f"{job_name}: {len(candidate['runs'])} runs against the reference's {len(reference['runs'])}")
        for ours, theirs in zip(candidate["runs"], reference["runs"]):
            if (ours["slew"], ours["load"]) != (theirs["slew"], theirs["load"]):
                raise StudyError(f"{job_name}: point {ours['slew']:.6g} s {ours['load']:.6g} F against {theirs['slew']:.6g} s {theirs['load']:.6g} F")
            for figure in FIGURES:
                value = ours[figure] if measure == "linear" else ours["cubic"][figure]
                base = theirs[figure] if measure == "linear" else theirs["cubic"][figure]
                difference = abs(value - base)
                key = (job["part"], job["corner"], job["cell"], job["pin"], table_name(reference["sense"], job["edge"], figure))
                entry = tables.setdefault(key, {"ps": 0.0, "percent": 0.0, "ratio": 0.0, "entries": 0, "over": 0})
                entry["ps"] = max(entry["ps"], difference * 1e12)
                entry["percent"] = max(entry["percent"], 100 * difference / abs(base))
                entry["ratio"] = max(entry["ratio"], difference / bound(base))
                entry["entries"] += 1
                entry["over"] += difference > bound(base)
    return tables, failures


def load_results(folder, step, jobs):
    results = {}
    for job in jobs:
        path = result_path(folder, step, job)
        if not path.is_file():
            raise StudyError(f"{path}: no result of {step.name}, because the file does not exist")
        results[job.name()] = read_json(path, StudyError, f"a result of {step.name}")
    return results


def grid_seconds(results):
    """Return the core-seconds of the tt grid jobs of one step control."""
    return sum(result["core_seconds"] for result in results.values() if result["job"]["part"] == "grid")


def grid_points(results):
    """Return the time points that ngspice accepted over the tt grid jobs of one step control."""
    return sum(run["samples"] for result in results.values() if result["job"]["part"] == "grid" for run in result["runs"])


def worst_ratio(tables):
    """Return the worst ratio of any table, or None where a candidate's every job failed."""
    if not tables:
        return None
    return max(entry["ratio"] for entry in tables.values())


def choose(summary):
    """Return the name of the candidate of fewest time points that meets the bound everywhere, or None.

    Time points count the same in every run of the study, where core-seconds
    move with whatever else the machine runs beside it.
    """
    passing = [row for row in summary if row["over"] == 0 and not row["failures"] and row["name"] != REFERENCE_STEP.name]
    if not passing:
        return None
    return min(passing, key=lambda row: (row["grid_points"], row["name"]))["name"]


def summarise(folder, steps, jobs):
    """Compare every candidate with the reference and return the summary rows and each one's tables."""
    reference = load_results(folder, REFERENCE_STEP, jobs)
    summary, details = [], {}
    for step in steps:
        results = load_results(folder, step, jobs)
        tables, failures = compare(reference, results)
        cubic, _ = compare(reference, results, "cubic")
        summary.append(
            {
                "name": step.name,
                "setting": step.describe(),
                "ratio": worst_ratio(tables),
                "cubic_ratio": worst_ratio(cubic),
                "over": sum(entry["over"] for entry in tables.values()),
                "failures": failures,
                "entries": sum(entry["entries"] for entry in tables.values()),
                "grid_seconds": grid_seconds(results),
                "grid_points": grid_points(results),
                "repeats": sum(result["repeats"] for result in results.values()),
            }
        )
        details[step.name] = tables
    return summary, details, grid_seconds(reference)


def ratio_text(ratio):
    return "none ran" if ratio is None else f"{ratio:.3f}"


def write_report(path, summary, details, reference_seconds, chosen, command, jobs):
    """Write reports/tran-step.md."""
    fixed = next((row for row in summary if row["name"] == "fixed-1ps"), None)
    grid_runs = sum(len(job.points) for job in jobs if job.part == "grid")
    extreme_runs = sum(len(job.points) for job in jobs if job.part == "extreme")
    lines = [
        "# Transient step study",
        "",
        f"Generated by `{command}` (make study-tran-step) from the runs of src/unfurl_margins/tran/study.py.",
        "",
        f"Each setting ran {grid_runs} points of the committed grids of {', '.join(f'{cell} {pin}' for _, cell, pin, _ in GRID_ARCS)} at tt under every side vector,"
        f" and {extreme_runs} points at the extreme corners of the kit grids at every corner of config/corners.toml, one of them with twice its stop time.",
        f"The reference is {REFERENCE_STEP.describe()}, and took {reference_seconds:.1f} core-seconds over the tt grids.",
        f"A setting meets the bound where every entry lies within {ABSOLUTE_BOUND * 1e12:g} ps or {RELATIVE_BOUND:.1%} of the reference, whichever is larger.",
        "The ratio is the worst difference over the bound. The cubic ratio measures the output crossings of both runs on a cubic through four samples instead of a straight line, so the part of the error that the linear crossings add shows as the difference of the two ratios.",
        "Time points are those that ngspice accepted over the tt grids, and core-seconds are those of the same runs, one ngspice session for each edge and side vector, each with one model load.",
        "The study chooses by time points, which count the same in every run, because core-seconds move with whatever else the machine runs beside the study.",
        "",
        "| Setting | Step control | Worst ratio | Cubic ratio | Entries over | Failed jobs | Time points | Core-seconds | Saving in time points | Saving in core-seconds | Meets |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in summary:
        usable = fixed and not row["failures"]
        points = f"{fixed['grid_points'] / row['grid_points']:.2f}x" if usable else "n/a"
        seconds = f"{fixed['grid_seconds'] / row['grid_seconds']:.2f}x" if usable else "n/a"
        meets = "yes" if row["over"] == 0 and not row["failures"] else "no"
        lines.append(
            f"| {row['name']} | {row['setting']} | {ratio_text(row['ratio'])} | {ratio_text(row['cubic_ratio'])} | {row['over']} of {row['entries']}"
            f" | {len(row['failures'])} | {row['grid_points']} | {row['grid_seconds']:.1f} | {points} | {seconds} | {meets} |"
        )
    lines += [""]
    if chosen:
        lines.append(f"The cheapest setting that meets the bound everywhere is {chosen}.")
    else:
        lines.append("No candidate meets the bound everywhere.")
    lines.append("A failed job stopped at its first failed run, so a setting with failed jobs shows the figures and core-seconds of the runs before it.")
    for row in summary:
        lines += ["", f"## {row['name']}", "", f"{row['setting']}.", ""]
        if row["failures"]:
            lines += [f"{len(row['failures'])} jobs failed. The first ends with this error.", "", "```", row["failures"][0], "```", ""]
        lines += ["| Points | Corner | Cell | Pin | Table | Worst ps | Worst % | Ratio | Meets |", "|---|---|---|---|---|---|---|---|---|"]
        for key in sorted(details[row["name"]]):
            part, corner, cell, pin, table = key
            entry = details[row["name"]][key]
            meets = "yes" if entry["over"] == 0 else f"no ({entry['over']} of {entry['entries']})"
            lines.append(
                f"| {part} | {corner} | {cell} | {pin} | {table} | {entry['ps']:.4f} | {entry['percent']:.4f} | {entry['ratio']:.3f} | {meets} |"
            )
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def study(project, folder, workers, steps=CANDIDATES, report=None, command="unfurl study-tran-step"):
    """Run the study and write its report; return the name of the chosen setting."""
    jobs = grid_jobs(project) + extreme_jobs(project)
    print(f"study: {len(jobs)} jobs of {sum(len(job.points) for job in jobs)} points under {len(steps) + 1} settings", file=sys.stderr)
    run_study(project, (REFERENCE_STEP, *steps), jobs, folder, workers)
    summary, details, reference_seconds = summarise(folder, steps, jobs)
    chosen = choose(summary)
    path = write_report(report or Path(project.root) / REPORT, summary, details, reference_seconds, chosen, command, jobs)
    print(f"study: wrote {path}; chosen {chosen}; the bench uses {STEP.name}", file=sys.stderr)
    return chosen
