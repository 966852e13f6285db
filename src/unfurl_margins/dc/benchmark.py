"""DC bench benchmark"""

import os
import shutil
import statistics
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..cells.catalogue import model_library
from ..spice.models import section_text
from ..spice.runner import check_threads, ngspice_version, run_batch, version_line
from ..spice.session import Sessions
from .bench import PinBench

# Fixed count of alternating bench and load-only runs per pin
REPEATS = 3

# Greatest allowed ratio of bench to load-only core-seconds
RATIO_LIMIT = 1.5

# Seconds after which a load-only run is given up as hung
LOAD_TIMEOUT = 1800

# The only command of a load-only run, so that batch ngspice parses the
# circuit and leaves with status 0 instead of "no simulations run"
QUIT_BLOCK = (".control", "quit", ".endc")


class BenchmarkError(RuntimeError):
    """A benchmark that could not run, or a pin over the limit."""


@dataclass
class PinTiming:
    """The core-seconds samples of one input pin at one corner."""

    corner: str
    cell: str
    pin: str
    bench: list = field(default_factory=list)
    load: list = field(default_factory=list)
    library_load: list = field(default_factory=list)

    @property
    def bench_median(self):
        return median(self.bench)

    @property
    def load_median(self):
        return median(self.load)

    @property
    def library_load_median(self):
        return median(self.library_load)

    @property
    def ratio(self):
        if self.load_median <= 0.0:
            raise BenchmarkError(f"{self.label}: the load-only runs measured {self.load_median} core-seconds")
        return self.bench_median / self.load_median

    @property
    def library_ratio(self):
        if self.library_load_median <= 0.0:
            raise BenchmarkError(f"{self.label}: the .lib load-only runs measured {self.library_load_median} core-seconds")
        return self.bench_median / self.library_load_median

    @property
    def passed(self):
        return within_limit(self.ratio)

    @property
    def label(self):
        return f"{self.corner} {self.cell} {self.pin}"


def announce(text):
    """Print a progress line at once, also when make pipes the output."""
    print(text, flush=True)


def median(samples):
    """Return the median of the samples, in whatever order they came."""
    if not samples:
        raise BenchmarkError("no samples to take the median of")
    return statistics.median(samples)


def within_limit(ratio):
    """Tell whether a bench to load-only ratio is 1.5 or less."""
    return ratio <= RATIO_LIMIT


def fresh_folder(path):
    """Return path as an empty folder, removing what it held."""
    path = Path(path)
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


def load_only_deck(circuit_text, where):
    """Return the circuit with a control block of only quit before its final .end line."""
    lines = circuit_text.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise BenchmarkError(f"{where}: the circuit does not end with a .end line")
    return "\n".join([*lines[:-1], *QUIT_BLOCK, lines[-1]]) + "\n"


def library_circuit(circuit_text, process, where):
    """Return the circuit with its kit model lines replaced by the kit's `.lib` line of the same section."""
    library = model_library()
    lines = section_text(library, process)
    if circuit_text.count(lines) != 1:
        raise BenchmarkError(f"{where}: the circuit does not hold the model lines of section {process} once")
    return circuit_text.replace(lines, f'.lib "{library}" {process}')


def load_only(circuit_text, run_dir, executable="ngspice"):
    """Run batch ngspice on a deck that only loads the circuit, and return its core-seconds.

    The deck goes into run_dir, which is emptied first, and HOME points to
    another empty folder.
    """
    run_dir = fresh_folder(run_dir)
    deck = run_dir / "deck.sp"
    deck.write_text(load_only_deck(circuit_text, deck))
    check_threads(deck.read_text(), deck)

    # Run ngspice with an empty HOME, as the bench's worker has
    home = Path(tempfile.mkdtemp(prefix="bench-dc-home-"))
    environment = dict(os.environ, HOME=str(home))
    environment.pop("SPICE_USERINIT_DIR", None)
    try:
        _, core_seconds = run_batch(executable, deck, LOAD_TIMEOUT, environment)
    finally:
        shutil.rmtree(home, ignore_errors=True)
    return core_seconds


def bench_once(project, cell, corner, pin, run_dir):
    """Run the pin's bench with an empty cache and return its core-seconds and the bench.

    The worker's CPU is counted when it ends. The extraction runs in this
    process, so the CPU spent here inside run() is added to it.
    """
    run_dir = fresh_folder(run_dir)
    cache = Path(tempfile.mkdtemp(prefix="bench-dc-cache-"))
    try:
        bench = PinBench(project, Sessions(cache), cell, corner, pin, run_dir)
        start = time.process_time()
        bench.run()
        parent_seconds = time.process_time() - start
    finally:
        shutil.rmtree(cache, ignore_errors=True)

    # Refuse a run that no live session made, or whose worker was not timed
    if bench.session is None or bench.session.live is None:
        raise BenchmarkError(f"{cell.name} {pin.name} at {corner.name}: the bench ran no live session")
    if bench.core_seconds <= 0.0:
        raise BenchmarkError(
            f"{cell.name} {pin.name} at {corner.name}: the session's worker measured {bench.core_seconds} core-seconds"
        )
    return bench.core_seconds + parent_seconds, bench


