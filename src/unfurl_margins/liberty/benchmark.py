"""Liberty parser benchmark"""

import argparse
import gc
import os
import platform
import shlex
import sys
from dataclasses import dataclass
from importlib import metadata
from pathlib import Path
from time import perf_counter, process_time

from .parse import parse_file
from .write import write

MODULE = "unfurl_margins.liberty.benchmark"

# The hd tt file under $PDK_ROOT, the file of the specification's budget
KIT_FILE = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

PROJECT = "unfurl_margins.liberty"
PEER = "liberty-parser"

# numpy, which liberty-parser imports, starts an OpenBLAS thread for each core. Their
# spinning after start-up was counted in the CPU seconds of the next timed step, so
# the benchmark holds numpy to one thread.
THREAD_LIMITS = ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS")

# Exit statuses of the command
PASSED, SLOWER, NOT_MEASURED = 0, 1, 2


class BenchmarkError(RuntimeError):
    """A benchmark that could not measure both parsers."""


@dataclass
class Timing:
    """The seconds that one parser took to parse and write one file."""

    parser: str
    version: str
    parse_seconds: float
    write_seconds: float
    parse_cpu_seconds: float
    write_cpu_seconds: float
    cells: int
    written_characters: int

    @property
    def total_seconds(self):
        return self.parse_seconds + self.write_seconds

    @property
    def total_cpu_seconds(self):
        return self.parse_cpu_seconds + self.write_cpu_seconds


@dataclass
class Run:
    """Both parsers' timings on one file, and the machine they ran on."""

    path: Path
    size: int
    cores: int
    load: float
    threads: int
    project: Timing
    peer: Timing

    @property
    def ratio(self):
        return ratio(self.peer.total_seconds, self.project.total_seconds)

    @property
    def passed(self):
        return passed(self.project, self.peer)


def announce(text):
    """Print a progress line at once, also when make pipes the output."""
    print(text, flush=True)


def kit_file():
    """Return the hd tt file under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchmarkError("PDK_ROOT is not set, so the kit's tt file cannot be found; give the file's path")
    return Path(root) / KIT_FILE


def package_version(name, hint=""):
    """Return the installed version of a package, or fail naming it."""
    try:
        return metadata.version(name)
    except metadata.PackageNotFoundError:
        raise BenchmarkError(f"{name} is not installed in {sys.prefix}{hint}") from None


# Steps of the project's parser
def project_parse(path):
    return parse_file(path)


def project_write(tree):
    return write(tree)


def project_cells(tree):
    return len(tree.groups("cell"))


# Steps of liberty-parser, whose import load_peer has made already
def peer_parse(path):
    from liberty.parser import parse_liberty

    return parse_liberty(Path(path).read_text(encoding="utf-8"))


def peer_write(library):
    return str(library)


def peer_cells(library):
    return len(library.get_groups("cell"))


def load_peer():
    """Import liberty-parser before any clock starts, and return its version."""
    version = package_version(PEER, "; install the bench extra with pip install -e '.[bench]'")
    for name in THREAD_LIMITS:
        os.environ[name] = "1"
    try:
        import liberty.parser  # noqa: F401
    except ImportError as error:
        raise BenchmarkError(f"{PEER} {version} cannot be imported: {error}") from None
    return version


def timed(parser, step, function, argument):
    """Run one step of one parser and return its result, wall seconds and CPU seconds.

    Any exception of the parser fails the run with the parser's name.
    """
    wall, cpu = perf_counter(), process_time()
    try:
        result = function(argument)
    except Exception as error:
        raise BenchmarkError(f"{parser} failed to {step}: {type(error).__name__}: {error}") from error
    wall, cpu = perf_counter() - wall, process_time() - cpu

    # Refuse a step that the clocks did not see
    if wall <= 0.0 or cpu <= 0.0:
        raise BenchmarkError(f"{parser} {step} measured {wall} wall seconds and {cpu} CPU seconds")
    return result, wall, cpu


def time_parser(parser, version, path, parse, write_text, count_cells, say=announce):
    """Parse and write one file with one parser, and return its timing."""
    tree, parse_seconds, parse_cpu_seconds = timed(parser, f"parse {path}", parse, path)
    cells = count_cells(tree)
    say(f"bench-liberty: {parser} parse {parse_seconds:.3f} s (CPU {parse_cpu_seconds:.3f} s), cells {cells}")

    text, write_seconds, write_cpu_seconds = timed(parser, "write the parsed library", write_text, tree)
    if not isinstance(text, str) or not text:
        raise BenchmarkError(f"{parser} wrote no text for {path}")
    say(f"bench-liberty: {parser} write {write_seconds:.3f} s (CPU {write_cpu_seconds:.3f} s), characters {len(text)}")
    return Timing(
        parser, version, parse_seconds, write_seconds, parse_cpu_seconds, write_cpu_seconds, cells, len(text)
    )


def ratio(peer_seconds, project_seconds):
    """Return the peer's seconds over the project's."""
    if project_seconds <= 0.0:
        raise BenchmarkError(f"{PROJECT} measured {project_seconds} seconds, so no ratio can be taken")
    return peer_seconds / project_seconds


def passed(project, peer):
    """Tell whether the project's parser took fewer wall seconds in all than the peer's."""
    return project.total_seconds < peer.total_seconds


def thread_count():
    """Return the number of threads of this process, or None where the system does not tell."""
    tasks = Path("/proc/self/task")
    return len(list(tasks.iterdir())) if tasks.is_dir() else None


def run_benchmark(path, say=announce):
    """Time both parsers on one file, the project's first, and return the run."""
    path = Path(path)
    if not path.is_file():
        raise BenchmarkError(f"{path} does not exist or is not a file")
    peer_version = load_peer()
    project_version = package_version("unfurl-margins")

    # Read the file once so that both parsers read it from the page cache
    size = len(path.read_bytes())
    cores, load, threads = os.cpu_count(), os.getloadavg()[0], thread_count()
    say(f"bench-liberty: {path}, {size} bytes, {cores} cores, load average {load:.2f}, {threads} threads")

    # Time the project's parser, then free its tree
    project = time_parser(PROJECT, project_version, path, project_parse, project_write, project_cells, say)
    gc.collect()

    # Time liberty-parser
    peer = time_parser(PEER, peer_version, path, peer_parse, peer_write, peer_cells, say)
    gc.collect()

    # Refuse parsers that disagree on what the file holds
    if project.cells == 0 or project.cells != peer.cells:
        raise BenchmarkError(f"{path}: {PROJECT} found {project.cells} cells and {PEER} found {peer.cells}")
    return Run(path, size, cores, load, threads, project, peer)


