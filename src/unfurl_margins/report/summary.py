"""Cell reports and the sample summary"""

import json
from pathlib import Path

from ..cells.catalogue import side_label, side_phrase, side_text
from ..reading import read_json
from ..tran.bench import arc_name, arcs
from .error import ReportError
from .reference import NO_REFERENCE, compare_corner, kit_lines, kit_section, kit_summary

LEVELS = ("vm", "vil", "vih", "vol", "voh", "nml", "nmh")
HELD_OUT = ("vm", "vil", "vih")


def read_result(path, keys):
    """Read one result file and fail on a missing file or key."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist; run make first")
    data = read_json(path, ReportError, "a result")
    missing = [key for key in keys if key not in data]
    if missing:
        raise ReportError(f"{path}: garbled result (no {', '.join(missing)})")
    return data


def holdout_errors(holdout):
    """Index the holdout's errors by pin label and figure."""
    errors = {}
    for item in holdout["items"]:
        key = (item["pin"], item["figure"])
        if key in errors:
            raise ReportError(f"holdout of {holdout['cell']} gives {item['figure']} for {item['pin']} twice")
        errors[key] = item
    return errors


def millivolts(value):
    return f"{value * 1e3:.2f}"


def flag(value, where):
    """Return a pass flag, failing on anything but true or false."""
    if not isinstance(value, bool):
        raise ReportError(f"{where} is {value!r}, not true or false")
    return value


def cell_report(dc, holdout, estimate=None):
    """Return the Markdown report of one cell at one corner, with an own cell's square-law estimate."""
    try:
        text = _cell_report(dc, holdout)
        if estimate is not None:
            text += estimate_section(dc, estimate)
        return text
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ReportError(f"garbled result of {_job_name(dc)} ({error!r})") from error


def _job_name(dc):
    # Name the job of a result for a message, even a garbled one
    try:
        return f"{dc['cell']} at {dc['corner']}"
    except (KeyError, TypeError):
        return "an unnamed cell"


def _cell_report(dc, holdout):
    if (dc["cell"], dc["corner"]) != (holdout["cell"], holdout["corner"]):
        raise ReportError(
            f"dc result of {dc['cell']} at {dc['corner']} meets holdout of {holdout['cell']} at {holdout['corner']}"
        )
    errors = holdout_errors(holdout)
    lines = [f"# {dc['cell']} at {dc['corner']}", ""]
    lines.append(
        f"The DC bench ran in {dc['corner']} at VDD = {dc['vdd']:g} V and {dc['temp']:g} C with {dc['ngspice']}."
    )
    lines.append(
        f"The holdout swept every input again directly at {holdout['step_v'] * 1e3:g} mV steps."
        " It compares VM, VIL and VIH only, so VOL, VOH, NML and NMH have no holdout error."
    )
    lines += ["", "## Levels of each input and side vector", ""]
    lines.append("| Input | Side vector | " + " | ".join(f"{name.upper()} (mV)" for name in LEVELS) + " |")
    lines.append("|---|---|" + "---|" * len(LEVELS))

    # List the fitted levels of each sweep
    for pin, entry in sorted(dc["pins"].items()):
        for vector in entry["vectors"]:
            values = " | ".join(millivolts(vector[name]) for name in LEVELS)
            lines.append(f"| {pin} | {side_text(vector['side']) or 'none'} | {values} |")

    # List the holdout error of each fitted level
    lines += ["", "## Holdout error of each input and side vector", ""]
    lines.append("| Input | Side vector | Figure | Fit (mV) | Holdout (mV) | Error (mV) | Allowed (mV) | Result |")
    lines.append("|---|---|---|---|---|---|---|---|")
    listed = set()
    for pin, entry in sorted(dc["pins"].items()):
        labels = [(side_label(pin, vector["side"]), side_text(vector["side"]), HELD_OUT) for vector in entry["vectors"]]

        # Judge the Liberty's VIL and VIH only, since the Liberty holds no VM
        labels.append((f"{pin} liberty", "Liberty value", ("vil", "vih")))
        for label, vector, figures in labels:
            for figure in figures:
                item = errors.get((label, figure))
                if item is None:
                    raise ReportError(f"holdout of {dc['cell']} has no {figure} for {label}")
                listed.add((label, figure))
                result = "pass" if flag(item["passed"], f"passed of {figure} for {label}") else "FAIL"
                lines.append(
                    f"| {pin} | {vector or 'none'} | {figure.upper()} | {millivolts(item['fit'])}"
                    f" | {millivolts(item['holdout'])} | {item['error_mv']:.4f} | {item['allowed_mv']:.3f} | {result} |"
                )

    # Refuse holdout items that the dc result does not hold
    unlisted = sorted(set(errors) - listed)
    if unlisted:
        names = ", ".join(f"{figure} for {label}" for label, figure in unlisted)
        raise ReportError(f"holdout of {dc['cell']} judges {names}, which its dc result does not hold")

    # List the output levels written to the Liberty
    lines += ["", "## Output levels in the Liberty", "", "| Output | VOL (mV) | VOH (mV) |", "|---|---|---|"]
    for pin, entry in sorted(dc["outputs"].items()):
        lines.append(f"| {pin} | {millivolts(entry['vol'])} | {millivolts(entry['voh'])} |")
    return "\n".join(lines) + "\n"


