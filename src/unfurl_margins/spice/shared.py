"""Shared ngspice binding"""

import ctypes

from .runner import SimulationError, check_log

# Callback types of sharedspice.h
SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)

# ngspice tags each line that it hands to the caller with its stream
STREAM_TAGS = ("stdout ", "stderr ")


class Ngspice:
    """The ngspice shared library, loaded once into this process.

    libngspice keeps its state in globals, so a process holds one session.
    ngSpice_nospiceinit() is never called, because it crashes ngspice-45 when
    called before ngSpice_Init() as its header asks (design review, third
    round, F5). The caller keeps any other .spiceinit out by starting the
    process in a folder that holds an empty one.
    """

    def __init__(self, library):
        try:
            self.library = ctypes.CDLL(str(library))
        except OSError as error:
            raise SimulationError(f"{library} could not be loaded: {error}") from error
        self.lines = []
        self.exit_status = None

        # Keep the callbacks alive for as long as ngspice may call them
        self.callbacks = (
            SEND_CHAR(self._send_char),
            SEND_STAT(self._send_stat),
            CONTROLLED_EXIT(self._controlled_exit),
        )
        self.library.ngSpice_Init.argtypes = [
            SEND_CHAR, SEND_STAT, CONTROLLED_EXIT, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p
        ]
        self.library.ngSpice_Init.restype = ctypes.c_int
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.restype = ctypes.c_int
        status = self.library.ngSpice_Init(*self.callbacks, None, None, None, None)
        if status != 0:
            raise SimulationError(f"{library}: ngSpice_Init returned {status}")

    def _send_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for tag in STREAM_TAGS:
            if line.startswith(tag):
                line = line[len(tag):]
                break
        self.lines.append(line)
        return 0

    def _send_stat(self, text, ident, user):
        return 0

    def _controlled_exit(self, status, unload, on_quit, ident, user):
        self.exit_status = (status, bool(on_quit))
        return 0

    def command(self, text, where):
        """Run one command and return its log, failing on any sign of an error.

        ngSpice_Command returns 0 after a sweep that failed, so the log is
        judged by the patterns that judge a batch run.
        """
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        log = "\n".join(self.lines[start:])
        if self.exit_status is not None:
            raise SimulationError(f"{where}: ngspice asked to exit with status {self.exit_status[0]} at {text!r}\n{log}")
        if status != 0:
            raise SimulationError(f"{where}: ngspice returned {status} for {text!r}\n{log}")
        check_log(log, where, 0)
        return log
