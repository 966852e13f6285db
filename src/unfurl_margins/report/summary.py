"""Cell reports and the sample summary"""

import json
from pathlib import Path

LEVELS = ("vm", "vil", "vih", "vol", "voh", "nml", "nmh")
HELD_OUT = ("vm", "vil", "vih")


class ReportError(RuntimeError):
    """A report whose results are missing or garbled."""


def read_result(path, keys):
    """Read one result file and fail on a missing file or key."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist; run make first")
    try:
        data = json.loads(path.read_text())
        for key in keys:
            data[key]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: garbled result ({error})") from error
    return data


def holdout_errors(holdout):
    """Index the holdout's errors by pin label and figure."""
    errors = {}
    for item in holdout["items"]:
        errors[(item["pin"], item["figure"])] = item
    return errors


def side_label(pin, vector):
    return f"{pin} {vector}" if vector else pin


def millivolts(value):
    return f"{value * 1e3:.2f}"


def cell_report(dc, holdout):
    """Return the Markdown report of one cell at one corner."""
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
            lines.append(f"| {pin} | {vector['side'] or 'none'} | {values} |")

    # List the holdout error of each fitted level
    lines += ["", "## Holdout error of each input and side vector", ""]
    lines.append("| Input | Side vector | Figure | Fit (mV) | Holdout (mV) | Error (mV) | Allowed (mV) | Result |")
    lines.append("|---|---|---|---|---|---|---|---|")
    for pin, entry in sorted(dc["pins"].items()):
        labels = [(side_label(pin, vector["side"]), vector["side"]) for vector in entry["vectors"]]
        labels.append((f"{pin} liberty", "Liberty value"))
        for label, vector in labels:
            for figure in HELD_OUT:
                item = errors.get((label, figure))
                if item is None:
                    if label.endswith(" liberty"):
                        continue
                    raise ReportError(f"holdout of {dc['cell']} has no {figure} for {label}")
                result = "pass" if item["passed"] else "FAIL"
                lines.append(
                    f"| {pin} | {vector or 'none'} | {figure.upper()} | {millivolts(item['fit'])}"
                    f" | {millivolts(item['holdout'])} | {item['error_mv']:.4f} | {item['allowed_mv']:.3f} | {result} |"
                )

    # List the output levels written to the Liberty
    lines += ["", "## Output levels in the Liberty", "", "| Output | VOL (mV) | VOH (mV) |", "|---|---|---|"]
    for pin, entry in sorted(dc["outputs"].items()):
        lines.append(f"| {pin} | {millivolts(entry['vol'])} | {millivolts(entry['voh'])} |")
    return "\n".join(lines) + "\n"


def summary_report(rows):
    """Return the Markdown summary of a sample from (dc, holdout) pairs."""
    lines = ["# DC noise sample summary", ""]
    lines.append("Each row is one cell at one corner. The worst holdout error is the one nearest its allowance.")
    lines += ["", "| Corner | Cell | VM (mV) | Worst holdout error (mV) | Figure | Allowed (mV) | Result | DC core-s | Holdout core-s |"]
    lines.append("|---|---|---|---|---|---|---|---|---|")
    versions = set()
    for dc, holdout in rows:
        worst = holdout["worst"]
        vm = min(vector["vm"] for entry in dc["pins"].values() for vector in entry["vectors"])
        result = "pass" if holdout["passed"] else "FAIL"
        lines.append(
            f"| {dc['corner']} | {dc['cell']} | {millivolts(vm)} | {worst['error_mv']:.5f} | {worst['figure'].upper()}"
            f" of {worst['pin']} | {worst['allowed_mv']:.3f} | {result} | {dc['core_seconds']:.1f}"
            f" | {holdout['core_seconds']:.1f} |"
        )
        versions.add(dc["ngspice"])
    lines += ["", f"Simulator: {', '.join(sorted(versions))}."]
    return "\n".join(lines) + "\n"


def write_reports(project, sample):
    """Write build/report/CORNER/CELL.md for each job and build/report/summary.md."""
    root = Path(project.root)
    written, rows = [], []
    for corner, cell in sample:
        run_dir = root / "build" / "runs" / corner.name / cell.name
        dc = read_result(run_dir / "dc.json", ("cell", "corner", "vdd", "temp", "ngspice", "pins", "outputs", "core_seconds"))
        holdout = read_result(run_dir / "holdout.json", ("cell", "corner", "step_v", "items", "worst", "passed", "core_seconds"))
        try:
            text = cell_report(dc, holdout)
        except (KeyError, TypeError, ValueError) as error:
            raise ReportError(f"{run_dir}: garbled result ({error})") from error
        output = root / "build" / "report" / corner.name / f"{cell.name}.md"
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
        written.append(output.relative_to(root))
        rows.append((dc, holdout))
    if not rows:
        raise ReportError("the sample holds no job")
    output = root / "build" / "report" / "summary.md"
    output.write_text(summary_report(rows))
    written.append(output.relative_to(root))
    return written