def estimate_rows(dc, estimate):
    """Pair each side vector's bench levels with its square-law estimate.

    Return (pin, vector, estimate entry, bench vector) for every vector of the
    dc result, failing when the two results do not hold the same vectors.
    """
    if (dc["cell"], dc["corner"]) != (estimate["cell"], estimate["corner"]):
        raise ReportError(
            f"dc result of {dc['cell']} at {dc['corner']} meets square-law estimate of"
            f" {estimate['cell']} at {estimate['corner']}"
        )
    rows = []
    for pin, entry in sorted(dc["pins"].items()):
        estimated = {json.dumps(vector["side"], sort_keys=True): vector for vector in estimate["pins"][pin]["vectors"]}
        bench = [json.dumps(vector["side"], sort_keys=True) for vector in entry["vectors"]]
        if sorted(estimated) != sorted(bench) or len(bench) != len(estimate["pins"][pin]["vectors"]):
            raise ReportError(f"square-law estimate of {dc['cell']} pin {pin} holds other side vectors than its dc result")
        for vector in entry["vectors"]:
            rows.append((pin, vector["side"], estimated[json.dumps(vector["side"], sort_keys=True)], vector))
    if sorted(estimate["pins"]) != sorted(dc["pins"]):
        raise ReportError(f"square-law estimate of {dc['cell']} holds other pins than its dc result")
    return rows


def estimate_section(dc, estimate):
    """Return the report section of the square-law estimate beside the bench's levels."""
    drives = " and ".join(f"{fraction * estimate['vdd']:g} V" for fraction in estimate["drive_fractions"])
    lines = ["", "## Square-law estimate", ""]
    lines.append(
        "The square law of Digital Integrated Circuits, chapter 3, section 3.3.2, was fitted to the current of"
        f" each network at gate drives of {drives}, with the output held at the far rail, in {estimate['ngspice']}."
        " It is a second figure for reading beside the bench's, not a gate."
    )
    lines.append("VTp is given with its sign, below zero for a pfet that is off at zero gate drive.")
    lines += ["", "| Input | Side vector | kn (uA/V^2) | VTn (mV) | kp (uA/V^2) | VTp (mV) |", "|---|---|---|---|---|---|"]
    rows = estimate_rows(dc, estimate)
    for pin, side, entry, _ in rows:
        down, up = entry["pull_down"], entry["pull_up"]
        lines.append(
            f"| {pin} | {side_text(side) or 'none'} | {down['k'] * 1e6:.1f} | {millivolts(down['vt'])}"
            f" | {up['k'] * 1e6:.1f} | {millivolts(-up['vt'])} |"
        )

    # Compare each level, or say why there is none
    lines += ["", "| Input | Side vector | Figure | Bench (mV) | Square law (mV) | Square law less bench (mV) |"]
    lines.append("|---|---|---|---|---|---|")
    reasons = []
    for pin, side, entry, vector in rows:
        for figure in HELD_OUT:
            if entry["levels"] is None:
                lines.append(f"| {pin} | {side_text(side) or 'none'} | {figure.upper()} | {millivolts(vector[figure])} | none | none |")
                continue
            value = entry["levels"][figure]
            lines.append(
                f"| {pin} | {side_text(side) or 'none'} | {figure.upper()} | {millivolts(vector[figure])}"
                f" | {millivolts(value)} | {millivolts(value - vector[figure])} |"
            )
        if entry["levels"] is None:
            reasons.append(f"{pin} {side_text(side) or 'without side inputs'} has no estimate, because {entry['reason']}.")
    if reasons:
        lines += [""] + reasons
    return "\n".join(lines) + "\n"


def estimate_lines(dc, estimate):
    """Return one printed line for each vector, the estimate against the bench."""
    lines = []
    for pin, side, entry, vector in estimate_rows(dc, estimate):
        where = f"{dc['cell']} {pin}{side_phrase(side)} at {dc['corner']}"
        if entry["levels"] is None:
            lines.append(f"square law of {where}: no estimate, {entry['reason']}")
            continue
        figures = ", ".join(
            f"{figure.upper()} {millivolts(entry['levels'][figure])} mV against {millivolts(vector[figure])} mV"
            f" ({entry['levels'][figure] * 1e3 - vector[figure] * 1e3:+.2f})"
            for figure in HELD_OUT
        )
        lines.append(f"square law of {where}: {figures}")
    return lines


