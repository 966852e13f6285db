"""Fuzz runs and their report"""

import contextlib
import functools
import json
import random
import re
import shutil
import subprocess
import sysconfig
import tempfile
import traceback
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from time import perf_counter

from . import FuzzError
from .mutate import inputs

PACKAGE = Path(__file__).resolve().parents[1]
HARNESS = Path(__file__).resolve().parent

# Folders that a frame's file is named from, the most specific first
PLACES = tuple(
    Path(folder).resolve()
    for folder in (sysconfig.get_paths()["purelib"], sysconfig.get_paths()["platlib"], sysconfig.get_paths()["stdlib"])
) + (PACKAGE.parent.parent,)

# A progress line after every so many inputs of a reader
PROGRESS_INPUTS = 2500

# Longest message that the report quotes
MESSAGE_CHARACTERS = 100


class _Sink:
    """Swallow what a reader prints, such as the lines that write_reports gives."""

    def write(self, text):
        return len(text)

    def flush(self):
        pass


@dataclass
class Crash:
    """One distinct crash of a reader, by exception type and the line that raised it, with its shortest input."""

    reader: str
    kind: str
    where: str
    deepest: str
    message: str
    description: str
    seed: str
    data: bytes
    error: BaseException
    count: int = 1
    example: Path | None = None

    @property
    def trace(self):
        return "".join(traceback.format_exception(self.error))


@dataclass
class Tally:
    """The outcomes of one reader's inputs."""

    reader: object
    inputs: int = 0
    refused: int = 0
    accepted: int = 0
    crashed: int = 0
    seconds: float = 0.0
    crashes: dict = field(default_factory=dict)

    def record(self, crash):
        """Count a crash under its key, keeping the shorter of two inputs and the earlier of two of one length."""
        key = (crash.kind, crash.where)
        known = self.crashes.get(key)
        if known is None:
            self.crashes[key] = crash
            return
        known.count += 1
        if len(crash.data) < len(known.data):
            crash.count = known.count
            self.crashes[key] = crash


# Arguments


def parse_count(text):
    """Read the inputs of each reader, a whole number of one or more."""
    text = str(text).strip()
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise FuzzError(f"count {text!r} is not a whole number of one or more")
    return int(text)


def parse_seed(text):
    """Read the seed, a whole number of zero or more."""
    text = str(text).strip()
    if not re.fullmatch(r"[0-9]+", text):
        raise FuzzError(f"seed {text!r} is not a whole number of zero or more")
    return int(text)