def command_text(argv):
    """Return the command line that ran the benchmark, with the interpreter as you would type it."""
    python = Path(sys.executable)
    if python.is_relative_to(Path.cwd()):
        python = python.relative_to(Path.cwd())
    return shlex.join([str(python), "-m", MODULE, *argv])


def report_text(run, command):
    """Return the Markdown report of one run."""
    project, peer = run.project, run.peer
    result = "passes" if run.passed else "FAILS"
    lines = [
        "# Liberty parser benchmark",
        "",
        f"`{command}` wrote this report.",
        "",
        f"It parsed the file below and wrote it back as text, first with the project's parser `{PROJECT}` and"
        f" then with `{PEER}`, in one Python process. The file was read once"
        " before either parser ran, so both read it from the page cache. Parse time includes reading the file,"
        " and for the project's parser it also includes building its LALR parser from the grammar, which"
        f" happens once in a process. The import of `{PEER}` is not timed. Write time is the making of the whole"
        " text in memory, with no file written. Wall seconds come from `time.perf_counter` and CPU seconds from"
        " `time.process_time`. The benchmark sets OPENBLAS_NUM_THREADS, OMP_NUM_THREADS and MKL_NUM_THREADS"
        f" to 1 before it imports `{PEER}`, which imports numpy, and the table gives the threads of the process"
        " when the timing started.",
        "",
        "| Setting | Value |",
        "|---|---|",
        f"| File | `{run.path}` |",
        f"| Size | {run.size} bytes |",
        f"| Cells | {project.cells} |",
        f"| Python | {platform.python_version()} |",
        f"| {PROJECT} | unfurl-margins {project.version}, lark {package_version('lark')} |",
        f"| {PEER} | {peer.version} |",
        f"| Cores | {run.cores} |",
        f"| Load average at the start | {run.load:.2f} |",
        f"| Threads of the process at the start | {'not known' if run.threads is None else run.threads} |",
        "",
        f"| Step | {PROJECT} s | {PEER} s | Ratio | {PROJECT} CPU s | {PEER} CPU s |",
        "|---|---|---|---|---|---|",
    ]
    steps = [
        ("parse", project.parse_seconds, peer.parse_seconds, project.parse_cpu_seconds, peer.parse_cpu_seconds),
        ("write", project.write_seconds, peer.write_seconds, project.write_cpu_seconds, peer.write_cpu_seconds),
        ("total", project.total_seconds, peer.total_seconds, project.total_cpu_seconds, peer.total_cpu_seconds),
    ]
    for step, own, other, own_cpu, other_cpu in steps:
        lines.append(
            f"| {step} | {own:.3f} | {other:.3f} | {ratio(other, own):.3f} | {own_cpu:.3f} | {other_cpu:.3f} |"
        )
    lines += [
        "",
        f"The ratio is {PEER}'s wall seconds over the project's. The budget asks that the project's parser be the"
        f" faster on the same file in one run, so the total ratio must be above 1. This run {result}.",
        "",
    ]
    return "\n".join(lines)


def build_parser():
    parser = argparse.ArgumentParser(
        prog=f"python -m {MODULE}",
        description="Time the project's Liberty parser and liberty-parser on one file, in one process.",
    )
    parser.add_argument("path", nargs="?", help="Liberty file (default: the hd tt file under $PDK_ROOT)")
    parser.add_argument("--report", help="write a Markdown report of the run to this file")
    return parser


def main(argv=None, say=announce):
    """Run the benchmark and return the exit status."""
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = build_parser().parse_args(argv)
    try:
        run = run_benchmark(Path(arguments.path) if arguments.path else kit_file(), say)

        # Print the totals and write the report before judging
        say(
            f"bench-liberty: total {PROJECT} {run.project.total_seconds:.3f} s,"
            f" {PEER} {run.peer.total_seconds:.3f} s, ratio {run.ratio:.3f}"
        )
        if arguments.report:
            report = Path(arguments.report)
            report.parent.mkdir(parents=True, exist_ok=True)
            report.write_text(report_text(run, command_text(argv)))
            say(f"bench-liberty: wrote {report}")
    except (BenchmarkError, OSError) as error:
        print(f"bench-liberty: FAIL: {error}", file=sys.stderr, flush=True)
        return NOT_MEASURED

    # Judge the totals
    if not run.passed:
        say(
            f"bench-liberty: FAIL: {PROJECT} took {run.project.total_seconds:.3f} s, not less than"
            f" {PEER}'s {run.peer.total_seconds:.3f} s"
        )
        return SLOWER
    say(f"bench-liberty: pass: {PROJECT} is {run.ratio:.3f} times as fast as {PEER}")
    return PASSED


if __name__ == "__main__":
    sys.exit(main())