def estimate_summary(estimates):
    """Return the summary's table of the square-law estimates less the bench's levels."""
    lines = ["", "## Square-law estimate of the own cells", ""]
    lines.append(
        "Each row gives the square-law estimate less the bench's level, a figure for reading and not a gate."
        " The cell reports give the device figures and the reason where there is no estimate."
    )
    lines += ["", "| Corner | Cell | Input | Side vector | VM (mV) | VIL (mV) | VIH (mV) |", "|---|---|---|---|---|---|---|"]
    for dc, estimate in estimates:
        for pin, side, entry, vector in estimate_rows(dc, estimate):
            if entry["levels"] is None:
                differences = ["none"] * len(HELD_OUT)
            else:
                differences = [millivolts(entry["levels"][figure] - vector[figure]) for figure in HELD_OUT]
            lines.append(f"| {dc['corner']} | {dc['cell']} | {pin} | {side_text(side) or 'none'} | {' | '.join(differences)} |")
    return "\n".join(lines) + "\n"


def worst_item(holdout):
    """Return the holdout's worst item, failing when it is not one of the holdout's items."""
    worst = holdout["worst"]
    for name in ("pin", "figure", "error_mv", "allowed_mv"):
        worst[name]
    if worst not in holdout["items"]:
        raise ReportError(
            f"holdout of {holdout['cell']} at {holdout['corner']} names {worst['figure']} of {worst['pin']}"
            " as its worst, which is not one of its items"
        )
    return worst


def summary_report(rows, estimates=()):
    """Return the Markdown summary of a sample from (dc, holdout) pairs and own cells' (dc, estimate) pairs."""
    try:
        text = _summary_report(rows)
        if estimates:
            text += estimate_summary(estimates)
        return text
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ReportError(f"garbled result in the summary ({error!r})") from error


def _summary_report(rows):
    lines = ["# DC noise sample summary", ""]
    lines.append(
        "Each row is one cell at one corner. VM is the least over the cell's inputs and side vectors."
        " The worst holdout error is the one nearest its allowance."
    )
    lines += ["", "| Corner | Cell | VM (mV) | Worst holdout error (mV) | Figure | Allowed (mV) | Result | DC core-s | Holdout core-s |"]
    lines.append("|---|---|---|---|---|---|---|---|---|")
    versions = set()
    for dc, holdout in rows:
        worst = worst_item(holdout)
        vm = min(vector["vm"] for entry in dc["pins"].values() for vector in entry["vectors"])
        passed = flag(holdout["passed"], f"passed of {dc['cell']} at {dc['corner']}")

        # Refuse a pass flag that its items contradict
        if passed != all(flag(item["passed"], f"passed of {item['figure']} for {item['pin']}") for item in holdout["items"]):
            raise ReportError(f"holdout of {dc['cell']} at {dc['corner']} gives passed {passed} against its items")
        result = "pass" if passed else "FAIL"
        lines.append(
            f"| {dc['corner']} | {dc['cell']} | {millivolts(vm)} | {worst['error_mv']:.5f} | {worst['figure'].upper()}"
            f" of {worst['pin']} | {worst['allowed_mv']:.3f} | {result} | {dc['core_seconds']:.1f}"
            f" | {holdout['core_seconds']:.1f} |"
        )
        versions.add(dc["ngspice"])
    lines += ["", f"Simulator: {', '.join(sorted(versions))}."]
    return "\n".join(lines) + "\n"


def picoseconds(value):
    return f"{value * 1e12:.3f}"


