"""The unfurl command"""

import argparse
import signal
import sys
from contextlib import contextmanager
from pathlib import Path

from .cells.catalogue import CatalogueError, Project
from .cells.netlist import current_netlist
from .liberty.command import add_commands as add_lib_commands


def _job(project, target):
    """Split a CORNER/CELL job name into its corner and cell."""
    parts = target.strip("/").split("/")
    if len(parts) != 2:
        raise CatalogueError(f"job {target!r} is not CORNER/CELL")
    corner, cell = project.corner(parts[0]), project.cell(parts[1])
    if cell.supply != corner.supply:
        raise CatalogueError(f"cell {cell.name} ({cell.supply}) can't run at {corner.name} ({corner.supply})")

    # Refuse a netlist that the catalogue has moved on from
    current_netlist(project, cell)
    return corner, cell


def _interrupt(number, frame):
    """Raise a signal as an interrupt that names it."""
    raise KeyboardInterrupt(signal.Signals(number).name)


@contextmanager
def _holding(folder, command):
    """Hold a job's run folder until its result is written.

    SIGTERM stops the job as SIGINT does, by an exception, so that its
    ngspice worker is killed and its lock released on the way out.
    """
    from .spice.lock import RunLock

    previous = signal.signal(signal.SIGTERM, _interrupt)
    try:
        with RunLock(folder, f"unfurl {command}"):
            yield
    finally:
        signal.signal(signal.SIGTERM, previous)


def _runner(project):
    from .spice.runner import Runner

    return Runner(project.root / "build" / "cache")


def _sessions(project):
    from .spice.session import Sessions

    return Sessions(project.root / "build" / "cache")


def command_netlist(project, arguments):
    from .cells.netlist import write_netlists

    for path in write_netlists(project, arguments.cells):
        print(f"netlist: {path.relative_to(project.root)}")


def command_dc(project, arguments):
    from .dc.bench import characterise, write_json

    corner, cell = _job(project, arguments.job)
    run_dir = project.root / "build" / "runs" / corner.name / cell.name
    with _holding(run_dir / "dc", f"dc {arguments.job}"):
        result = characterise(project, _sessions(project), cell, corner, run_dir / "dc")
        write_json(result, run_dir / "dc.json")
    print(f"dc: {corner.name}/{cell.name} done in {result['core_seconds']:.1f} core-seconds")


def command_holdout(project, arguments):
    from .dc.bench import write_json
    from .dc.holdout import run_holdout

    corner, cell = _job(project, arguments.job)
    run_dir = project.root / "build" / "runs" / corner.name / cell.name
    liberty = project.root / "build" / "cells" / corner.name / f"{cell.name}.lib"
    with _holding(run_dir / "holdout", f"holdout {arguments.job}"):
        result = run_holdout(project, _runner(project), cell, corner, run_dir / "dc.json", liberty, run_dir / "holdout")
        write_json(result, run_dir / "holdout.json")
    print(
        f"holdout: {corner.name}/{cell.name} worst error {result['worst']['error_mv']:.5f} mV"
        f" ({result['worst']['figure']} of {result['worst']['pin']}, allowed {result['worst']['allowed_mv']:.3f} mV)"
        f" in {result['core_seconds']:.1f} core-seconds"
    )
    if not result["passed"]:
        raise SystemExit(f"holdout: {corner.name}/{cell.name} misses its allowance")


def command_squarelaw(project, arguments):
    from .analytic.estimate import estimate, summary_lines
    from .dc.bench import write_json

    corner, cell = _job(project, arguments.job)
    run_dir = project.root / "build" / "runs" / corner.name / cell.name
    with _holding(run_dir / "squarelaw", f"squarelaw {arguments.job}"):
        result = estimate(project, _runner(project), cell, corner, run_dir / "squarelaw")
        write_json(result, run_dir / "squarelaw.json")
    for line in summary_lines(result):
        print(f"squarelaw: {line}")
    print(f"squarelaw: {corner.name}/{cell.name} done in {result['core_seconds']:.1f} core-seconds")