def select(readers, names):
    """Return the readers of the given names in the order given, or every reader for none."""
    if not names:
        return list(readers)
    known = {reader.name: reader for reader in readers}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise FuzzError(f"no reader {', '.join(unknown)}; known: {', '.join(known)}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise FuzzError(f"reader {', '.join(repeated)} is given more than once")
    return [known[name] for name in names]


def stream(seed, name):
    """Return the random stream of one reader, drawn from the seed and the reader's name alone.

    random.Random hashes a text seed with SHA-512, so the stream is the same in
    every process, where hash() of a text is salted per process.
    """
    return random.Random(f"{seed}/{name}")


def commit_of(root):
    """Name the commit of the checkout, and say when its files differ from it."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "-C", str(root), "status", "--porcelain"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise FuzzError(f"git can't name the commit of {root} ({error})") from error
    commit = head.stdout.strip()
    return f"{commit} with uncommitted changes" if status.stdout.strip() else commit


# Outcomes


def _inside(path, folder):
    try:
        path.relative_to(folder)
    except ValueError:
        return False
    return True


@functools.cache
def _resolved(filename):
    return Path(filename).resolve()


def _frames(error):
    # List the traceback as (file, function, line), outermost first
    return [(_resolved(frame.f_code.co_filename), frame.f_code.co_name, line) for frame, line in traceback.walk_tb(error.__traceback__)]


def place(frame):
    """Name a frame as file:line, the file relative to its library or to the checkout."""
    path, _, line = frame
    for folder in PLACES:
        if _inside(path, folder):
            return f"{path.relative_to(folder).as_posix()}:{line}"
    return f"{path}:{line}"


def raised_at(frames, recursion=False):
    """Return the frame of a traceback that a crash is keyed by.

    It is the innermost frame of the product, outside this harness, or of the
    caller's code where no product frame stands. A recursion is keyed by its
    entry, the outermost such frame whose function comes again deeper down,
    so that one recursion gives one key at whatever depth it stopped.
    """
    product = [frame for frame in frames if _inside(frame[0], PACKAGE) and not _inside(frame[0], HARNESS)]
    candidates = product or [frame for frame in frames if not _inside(frame[0], HARNESS)] or frames
    if recursion:
        calls = Counter((path, name) for path, name, _ in candidates)
        for frame in candidates:
            if calls[frame[:2]] > 1:
                return frame
    return candidates[-1]


def kind_of(error):
    kind = type(error)
    return kind.__qualname__ if kind.__module__ == "builtins" else f"{kind.__module__}.{kind.__qualname__}"


def message_of(error):
    text = " ".join(str(error).split())
    return text if len(text) <= MESSAGE_CHARACTERS else text[: MESSAGE_CHARACTERS - 3] + "..."


def attempt(case, folder, seed, refusal):
    """Run a reader once and return its outcome, refused, accepted or crashed, with the error of a crash."""
    sink = _Sink()
    with contextlib.redirect_stdout(sink), contextlib.redirect_stderr(sink):
        try:
            case.call(folder, seed)
        except refusal:
            return "refused", None
        except Exception as error:
            return "crashed", error
    return "accepted", None


def write_inputs(folder, case, mutated, data):
    """Write every seed of a case, the mutated one with the given bytes."""
    for seed in case.seeds:
        (folder / seed.path).write_bytes(data if seed.path == mutated.path else seed.data)


def prepare(reader, root, folder):
    """Read a reader's real inputs and lay out its folder."""
    try:
        case = reader.prepare(Path(root))
    except FuzzError as error:
        raise FuzzError(f"{reader.name}: {error}") from error
    except (OSError, ValueError, RuntimeError) as error:
        raise FuzzError(f"{reader.name}: its real inputs can't be read ({kind_of(error)}: {message_of(error)})") from error
    if not case.seeds:
        raise FuzzError(f"{reader.name}: no real input")
    folder.mkdir(parents=True, exist_ok=True)
    for relative, data in case.fixed.items():
        (folder / relative).parent.mkdir(parents=True, exist_ok=True)
        (folder / relative).write_bytes(data)
    for seed in case.seeds:
        (folder / seed.path).parent.mkdir(parents=True, exist_ok=True)
    return case


def baseline(reader, case, folder):
    """Fail unless the reader accepts each of its real inputs, so that its mutations can be judged."""
    for seed in case.seeds:
        write_inputs(folder, case, seed, seed.data)
        outcome, error = attempt(case, folder, seed, reader.refusal)
        if outcome != "accepted":
            found = f"{kind_of(error)}: {message_of(error)}" if error else "refused"
            raise FuzzError(f"{reader.name}: its real input {seed.path} is not accepted ({found})")


def fuzz_reader(reader, seed, count, root, folder, announce=print):
    """Run one reader on count mutations of its real inputs and return its tally."""
    case = prepare(reader, root, folder)
    baseline(reader, case, folder)
    names = ", ".join(item.path for item in case.seeds)
    announce(f"fuzz: {reader.name}: {count} inputs from {names}")
    tally = Tally(reader)
    start = perf_counter()
    for mutated, data, description in inputs(stream(seed, reader.name), case.seeds, count):
        write_inputs(folder, case, mutated, data)
        outcome, error = attempt(case, folder, mutated, reader.refusal)
        tally.inputs += 1

        # Count the outcome, keying a crash by its type and raising line
        if outcome == "refused":
            tally.refused += 1
        elif outcome == "accepted":
            tally.accepted += 1
        else:
            tally.crashed += 1
            frames = _frames(error)
            tally.record(
                Crash(
                    reader.name,
                    kind_of(error),
                    place(raised_at(frames, isinstance(error, RecursionError))),
                    place(frames[-1]),
                    message_of(error),
                    description,
                    mutated.path,
                    data,
                    error,
                )
            )
        if tally.inputs % PROGRESS_INPUTS == 0 and tally.inputs < count:
            announce(f"fuzz: {reader.name}: {tally.inputs} of {count} inputs, {tally.crashed} crashed")
    tally.seconds = perf_counter() - start
    announce(
        f"fuzz: {reader.name}: {tally.refused} refused, {tally.accepted} accepted, {tally.crashed} crashed"
        f" ({len(tally.crashes)} distinct) in {tally.seconds:.1f} s"
    )
    return tally


# Examples and report


def save_examples(tallies, examples):
    """Save each distinct crash's input and traceback under examples/READER/NUMBER-TYPE, replacing older ones."""
    for tally in tallies:
        folder = Path(examples) / tally.reader.name
        shutil.rmtree(folder, ignore_errors=True)
        for number, crash in enumerate(tally.crashes.values(), 1):
            crash.example = folder / f"{number}-{crash.kind}"
            crash.example.mkdir(parents=True)
            (crash.example / Path(crash.seed).name).write_bytes(crash.data)
            record = {
                "reader": crash.reader,
                "input": crash.seed,
                "exception": crash.kind,
                "raised_at": crash.where,
                "deepest_frame": crash.deepest,
                "message": crash.message,
                "mutation": crash.description,
                "inputs": crash.count,
                "traceback": crash.trace,
            }
            (crash.example / "crash.json").write_text(json.dumps(record, indent=1) + "\n")


def _cell(text):
    # Keep a table cell on one line and its bars out of the table
    return " ".join(str(text).split()).replace("|", "\\|").replace("`", "'")


def _shown_path(path, root):
    path = Path(path)
    return path.relative_to(root).as_posix() if _inside(path.resolve(), Path(root).resolve()) else str(path)


def report_text(tallies, seed, count, commit, command, root):
    """Return the Markdown report of a run."""
    crashed = sum(tally.crashed for tally in tallies)
    distinct = sum(len(tally.crashes) for tally in tallies)
    lines = ["# Reader fuzz", ""]
    lines.append(f"`{command}` wrote this report on commit {commit}, with seed {seed} and {count} inputs per reader.")
    lines += [
        "",
        "Each input is a seeded mutation of one of the reader's real inputs, written into a temporary folder"
        " and read as the product reads it. A reader refused an input when it raised its own error type,"
        " accepted it when it returned, and crashed on it when it raised any other exception."
        " Each reader draws its inputs from `random.Random` seeded with the seed and the reader's name,"
        " so the same seed gives the same inputs and one reader's inputs do not depend on another's."
        " Seconds are wall seconds of the inputs in one process.",
        "",
        "| Reader | Source | Refusal | Inputs | Refused | Accepted | Crashed | Distinct crashes | Seconds |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for tally in tallies:
        refusal = ", ".join(kind.__name__ for kind in tally.reader.refusal)
        lines.append(
            f"| {tally.reader.name} | {tally.reader.source} | {refusal} | {tally.inputs} | {tally.refused} |"
            f" {tally.accepted} | {tally.crashed} | {len(tally.crashes)} | {tally.seconds:.1f} |"
        )
    lines.append(
        f"| all | | | {sum(tally.inputs for tally in tallies)} | {sum(tally.refused for tally in tallies)} |"
        f" {sum(tally.accepted for tally in tallies)} | {crashed} | {distinct} | {sum(tally.seconds for tally in tallies):.1f} |"
    )

    # List each distinct crash
    lines += ["", "## Crashes", ""]
    if not distinct:
        lines.append("No reader crashed.")
        return "\n".join(lines) + "\n"
    lines.append(
        "Each row is one distinct crash, by reader, exception type and the product line that raised it, with the"
        " number of inputs that gave it. The deepest frame is where the exception began, and the mutation"
        " describes the shortest input that gave it. That input and its traceback are saved in the example folder,"
        " and `unfurl fuzz --replay FOLDER` runs the reader on it again."
    )
    lines += [
        "",
        "| Reader | Exception | Raised at | Deepest frame | Inputs | Message | Mutation | Example |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for tally in tallies:
        for crash in tally.crashes.values():
            example = _shown_path(crash.example, root) if crash.example else ""
            lines.append(
                f"| {crash.reader} | {crash.kind} | {crash.where} | {crash.deepest} | {crash.count} |"
                f" {_cell(crash.message)} | {_cell(crash.description)} in {crash.seed} | {example} |"
            )
    return "\n".join(lines) + "\n"


def run(readers, root, names, seed, count, report, examples, commit, command, announce=print):
    """Fuzz the named readers, write the report and the crash examples, and return 1 when any reader crashed."""
    seed, count = parse_seed(seed), parse_count(count)
    chosen = select(readers, names)
    report, examples = Path(report), Path(examples)

    # Run each reader in its own folder of a temporary one
    tallies = []
    with tempfile.TemporaryDirectory(prefix="unfurl-fuzz-") as scratch:
        for reader in chosen:
            tallies.append(fuzz_reader(reader, seed, count, root, Path(scratch) / reader.name, announce))

    # Save the examples, then the report that names them
    save_examples(tallies, examples)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(tallies, seed, count, commit, command, root))
    total = sum(tally.inputs for tally in tallies)
    crashed = sum(tally.crashed for tally in tallies)
    distinct = sum(len(tally.crashes) for tally in tallies)
    crashing = sum(1 for tally in tallies if tally.crashed)
    announce(f"fuzz: wrote {report}")
    if crashed:
        announce(
            f"fuzz: FAIL {crashed} of {total} inputs crashed {crashing} of {len(tallies)} readers,"
            f" with {distinct} distinct crashes saved under {examples}"
        )
        return 1
    announce(f"fuzz: no crash in {total} inputs of {len(tallies)} readers")
    return 0


def replay(readers, root, example, announce=print):
    """Run a reader again on a saved crash example and return 1 when it still crashes."""
    example = Path(example)
    try:
        record = json.loads((example / "crash.json").read_text())
        name, relative = record["reader"], record["input"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FuzzError(f"{example}: not a crash example ({error})") from error
    (reader,) = select(readers, [name])
    with tempfile.TemporaryDirectory(prefix="unfurl-fuzz-") as scratch:
        folder = Path(scratch) / reader.name
        case = prepare(reader, root, folder)
        seeds = [seed for seed in case.seeds if seed.path == relative]
        if not seeds:
            raise FuzzError(f"{example}: {reader.name} has no input {relative}")
        path = example / Path(relative).name
        if not path.is_file():
            raise FuzzError(f"{path} does not exist")
        write_inputs(folder, case, seeds[0], path.read_bytes())
        outcome, error = attempt(case, folder, seeds[0], reader.refusal)
    if outcome != "crashed":
        announce(f"fuzz: {reader.name} {outcome} {path}")
        return 0
    frames = _frames(error)
    announce("".join(traceback.format_exception(error)).rstrip())
    announce(f"fuzz: FAIL {reader.name} crashed on {path} with {kind_of(error)} at {place(raised_at(frames, isinstance(error, RecursionError)))}")
    return 1