def transient_summary(arcs, capacitances):
    """Return the summary's tables of the transient arcs and the pin capacitance."""
    lines = ["", "## Transient arcs", ""]
    lines.append(
        "Each row is one arc. The worst midpoint is the simulated edge midpoint nearest its allowance, half the arc"
        " bound. An arc of status miss is left out of the written library and named in `signoff/pending`."
    )
    lines += ["", "| Corner | Cell | Arc | Grid | Passes | Worst midpoint | Error (ps) | Allowed (ps) | Status | Runs | Core-s |"]
    lines.append("|---|---|---|---|---|---|---|---|---|---|---|")
    for arc in arcs:
        worst = arc["midpoints"]["worst"]
        if arc["status"] not in ("pass", "miss"):
            raise ReportError(f"arc {arc['pin']} to {arc['output']} of {arc['cell']} has status {arc['status']!r}")
        lines.append(
            f"| {arc['corner']} | {arc['cell']} | {arc['pin']} to {arc['output']} |"
            f" {len(arc['index_1'])} x {len(arc['index_2'])} | {arc['grid']['passes']} | {worst['table']} |"
            f" {picoseconds(worst['error'])} | {picoseconds(worst['allowed'])} | {arc['status']} | {arc['runs']} |"
            f" {arc['core_seconds']:.1f} |"
        )
    lines += ["", "## Pin capacitance", ""]
    lines += ["| Corner | Cell | Pin | Rise (fF) | Fall (fF) | Core-s |", "|---|---|---|---|---|---|"]
    for cap in capacitances:
        for pin, figures in cap["pins"].items():
            lines.append(
                f"| {cap['corner']} | {cap['cell']} | {pin} | {figures['rise_capacitance'] * 1e15:.4f} |"
                f" {figures['fall_capacitance'] * 1e15:.4f} | {cap['core_seconds']:.1f} |"
            )
    return "\n".join(lines) + "\n"


def write_reports(project, sample, reference=None):
    """Write build/report/CORNER/CELL.md for each job and build/report/summary.md.

    Print each own cell's square-law estimate against the bench's levels. With
    reference, signoff's output folder such as build/signoff/hd-sample, each
    hd cell's report and the summary also break signoff's kit median down by
    cell and arc, and one line per hd cell is printed.
    """
    root = Path(project.root)
    reports, rows, estimates, printed = {}, [], [], []
    transients, capacitances = [], []
    hd_cells = {}
    for corner, cell in sample:
        run_dir = root / "build" / "runs" / corner.name / cell.name
        dc = read_result(run_dir / "dc.json", ("cell", "corner", "vdd", "temp", "ngspice", "pins", "outputs", "core_seconds"))
        holdout = read_result(run_dir / "holdout.json", ("cell", "corner", "step_v", "items", "worst", "passed", "core_seconds"))

        # Refuse a result of another job
        if (dc["cell"], dc["corner"]) != (cell.name, corner.name):
            raise ReportError(f"{run_dir / 'dc.json'} holds {dc['cell']} at {dc['corner']}, not {cell.name} at {corner.name}")
        # Read the square-law estimate, which only own cells have
        estimate = None
        if cell.is_own:
            estimate = read_result(run_dir / "squarelaw.json", ("cell", "corner", "vdd", "ngspice", "drive_fractions", "pins"))
        try:
            reports[Path("build") / "report" / corner.name / f"{cell.name}.md"] = cell_report(dc, holdout, estimate)
            if estimate is not None:
                printed += estimate_lines(dc, estimate)
                estimates.append((dc, estimate))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise ReportError(f"{run_dir}: garbled square-law estimate ({error!r})") from error
        except ReportError as error:
            raise ReportError(f"{run_dir}: {error}") from error
        rows.append((dc, holdout))
        if not cell.is_own:
            hd_cells.setdefault(corner.name, []).append(cell)

        # Read the arcs and the pin capacitance
        for pin, output in arcs(cell):
            keys = ("cell", "corner", "pin", "output", "index_1", "index_2", "grid", "midpoints", "status", "runs", "core_seconds")
            transients.append(read_result(run_dir / f"tran_{arc_name(pin, output)}.json", keys))
        capacitances.append(read_result(run_dir / "cap.json", ("cell", "corner", "pins", "core_seconds")))
    if not rows:
        raise ReportError("the sample holds no job")
    try:
        summary = summary_report(rows, estimates) + transient_summary(transients, capacitances)
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ReportError(f"garbled transient or capacitance result in the summary ({error!r})") from error

    # Break signoff's kit median down by hd cell, or say where it comes from
    if reference is not None and not hd_cells:
        raise ReportError(f"the sample holds no hd cell to compare with the kit median of {reference}")
    if reference is not None:
        corners = [compare_corner(reference, corner, cells, root / "build" / "runs") for corner, cells in hd_cells.items()]
        for comparison in corners:
            for cell in comparison.cells:
                reports[Path("build") / "report" / comparison.corner / f"{cell.cell}.md"] += kit_section(cell, reference)
            printed += kit_lines(comparison)
        summary += kit_summary(corners)
    elif hd_cells:
        for corner, cells in hd_cells.items():
            for cell in cells:
                reports[Path("build") / "report" / corner / f"{cell.name}.md"] += f"\n## Kit comparison\n\n{NO_REFERENCE}\n"
        summary += f"\n## Kit comparison of the hd cells\n\n{NO_REFERENCE}\n"
    reports[Path("build") / "report" / "summary.md"] = summary

    # Write the reports once every job has read
    for path, text in reports.items():
        output = root / path
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    for line in printed:
        print(f"report: {line}")
    return list(reports)