def command_tran(project, arguments):
    from .dc.bench import write_json
    from .tran.bench import arc_name, characterise_arc, find_pins

    corner, cell = _job(project, arguments.job)
    pin, output = find_pins(cell, arguments.pin, arguments.output)
    run_dir = project.root / "build" / "runs" / corner.name / cell.name
    name = arc_name(pin.name, output.name)
    with _holding(run_dir / "tran" / name, f"tran {arguments.job} {pin.name} {output.name}"):
        result = characterise_arc(project, _sessions(project), cell, corner, pin, output, run_dir / "tran" / name)
        write_json(result, run_dir / f"tran_{name}.json")
    worst = result["midpoints"]["worst"]
    print(
        f"tran: {corner.name}/{cell.name} {pin.name} to {output.name} {result['status']}:"
        f" {len(result['index_1'])} x {len(result['index_2'])} grid after {result['grid']['passes']} pass(es),"
        f" worst midpoint {worst['table']} {worst['error'] * 1e12:.3f} ps against {worst['allowed'] * 1e12:.3f} ps,"
        f" {result['runs']} runs in {result['core_seconds']:.1f} core-seconds"
    )


def command_cap(project, arguments):
    from .dc.bench import write_json
    from .tran.capacitance import measure_capacitance

    corner, cell = _job(project, arguments.job)
    run_dir = project.root / "build" / "runs" / corner.name / cell.name
    with _holding(run_dir / "cap", f"cap {arguments.job}"):
        result = measure_capacitance(project, _runner(project), cell, corner, run_dir / "cap")
        write_json(result, run_dir / "cap.json")
    for pin, figures in result["pins"].items():
        print(
            f"cap: {corner.name}/{cell.name} {pin}: rise {figures['rise_capacitance'] * 1e15:.4f} fF,"
            f" fall {figures['fall_capacitance'] * 1e15:.4f} fF"
        )
    print(f"cap: {corner.name}/{cell.name} done in {result['core_seconds']:.1f} core-seconds")


def command_grids(project, arguments):
    from .tran.bench import write_grids

    results = sorted((project.root / "build" / "runs").glob("*/*/tran_*.json"))
    if not results:
        raise SystemExit("grids: no build/runs/*/*/tran_*.json to take grids from; run make first")
    path = write_grids(project, results)
    print(f"grids: {path.relative_to(project.root)} holds the final grids of {len(results)} arcs")


def command_assemble(project, arguments):
    from .assemble.cell import assemble_cell
    from .tran.bench import arc_name, arcs

    corner, cell = _job(project, arguments.job)
    run_dir = project.root / "build" / "runs" / corner.name / cell.name
    output = project.root / "build" / "cells" / corner.name / f"{cell.name}.lib"
    tran_paths = [run_dir / f"tran_{arc_name(pin, out)}.json" for pin, out in arcs(cell)]
    assemble_cell(project, cell, corner, run_dir / "dc.json", output, tran_paths=tran_paths, cap_path=run_dir / "cap.json")
    print(f"assemble: {output.relative_to(project.root)}")


def command_order(project, arguments):
    from .dc.order import check_library

    failures = check_library(project, Path(arguments.library))
    if failures:
        for line in failures:
            print(f"order: FAIL {line}")
        raise SystemExit(1)
    print(f"order: {arguments.library} holds VOL < VIL < VM < VIH < VOH on every pin")


def command_report(project, arguments):
    from .report.summary import write_reports

    for path in write_reports(project, project.sample(arguments.sample), arguments.reference):
        print(f"report: {path}")


def command_bench_dc(project, arguments):
    from .dc.benchmark import BenchmarkError, run_benchmark

    root = "" if arguments.root == "." else f" --root {arguments.root}"
    sample = f" --sample {arguments.sample}" if arguments.sample else ""
    command = f"unfurl{root} bench-dc{sample}"
    try:
        run_benchmark(project, arguments.sample, command)
    except BenchmarkError as error:
        raise SystemExit(f"bench-dc: FAIL {error}")


