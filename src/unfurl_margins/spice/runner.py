"""ngspice runner and result cache"""

import hashlib
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path


class SimulationError(RuntimeError):
    """An ngspice run that failed, did not converge or wrote no result."""


# Lines of an ngspice log that void a run
FAILURE_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error\b",
        r"\berror:",
        r"timestep too small",
        r"no convergence",
        r"simulation\(s\) aborted",
        r"doanalyses:",
        r"singular matrix",
        r"gmin stepping failed",
        r"source stepping failed",
        r"unknown (subckt|model|parameter)",
        r"could not find",
        r"can't find",
        r"unable to find definition",
        r"fatal",
        r"is not a valid \w+ instance line",
        r"no such command",
    )
]

INCLUDE_LINE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)(\s+(\S+))?", re.IGNORECASE)

# Batch mode, without any .spiceinit; the cache key carries these too
NGSPICE_FLAGS = ("-b", "-n")

THREADS_OPTION = re.compile(r"\bnum_threads\s*=\s*(\S+)", re.IGNORECASE)


@dataclass
class RunResult:
    """The files that one ngspice run wrote, and its log."""

    deck: Path
    outputs: dict
    log: str
    cached: bool
    core_seconds: float
    key: str = field(default="")


def file_digest(path):
    """Return the sha256 of a file's content.

    Every file is hashed afresh. A digest remembered by modification time and
    size would miss an edit that keeps the size within one tick of the file clock.
    """
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def version_line(version):
    """Return the line of ngspice's version text that names its release."""
    return next((line.strip("* ").strip() for line in version.splitlines() if "ngspice-" in line), version)


