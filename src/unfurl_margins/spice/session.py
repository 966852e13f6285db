"""ngspice sessions and their cache"""

import json
import os
import select
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .runner import (
    IncludeHasher,
    SimulationError,
    check_absolute,
    check_threads,
    file_digest,
    install_prefix,
    ngspice_version,
    spinit_path,
    version_line,
)

# Settings that every session gives ngspice after loading its circuit
SESSION_SETUP = ("set wr_singlescale", "set numdgt=12")

# Seconds that one step may take before the session is given up as hung
STEP_TIMEOUT = 1800

SOURCE_ROOT = Path(__file__).resolve().parents[2]


def shared_library_path(executable="ngspice"):
    """Return the libngspice installed beside the ngspice executable."""
    found = shutil.which(executable)
    if found is None:
        raise SimulationError(f"{executable} is not on PATH")
    path = Path(found).resolve().parent.parent / "lib" / "libngspice.so.0"
    if not path.is_file():
        raise SimulationError(f"no shared ngspice library beside {found}: {path} does not exist")
    return path


class LiveSession:
    """One worker process that holds one libngspice session.

    The worker starts in a fresh folder with HOME set to an empty one. Results
    come back as text and are copied to the run folder by the caller. An
    exception or interrupt during the start or a step kills the worker at once,
    because a worker in the middle of a step, or blocked on an answer that
    nobody reads, would not read a quit.
    """

    def __init__(self, library, where, spinit):
        self.root = Path(tempfile.mkdtemp(prefix="ngspice-session-"))
        work, home = self.root / "work", self.root / "home"
        work.mkdir()
        home.mkdir()
        self.work = work

        # Give the worker an empty .spiceinit. libngspice-45 reads the one in its
        # working folder, or failing that the one in the home folder of the
        # account database, whatever HOME says.
        (work / ".spiceinit").write_text("")
        environment = dict(os.environ, HOME=str(home), OMP_NUM_THREADS="1", SPICE_SCRIPTS=str(Path(spinit).parent))
        environment.pop("SPICE_USERINIT_DIR", None)
        environment["PYTHONPATH"] = os.pathsep.join(
            [str(SOURCE_ROOT), *filter(None, [os.environ.get("PYTHONPATH")])]
        )
        self.errors = open(self.root / "worker.err", "w+")
        self.before = os.times()
        self.process = subprocess.Popen(
            [sys.executable, "-m", "unfurl_margins.spice.worker", str(library), str(os.getpid())],
            cwd=work,
            env=environment,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=self.errors,
            text=True,
        )
        self.core_seconds = 0.0
        self.closed = False
        self.log = []

        # Kill the worker when its start fails or is interrupted
        try:
            self._answer(where)
        except BaseException:
            self.close(kill=True)
            raise

    @property
    def pid(self):
        """Return the process id of the worker."""
        return self.process.pid

    def _answer(self, where):
        """Read one reply, failing on a crash, a time-out or a refusal."""
        ready, _, _ = select.select([self.process.stdout], [], [], STEP_TIMEOUT)
        if not ready:
            self.close(kill=True)
            raise SimulationError(f"{where}: ngspice session gave no answer in {STEP_TIMEOUT} s")
        line = self.process.stdout.readline()
        if not line:
            status = self.process.wait()
            tail = self.stderr_tail()
            self.close()
            raise SimulationError(f"{where}: ngspice session ended with status {status}\n{tail}")
        try:
            answer = json.loads(line)
            self.log.append(str(answer["log"]))
        except (ValueError, KeyError, TypeError) as error:
            self.close(kill=True)
            raise SimulationError(f"{where}: ngspice session gave an unreadable answer ({error}): {line.strip()[:200]}")
        if not answer.get("ok"):
            self.close()
            raise SimulationError(str(answer.get("error", f"{where}: ngspice session failed without a message")))
        return answer

    def stderr_tail(self):
        self.errors.flush()
        return "\n".join((self.root / "worker.err").read_text(errors="replace").strip().splitlines()[-8:])

    def step(self, commands, outputs, where):
        """Run commands in the session and return the files named in outputs."""
        request = {"op": "run", "commands": list(commands), "outputs": list(outputs), "where": where}

        # Let a worker that has died be found by its exit status below
        try:
            self.process.stdin.write(json.dumps(request) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass

        # Kill the worker when the step fails or is interrupted
        try:
            return self._answer(where).get("outputs", {})
        except BaseException:
            self.close(kill=True)
            raise

    def close(self, kill=False):
        """End the worker, count its core-seconds and remove its folders.

        A worker is asked to quit and given 60 s, unless kill is true, when it
        is killed at once.
        """
        if self.closed:
            return
        self.closed = True
        if kill and self.process.poll() is None:
            self.process.kill()
            self.process.wait()
            print(f"session: killed ngspice worker {self.process.pid}", file=sys.stderr)
        if self.process.poll() is None:
            try:
                self.process.stdin.write(json.dumps({"op": "quit"}) + "\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        after = os.times()
        self.core_seconds = (
            after.children_user - self.before.children_user + after.children_system - self.before.children_system
        )
        for stream in (self.process.stdin, self.process.stdout):
            if stream is not None and not stream.closed:
                try:
                    stream.close()
                except OSError:
                    pass
        self.errors.close()
        shutil.rmtree(self.root, ignore_errors=True)


class PinSession:
    """Steps of one circuit in one session, answered from the cache where it can.

    A cache entry holds every step of an earlier session in order. A step is
    answered from it only while this session has asked for the same steps in
    the same order. At the first other step a live session starts, runs the
    steps taken so far again, so that its state matches, and goes on. Its
    steps then replace the entry.
    """

    def __init__(self, sessions, circuit_text, run_dir, deck_name, settings):
        self.sessions = sessions
        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.deck = self.run_dir / deck_name
        if any(character.isspace() for character in deck_name):
            raise SimulationError(f"{self.deck}: ngspice's source command takes no deck name with spaces")
        self.deck.write_text(circuit_text)
        check_threads(circuit_text, self.deck)
        check_absolute(circuit_text, self.deck)
        try:
            self.key = sessions.key(circuit_text, self.run_dir, settings)
        except (SimulationError, OSError) as error:
            raise SimulationError(f"{self.deck}: {error}") from error
        self.entry = sessions.cache_dir / self.key[:2] / f"{self.key}.json"
        self.cached = self._read_entry()
        self.steps = []
        self.live = None
        self.core_seconds = 0.0
        self.log_path = self.run_dir / "ngspice.log"
        self.log_path.write_text("")

    def _read_entry(self):
        """Return the steps of a cache entry, or None when there is none to use."""
        if not self.entry.is_file():
            return None
        try:
            steps = json.loads(self.entry.read_text())["steps"]
            for step in steps:
                if not (
                    isinstance(step["commands"], list)
                    and isinstance(step["outputs"], dict)
                    and all(isinstance(text, str) for text in step["outputs"].values())
                    and isinstance(step["log"], str)
                ):
                    raise ValueError("a step of the wrong shape")
        except (OSError, ValueError, KeyError, TypeError) as error:
            # Run afresh, and let the new entry replace the unreadable one
            print(f"session: cache entry {self.entry} is unreadable ({error}), running ngspice", file=sys.stderr)
            return None
        return steps

    def _go_live(self, label):
        """Start a live session and run again the steps taken so far.

        ngspice-45 looks for a relative include in the folder of the deck that
        it sources before the including file's folder, so a file of a name that
        the kit includes, such as all.spice, in the run folder would reach it.
        The worker therefore sources a copy of the deck in its own fresh folder,
        which is its working folder, by the deck's name alone.
        """
        self.live = LiveSession(self.sessions.library, f"{self.deck}: {label}", self.sessions.spinit)
        self._write_log("start-up", "\n".join(self.live.log))
        shutil.copyfile(self.deck, self.live.work / self.deck.name)
        self._live_step([f"source {self.deck.name}", *SESSION_SETUP], [], "load", "load")
        for step in self.steps:
            self._live_step(step["commands"], list(step["outputs"]), step["label"], f"{step['label']} again")

    def _live_step(self, commands, outputs, label, log_label):
        """Run one step live and log it, also when it fails."""
        start = len(self.live.log)
        try:
            files = self.live.step(commands, outputs, f"{self.deck}: {label}")
        finally:
            log = "\n".join(self.live.log[start:])
            self._write_log(log_label, log)
        return files, log

    def run(self, commands, outputs, label):
        """Run one step and copy its files to the run folder."""
        commands, outputs = list(commands), list(outputs)
        index = len(self.steps)
        entry = None
        if self.live is None and self.cached is not None and index < len(self.cached):
            entry = self.cached[index]
            if entry["commands"] != commands or sorted(entry["outputs"]) != sorted(outputs):
                entry = None
        if entry is not None:
            files, log = {name: entry["outputs"][name] for name in outputs}, entry["log"]
            self._write_log(label, log)
        else:
            if self.live is None:
                self._go_live(label)
            files, log = self._live_step(commands, outputs, label, label)

        self.steps.append({"label": label, "commands": commands, "outputs": files, "log": log})
        for name, text in files.items():
            (self.run_dir / name).write_text(text)
        return files

    def _write_log(self, label, log):
        with self.log_path.open("a") as stream:
            stream.write(f"* step {label}\n{log}\n")

    def close(self, keep):
        """End the live session, and store its steps when keep is true.

        A session that is not kept ended with an exception or an interrupt, so
        its worker is killed rather than asked to quit.
        """
        if self.live is None:
            return
        self.live.close(kill=not keep)
        self.core_seconds = self.live.core_seconds
        if keep:
            self._store()

    def _store(self):
        """Write the entry under a temporary name, then rename it over any older one.

        An older entry of the same key holds steps that this session did not
        take, so the newer one replaces it.
        """
        self.entry.parent.mkdir(parents=True, exist_ok=True)
        text = json.dumps({"deck": self.deck.read_text(), "steps": self.steps}, indent=1) + "\n"
        handle, staging = tempfile.mkstemp(prefix=".partial-", dir=self.entry.parent)
        try:
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            os.replace(staging, self.entry)
        except BaseException:
            Path(staging).unlink(missing_ok=True)
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        self.close(keep=kind is None)
        return False


class Sessions:
    """Open cached ngspice sessions, one worker process each."""

    def __init__(self, cache_dir, executable="ngspice", library=None):
        self.cache_dir = Path(cache_dir)
        self.version = ngspice_version(executable)
        self.version_line = version_line(self.version)
        self.library = Path(library) if library is not None else shared_library_path(executable)
        if not self.library.is_file():
            raise SimulationError(f"shared ngspice library {self.library} does not exist")
        self.library_digest = file_digest(self.library)
        self.spinit = spinit_path(install_prefix(executable))
        self.hasher = IncludeHasher()

    def key(self, circuit_text, base, settings):
        """Return the cache key of a circuit, its settings and this ngspice."""
        material = json.dumps(
            {
                "version": self.version,
                "library": self.library_digest,
                "spinit": self.spinit.read_text(errors="replace"),
                "setup": SESSION_SETUP,
                "settings": settings,
            },
            sort_keys=True,
        )
        return self.hasher.digest(circuit_text, base, material)

    def open(self, circuit_text, run_dir, deck_name, settings):
        """Return a session of one circuit whose cache key carries settings."""
        return PinSession(self, circuit_text, run_dir, deck_name, settings)
