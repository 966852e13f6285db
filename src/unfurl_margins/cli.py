"""The unfurl command"""

import argparse
import sys
from pathlib import Path

from .cells.catalogue import CatalogueError, Project


def _job(project, target):
    """Split a CORNER/CELL job name into its corner and cell."""
    parts = target.strip("/").split("/")
    if len(parts) != 2:
        raise CatalogueError(f"job {target!r} is not CORNER/CELL")
    corner, cell = project.corner(parts[0]), project.cell(parts[1])
    if cell.supply != corner.supply:
        raise CatalogueError(f"cell {cell.name} ({cell.supply}) can't run at {corner.name} ({corner.supply})")
    return corner, cell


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
    result = characterise(project, _sessions(project), cell, corner, run_dir / "dc")
    write_json(result, run_dir / "dc.json")
    print(f"dc: {corner.name}/{cell.name} done in {result['core_seconds']:.1f} core-seconds")


def command_holdout(project, arguments):
    from .dc.bench import write_json
    from .dc.holdout import run_holdout

    corner, cell = _job(project, arguments.job)
    run_dir = project.root / "build" / "runs" / corner.name / cell.name
    liberty = project.root / "build" / "cells" / corner.name / f"{cell.name}.lib"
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
    result = estimate(project, _runner(project), cell, corner, run_dir / "squarelaw")
    write_json(result, run_dir / "squarelaw.json")
    for line in summary_lines(result):
        print(f"squarelaw: {line}")
    print(f"squarelaw: {corner.name}/{cell.name} done in {result['core_seconds']:.1f} core-seconds")


def command_assemble(project, arguments):
    from .assemble.cell import assemble_cell

    corner, cell = _job(project, arguments.job)
    run_dir = project.root / "build" / "runs" / corner.name / cell.name
    output = project.root / "build" / "cells" / corner.name / f"{cell.name}.lib"
    assemble_cell(project, cell, corner, run_dir / "dc.json", output)
    print(f"assemble: {output.relative_to(project.root)}")


def command_merge(project, arguments):
    from .assemble.library import merge_corner

    path = merge_corner(project, arguments.corner, arguments.family, [Path(item) for item in arguments.cells])
    print(f"merge: {path}")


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

    for path in write_reports(project, project.sample(arguments.sample)):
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
    from .pending import check_pending

    rows = check_pending(project.root / arguments.file)
    for number, key, reason in rows:
        print(f"{key:44s} {reason}")
    unbuilt = sum(1 for row in rows if row[1].startswith("unbuilt:"))
    print(f"pending: {len(rows)} rows, {unbuilt} of them unbuilt parts, no accuracy gate listed")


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
        ("assemble", command_assemble, "write the cell's Liberty"),
    ):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("job", help="CORNER/CELL")
        sub.set_defaults(handler=handler)

    merge = commands.add_parser("merge", help="merge a corner's cell files into one library")
    merge.add_argument("corner")
    merge.add_argument("family")
    merge.add_argument("cells", nargs="+", help="cell Liberty files")
    merge.set_defaults(handler=command_merge)

    order = commands.add_parser("order", help="check VOL < VIL < VM < VIH < VOH on every pin of a library")
    order.add_argument("library")
    order.set_defaults(handler=command_order)

    report = commands.add_parser("report", help="write the cell reports and the summary")
    report.add_argument("--sample", default=None)
    report.set_defaults(handler=command_report)

    bench_dc = commands.add_parser("bench-dc", help="time each pin's DC bench against a load-only ngspice run")
    bench_dc.add_argument("--sample", default=None)
    bench_dc.set_defaults(handler=command_bench_dc)

    pending = commands.add_parser("pending", help="print the pending list and refuse a listed accuracy gate")
    pending.add_argument("--file", default="signoff/pending")
    pending.set_defaults(handler=command_pending)

    rules = commands.add_parser("rules", help="print the make rules of a sample")
    rules.add_argument("--sample", default=None)
    rules.set_defaults(handler=command_rules)
    return parser


def project_errors():
    """Return the error classes that stop a command with a message."""
    from .analytic.estimate import EstimateError
    from .analytic.squarelaw import AnalyticError
    from .assemble.cell import AssemblyError
    from .dc.bench import BenchError
    from .dc.extract import ExtractionError
    from .dc.holdout import HoldoutError
    from .dc.order import OrderError
    from .liberty import LibertyError
    from .pending import PendingError
    from .report.summary import ReportError
    from .spice.deck import DeckError
    from .spice.runner import SimulationError

    errors = [CatalogueError, AssemblyError, BenchError, ExtractionError, HoldoutError, OrderError]
    errors += [LibertyError, PendingError, ReportError, DeckError, SimulationError, EstimateError, AnalyticError]
    errors += [OSError]
    return tuple(errors)


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        project = Project.load(Path(arguments.root))
        arguments.handler(project, arguments)
    except project_errors() as error:
        print(f"unfurl {arguments.command}: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