def command_pending(project, arguments):
    from .pending import check_misses, check_pending

    rows = check_pending(project.root / arguments.file)
    for number, key, reason in rows:
        print(f"{key:44s} {reason}")
    unbuilt = sum(1 for row in rows if row[1].startswith("unbuilt:"))
    print(f"pending: {len(rows)} rows, {unbuilt} of them unbuilt parts, no accuracy gate listed")
    if arguments.results:
        arcs = check_misses(rows, project.root / arguments.results)
        missed = sum(1 for status, _ in arcs.values() if status == "miss")
        print(f"pending: {len(arcs)} built arcs under {arguments.results}, each of the {missed} that missed has its row")


def command_study_tran_step(project, arguments):
    from .tran.study import study

    root = "" if arguments.root == "." else f" --root {arguments.root}"
    command = f"unfurl{root} study-tran-step --jobs {arguments.jobs} --folder {arguments.folder}"
    chosen = study(project, Path(arguments.folder), arguments.jobs, command=command)
    if chosen is None:
        raise SystemExit("study-tran-step: FAIL no candidate meets the bound everywhere")


def command_fuzz(project, arguments):
    from .fuzz import FuzzError
    from .fuzz.readers import catalogue
    from .fuzz.run import commit_of, replay, run

    root = Path(project.root)
    try:
        if arguments.replay:
            status = replay(catalogue(), root, root / arguments.replay)
        else:
            if not arguments.report:
                raise FuzzError("a run needs --report, the Markdown file to write")
            readers = "".join(f" --reader {name}" for name in arguments.readers or [])
            command = f"unfurl fuzz --seed {arguments.seed} --count {arguments.count}{readers} --report {arguments.report}"
            status = run(
                catalogue(),
                root,
                arguments.readers,
                arguments.seed,
                arguments.count,
                root / arguments.report,
                root / arguments.examples,
                commit_of(root),
                command,
            )
    except FuzzError as error:
        raise SystemExit(f"fuzz: FAIL {error}")
    if status:
        raise SystemExit(status)


def command_rules(project, arguments):
    from .assemble.library import make_rules

    sys.stdout.write(make_rules(project, project.sample(arguments.sample)))