def run_batch(executable, deck, timeout, environment=None, where=None):
    """Run batch ngspice on a deck in its own folder and return its log and core-seconds.

    The log is written beside the deck as ngspice.log and judged with the exit
    status, so a failed run raises SimulationError naming the deck, or where
    when it is given.
    """
    deck = Path(deck)
    where = deck if where is None else where
    environment = dict(os.environ if environment is None else environment, OMP_NUM_THREADS="1")
    children_before = os.times()

    # The -n flag keeps out a .spiceinit in HOME, in SPICE_USERINIT_DIR or in
    # the run folder, whose options would move results under the same key.
    try:
        completed = subprocess.run(
            [executable, *NGSPICE_FLAGS, deck.name],
            cwd=deck.parent,
            capture_output=True,
            text=True,
            timeout=timeout,
            env=environment,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{where}: ngspice ran past {timeout} s") from error
    except OSError as error:
        raise SimulationError(f"{where}: {executable} could not be started: {error}") from error
    children_after = os.times()
    core_seconds = (
        children_after.children_user - children_before.children_user
        + children_after.children_system - children_before.children_system
    )
    log = completed.stdout + completed.stderr
    (deck.parent / "ngspice.log").write_text(log)

    # Reject failed or silent runs
    check_log(log, where, completed.returncode)
    return log, core_seconds


def run_private(executable, deck, outputs, timeout, environment=None):
    """Run batch ngspice on a deck in a fresh folder, and copy its log and outputs beside the deck.

    ngspice-45 looks for a relative include in its working folder before the
    including file's folder, and the kit's files include about 105 files by
    relative names such as all.spice. A run folder that held a file of such a
    name would feed it to ngspice unseen by the cache key, so ngspice works in
    a folder that holds only the deck.
    """
    deck = Path(deck)
    private = Path(tempfile.mkdtemp(prefix="ngspice-run-"))
    try:
        shutil.copyfile(deck, private / deck.name)
        try:
            return run_batch(executable, private / deck.name, timeout, environment, where=deck)
        finally:
            for name in ["ngspice.log", *outputs]:
                if (private / name).is_file():
                    shutil.copyfile(private / name, deck.parent / name)
    finally:
        shutil.rmtree(private, ignore_errors=True)


def ngspice_version(executable="ngspice"):
    """Return the version text that the cache key carries."""
    if shutil.which(executable) is None:
        raise SimulationError(f"{executable} is not on PATH")
    completed = subprocess.run(
        [executable, "--version"], capture_output=True, text=True, timeout=60
    )
    text = completed.stdout.strip()
    if completed.returncode != 0 or "ngspice" not in text:
        raise SimulationError(f"{executable} --version gave no version: {completed.stderr.strip()}")
    return text


def spinit_path(prefix):
    """Return the start-up file that ngspice reads even with -n, for an installation under prefix.

    ngspice takes it from SPICE_SCRIPTS, or from the scripts folder of
    SPICE_LIB_DIR, or from the data folder that it was built with. Every run
    passes the folder found here as SPICE_SCRIPTS, so the file that a cache
    key hashes is the file that ngspice reads.
    """
    scripts = os.environ.get("SPICE_SCRIPTS")
    if not scripts:
        data = os.environ.get("SPICE_LIB_DIR") or str(Path(prefix) / "share" / "ngspice")
        scripts = os.path.join(data, "scripts")
    path = Path(scripts) / "spinit"
    if not path.is_file():
        raise SimulationError(f"ngspice's start-up file {path} does not exist")
    return path


def install_prefix(executable="ngspice"):
    """Return the folder that ngspice is installed under."""
    found = shutil.which(executable)
    if found is None:
        raise SimulationError(f"{executable} is not on PATH")
    return Path(found).resolve().parent.parent


def unquote_path(text):
    """Return a path of a deck line without its quotes."""
    if len(text) >= 2 and text[0] == text[-1] and text[0] in "\"'":
        return text[1:-1]
    return text


def _library_section(lines, section, path):
    """Return the lines of one `.lib NAME` ... `.endl` block."""
    inside = False
    body = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
            inside = True
            continue
        if head == ".endl" and inside:
            return body
        if inside:
            body.append(line)
    raise SimulationError(f"section {section} not found in {path}")


class IncludeHasher:
    """Hash decks together with every file that they include."""

    def included_files(self, lines, base, seen=None):
        """List every file that the lines include, depth first."""
        seen = {} if seen is None else seen
        for line in lines:
            match = INCLUDE_LINE.match(line)
            if not match:
                continue
            keyword, target, _, section = match.groups()
            if keyword.lower() == "lib" and section is None:
                continue
            path = (base / unquote_path(target)).resolve()
            if not path.is_file():
                raise SimulationError(f"included file {path} does not exist")
            key = (path, section.lower() if section else None)
            if key in seen:
                continue
            seen[key] = path
            text = path.read_text(errors="replace").splitlines()
            if section:
                text = _library_section(text, section, path)
            self.included_files(text, path.parent, seen)
        return seen

    def digest(self, deck_text, base, version):
        """Return the cache key of a rendered deck."""
        hasher = hashlib.sha256()
        hasher.update(version.encode())
        hasher.update(b"\0deck\0")
        hasher.update(deck_text.encode())
        files = self.included_files(deck_text.splitlines(), base)
        for path in sorted({str(path) for path in files.values()}):
            hasher.update(b"\0file\0" + path.encode() + b"\0")
            hasher.update(file_digest(path).encode())
        return hasher.hexdigest()


class Runner:
    """Run ngspice decks single-threaded, each in its own folder, with a cache."""

    def __init__(self, cache_dir, executable="ngspice", timeout=1800):
        self.cache_dir = Path(cache_dir)
        self.executable = executable
        self.timeout = timeout
        self.version = ngspice_version(executable)
        self.version_line = version_line(self.version)
        self.spinit = spinit_path(install_prefix(executable))
        self.hasher = IncludeHasher()

    def run(self, deck_text, run_dir, outputs, deck_name="deck.sp"):
        """Run one deck in run_dir and return the output files it must write.

        Every file that the deck includes is named by an absolute path, because
        ngspice runs it in a fresh folder. A failed run raises SimulationError
        naming the deck.
        """
        run_dir = Path(run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        deck = run_dir / deck_name
        deck.write_text(deck_text)
        check_threads(deck_text, deck)
        check_absolute(deck_text, deck)
        try:
            spinit = self.spinit.read_text(errors="replace")
            key = self.hasher.digest(deck_text, run_dir, f"{self.version}\0{' '.join(NGSPICE_FLAGS)}\0{spinit}")
        except (SimulationError, OSError) as error:
            raise SimulationError(f"{deck}: {error}") from error

        # Use a cached result where one holds every output
        entry = self.cache_dir / key[:2] / key
        if entry.is_dir() and all((entry / name).is_file() for name in [*outputs, "ngspice.log"]):
            cached = {name: (entry / name).read_text() for name in outputs}
            log = (entry / "ngspice.log").read_text()
            for name, text in cached.items():
                (run_dir / name).write_text(text)
            return RunResult(deck, cached, log, True, 0.0, key)

        # Run ngspice with one thread, in a folder that holds only the deck
        for name in outputs:
            (run_dir / name).unlink(missing_ok=True)
        environment = dict(os.environ, SPICE_SCRIPTS=str(self.spinit.parent))
        log, core_seconds = run_private(self.executable, deck, outputs, self.timeout, environment)
        results = {}
        for name in outputs:
            path = run_dir / name
            if not path.is_file() or path.stat().st_size == 0:
                raise SimulationError(f"{deck}: ngspice wrote no {name}")
            results[name] = path.read_text()

        # Store the result for the next run
        self._store(entry, results, log, deck_text)
        return RunResult(deck, results, log, False, core_seconds, key)

    def _store(self, entry, results, log, deck_text):
        """Write a cache entry under a temporary name, then rename it."""
        entry.parent.mkdir(parents=True, exist_ok=True)
        staging = Path(tempfile.mkdtemp(prefix=".partial-", dir=entry.parent))
        try:
            for name, text in results.items():
                (staging / name).write_text(text)
            (staging / "ngspice.log").write_text(log)
            (staging / "deck.sp").write_text(deck_text)
        except BaseException:
            shutil.rmtree(staging, ignore_errors=True)
            raise

        # Keep an entry that another worker renamed into place first
        try:
            staging.rename(entry)
        except OSError:
            shutil.rmtree(staging, ignore_errors=True)
            if not entry.is_dir():
                raise


def check_absolute(deck_text, deck):
    """Refuse a deck that includes a file by a relative path."""
    for line in deck_text.splitlines():
        match = INCLUDE_LINE.match(line)
        if match and not Path(unquote_path(match.group(2))).is_absolute():
            raise SimulationError(f"{deck}: {line.strip()} names a relative path, but ngspice runs the deck in a fresh folder")


def check_threads(deck_text, deck):
    """Refuse a deck that asks ngspice for more than one thread.

    ngspice takes its thread count from this option ahead of OMP_NUM_THREADS,
    so the environment alone can't hold it to one thread.
    """
    for line in deck_text.splitlines():
        if not line.lstrip().lower().startswith((".option", "option")):
            continue
        for value in THREADS_OPTION.findall(line):
            if value != "1":
                raise SimulationError(f"{deck}: num_threads={value}; every ngspice run uses one thread")


def check_log(log, deck, returncode):
    """Raise SimulationError when the exit status or the log shows a failure.

    Each check catches failures that the other misses. ngspice-45 ends with
    status 0 after an unknown command or a wrdata of an unknown vector, and
    without strict_errorhandling after a sweep that failed to converge.
    """
    if returncode != 0:
        tail = "\n".join(log.strip().splitlines()[-8:])
        raise SimulationError(f"{deck}: ngspice exited with {returncode}\n{tail}")
    for line in log.splitlines():
        for pattern in FAILURE_PATTERNS:
            if pattern.search(line):
                raise SimulationError(f"{deck}: ngspice reported: {line.strip()}")