def time_pin(project, corner, cell, pin, run_dir, say=announce):
    """Alternate bench, load-only and `.lib` load-only runs of one pin and return their samples."""
    timing = PinTiming(corner.name, cell.name, pin.name)
    circuit = PinBench(project, None, cell, corner, pin, run_dir).circuit()
    library = library_circuit(circuit, corner.process, timing.label)
    for index in range(1, REPEATS + 1):
        seconds, bench = bench_once(project, cell, corner, pin, Path(run_dir) / f"bench{index}")
        if bench.deck.read_text() != circuit:
            raise BenchmarkError(f"{timing.label}: the bench loaded another circuit than {bench.deck}")
        timing.bench.append(seconds)
        say(f"bench-dc: {timing.label}: bench run {index} of {REPEATS} took {seconds:.2f} core-seconds")

        seconds = load_only(circuit, Path(run_dir) / f"load{index}")
        timing.load.append(seconds)
        say(f"bench-dc: {timing.label}: load-only run {index} of {REPEATS} took {seconds:.2f} core-seconds")

        seconds = load_only(library, Path(run_dir) / f"library{index}")
        timing.library_load.append(seconds)
        say(f"bench-dc: {timing.label}: .lib load-only run {index} of {REPEATS} took {seconds:.2f} core-seconds")
    return timing


def simulator_line(executable="ngspice"):
    """Return the version line of ngspice that the report names."""
    return version_line(ngspice_version(executable))


def commit_text(root):
    """Return the short commit of the checkout, noting uncommitted changes."""
    try:
        commit = subprocess.run(
            ["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True
        ).stdout.strip()
        status = subprocess.run(
            ["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True, check=True
        ).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchmarkError(f"{root}: git could not name the commit: {error}") from error
    if not commit:
        raise BenchmarkError(f"{root}: git rev-parse printed no commit")
    if status:
        return f"commit {commit} with uncommitted changes in the tree"
    return f"commit {commit} on a clean tree"


def report_text(timings, command, commit, simulator):
    """Return the Markdown report of every pin's timing."""
    lines = [
        "# DC bench benchmark",
        "",
        f"`{command}` wrote this report at {commit}.",
        "",
        "Each row is one input pin of the sample. The bench is the pin's whole DC bench in one libngspice session"
        " with an empty cache. Its core-seconds are those of the session's worker process and those that the"
        " calling process spent in the bench, where the extraction runs. The load-only run is batch"
        " `ngspice -b -n` on the same circuit with a control block that holds only `quit`. The `.lib` load-only"
        " run is the same with the kit's `.lib` line of the section in place of the section's own lines."
        f" Each ran {REPEATS} times, the three taking turns. The ratio is the median bench over the median"
        " load-only run, and the `.lib` ratio the median bench over the median `.lib` load-only run."
        f" A pin passes when its ratio is {RATIO_LIMIT} or less. The `.lib` ratio is given for reading and"
        " judges nothing.",
        "",
        "| Corner | Cell | Pin | Bench core-s (median) | Load-only core-s (median) | Ratio | `.lib` load-only core-s (median) | `.lib` ratio | Result |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for timing in timings:
        result = "pass" if timing.passed else "FAIL"
        lines.append(
            f"| {timing.corner} | {timing.cell} | {timing.pin} | {timing.bench_median:.2f}"
            f" | {timing.load_median:.2f} | {timing.ratio:.3f} | {timing.library_load_median:.2f}"
            f" | {timing.library_ratio:.3f} | {result} |"
        )

    # List every sample in the order taken
    lines += [
        "",
        "These are the samples in the order they were taken.",
        "",
        "| Corner | Cell | Pin | Run | Bench core-s | Load-only core-s | `.lib` load-only core-s |",
        "|---|---|---|---|---|---|---|",
    ]
    for timing in timings:
        samples = zip(timing.bench, timing.load, timing.library_load)
        for index, (bench, load, library) in enumerate(samples, start=1):
            lines.append(
                f"| {timing.corner} | {timing.cell} | {timing.pin} | {index} | {bench:.2f} | {load:.2f} | {library:.2f} |"
            )
    lines += [
        "",
        "You find the deck and log of each run under `build/bench-dc/runs`, in one folder per corner, cell and pin.",
        "",
        f"Simulator: {simulator}.",
        "",
    ]
    return "\n".join(lines)


def run_benchmark(project, sample_path=None, command="unfurl bench-dc", say=announce):
    """Time every input pin of the sample, write the report and return the pins' timings."""
    jobs = project.sample(sample_path)
    commit = commit_text(project.root)
    simulator = simulator_line()
    output = project.root / "build" / "bench-dc"
    runs = fresh_folder(output / "runs")

    timings = []
    for corner, cell in jobs:
        for pin in cell.inputs:
            say(f"bench-dc: {corner.name} {cell.name} {pin.name}: {REPEATS} bench and {REPEATS} load-only runs")
            timing = time_pin(project, corner, cell, pin, runs / corner.name / cell.name / pin.name, say=say)
            say(
                f"bench-dc: {timing.label}: median bench {timing.bench_median:.2f}, median load-only"
                f" {timing.load_median:.2f}, ratio {timing.ratio:.3f}"
            )
            timings.append(timing)

    # Write and print the report before judging
    text = report_text(timings, command, commit, simulator)
    report = output / "report.md"
    report.write_text(text)
    say(f"bench-dc: wrote {report.relative_to(project.root)}")
    say(text)
    over = [timing for timing in timings if not timing.passed]
    if over:
        names = ", ".join(f"{timing.label} ({timing.ratio:.3f})" for timing in over)
        raise BenchmarkError(f"bench to load-only ratio above {RATIO_LIMIT} on {names}")
    return timings