def build_parser():
    parser = argparse.ArgumentParser(prog="unfurl", description=__doc__)
    parser.add_argument("--root", default=".", help="project checkout (default: the current folder)")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the own cells' netlists")
    netlist.add_argument("cells", nargs="*")
    netlist.set_defaults(handler=command_netlist)

    for name, handler, text in (
        ("dc", command_dc, "run the DC bench of one cell at one corner"),
        ("holdout", command_holdout, "run the 0.1 mV holdout sweep and judge the fit"),
        ("squarelaw", command_squarelaw, "estimate an own cell's levels by the square law from device currents"),
        ("cap", command_cap, "measure the pin capacitance of one cell at one corner"),
        ("assemble", command_assemble, "write the cell's Liberty"),
    ):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("job", help="CORNER/CELL")
        sub.set_defaults(handler=handler)

    tran = commands.add_parser("tran", help="simulate the delay and transition tables of one arc")
    tran.add_argument("job", help="CORNER/CELL")
    tran.add_argument("pin", help="input pin")
    tran.add_argument("output", help="output pin")
    tran.set_defaults(handler=command_tran)

    grids = commands.add_parser("grids", help="write the final grids of the built arcs to config/grids.toml")
    grids.set_defaults(handler=command_grids)

    add_lib_commands(commands)

    order = commands.add_parser("order", help="check VOL < VIL < VM < VIH < VOH on every pin of a library")
    order.add_argument("library")
    order.set_defaults(handler=command_order)

    report = commands.add_parser("report", help="write the cell reports and the summary")
    report.add_argument("--sample", default=None)
    report.add_argument(
        "--reference", default=None, help="signoff's output folder, such as build/signoff/hd-sample, whose kit median to break down by cell"
    )
    report.set_defaults(handler=command_report)

    bench_dc = commands.add_parser("bench-dc", help="time each pin's DC bench against a load-only ngspice run")
    bench_dc.add_argument("--sample", default=None)
    bench_dc.set_defaults(handler=command_bench_dc)

    pending = commands.add_parser("pending", help="print the pending list and refuse a listed accuracy gate")
    pending.add_argument("--file", default="signoff/pending")
    pending.add_argument("--results", help="also match the miss rows with the arc results under this folder, such as build/runs")
    pending.set_defaults(handler=command_pending)

    study = commands.add_parser("study-tran-step", help="compare the transient bench's step controls with a 0.1 ps reference")
    study.add_argument("--jobs", type=int, default=1, help="ngspice processes at once (default 1)")
    study.add_argument("--folder", default="build/study", help="folder of the runs and their figures (default build/study)")
    study.set_defaults(handler=command_study_tran_step)

    fuzz = commands.add_parser("fuzz", help="run every reader on seeded mutations of its real inputs and count its crashes")
    fuzz.add_argument("--seed", default="20261223", help="seed of the mutations (default 20261223)")
    fuzz.add_argument("--count", default="10000", help="inputs of each reader (default 10000)")
    fuzz.add_argument("--reader", action="append", dest="readers", help="fuzz only this reader (repeatable)")
    fuzz.add_argument("--report", help="Markdown report to write, such as reports/fuzz.md")
    fuzz.add_argument("--examples", default="build/fuzz", help="folder of the crash examples (default build/fuzz)")
    fuzz.add_argument("--replay", help="run a reader again on one saved example folder, such as build/fuzz/READER/1-KeyError")
    fuzz.set_defaults(handler=command_fuzz)

    rules = commands.add_parser("rules", help="print the make rules of a sample")
    rules.add_argument("--sample", default=None)
    rules.set_defaults(handler=command_rules)
    return parser


def project_errors():
    """Return the error classes that stop a command with a message."""
    from .analytic.estimate import EstimateError
    from .analytic.squarelaw import AnalyticError
    from .assemble.cell import AssemblyError
    from .assemble.timing import TimingError
    from .cells.function import FunctionError
    from .dc.bench import BenchError
    from .dc.extract import ExtractionError
    from .dc.holdout import HoldoutError
    from .dc.order import OrderError
    from .liberty import LibertyError
    from .pending import PendingError
    from .report.error import ReportError
    from .spice.deck import DeckError
    from .spice.lock import LockError
    from .spice.measure import MeasureError
    from .spice.models import ModelSectionError
    from .spice.runner import SimulationError
    from .tran.bench import TranError
    from .tran.capacitance import CapacitanceError
    from .tran.grid import GridError
    from .tran.study import StudyError

    errors = [CatalogueError, AssemblyError, BenchError, ExtractionError, HoldoutError, OrderError]
    errors += [LibertyError, PendingError, ReportError, DeckError, SimulationError, EstimateError, AnalyticError]
    errors += [TranError, CapacitanceError, GridError, StudyError, MeasureError, ModelSectionError, OSError]
    errors += [TimingError, FunctionError, LockError]
    return tuple(errors)


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    command = f"lib {arguments.operation}" if arguments.command == "lib" else arguments.command
    try:
        # Run the Liberty toolkit without a project
        if arguments.command == "lib":
            arguments.handler(arguments)
        else:
            project = Project.load(Path(arguments.root))
            arguments.handler(project, arguments)
    except project_errors() as error:
        print(f"unfurl {command}: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt as interrupt:
        name = str(interrupt) or "SIGINT"
        print(f"unfurl {command}: stopped by {name}", file=sys.stderr)
        return 128 + signal.Signals[name]
    return 0


if __name__ == "__main__":
    sys.exit(main())
