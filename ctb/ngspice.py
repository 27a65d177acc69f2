"""ngspice in our own process through libngspice, with every error raised."""

import ctypes
import ctypes.util
import re
from pathlib import Path

import numpy as np

LIBRARY_NAMES = ("/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so")

# A transient op is ngspice's fallback after a failed operating point, and it can leave
# nodes floating, so it counts as a failure here.
ERROR = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error"
    r"|timestep too small|no such command|is not a valid .* line|^undefined parameter"
    r"|unable to open|cannot open|could not find|no such (device|vector)|unknown subckt"
    r"|^too (few|many) parameters|no convergence|transient op", re.I)


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_BackgroundRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    for name in LIBRARY_NAMES:
        if Path(name).exists():
            return name
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise SpiceError("libngspice was not found")
    return found


def checked(name, data):
    """A vector's values as floats, refusing an empty or non-finite one."""
    if data is None:
        raise SpiceError(f"ngspice has no vector {name}")
    try:
        values = np.array(data, dtype=float).ravel()
    except (TypeError, ValueError):
        raise SpiceError(f"vector {name} holds something that is no number: {data!r}") from None
    if values.size == 0:
        raise SpiceError(f"vector {name} is empty")
    if not np.all(np.isfinite(values)):
        raise SpiceError(f"vector {name} is not finite: {values[~np.isfinite(values)][0]}")
    return values


class Session:
    """The one ngspice of this process. libngspice holds global state, so there is only one.

    libngspice reads no start-up file from SPICE_USERINIT_DIR, and we leave it that way. The one
    that signoff writes selects ngbehavior=hsa, under which every DC-sweep point of the buffer
    falls back to gmin stepping and an input sweep takes minutes instead of seconds.
    """

    _instance = None

    def __new__(cls, log=None):
        if cls._instance is None:
            cls._instance = super().__new__(cls)
            cls._instance._start()
        cls._instance.log = Path(log) if log else None
        if cls._instance.log:
            cls._instance.log.write_text("")
        return cls._instance

    def _start(self):
        self.lines = []
        self.exited = None
        self.loaded = False
        self.log = None
        self.library = ctypes.CDLL(library_path())
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p

        # Keep the callbacks referenced, or ctypes frees them under ngspice
        self._callbacks = (_SendChar(self._take_line), _SendStat(lambda *_: 0),
                           _ControlledExit(self._take_exit), _BackgroundRunning(lambda *_: 0))
        send_char, send_stat, controlled_exit, running = self._callbacks
        self.library.ngSpice_Init(send_char, send_stat, controlled_exit, None, None, running, None)
        self.command("set num_threads=1")

    def _take_line(self, text, _id, _user):
        line = text.decode(errors="replace")
        for stream in ("stdout ", "stderr "):
            if line.startswith(stream):
                line = line[len(stream):]
        self.lines.append(line)
        if self.log:
            with open(self.log, "a") as handle:
                handle.write(line + "\n")
        return 0

    def _take_exit(self, status, _unload, _quit, _id, _user):
        self.exited = status
        return 0

    def _check(self, what, start, status):
        errors = [line.strip() for line in self.lines[start:] if ERROR.search(line)]
        if self.exited is not None:
            reason = f": {errors[0]}" if errors else ""
            raise SpiceError(f"ngspice quit (status {self.exited}) during {what}{reason}")
        if errors or status:
            reason = errors[0] if errors else f"return code {status}"
            raise SpiceError(f"ngspice failed on '{what}': {reason}")

    def command(self, text):
        if self.exited is not None:
            raise SpiceError(f"ngspice has quit (status {self.exited})")
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        self._check(text, start, status)

    def analysis(self, text):
        """Run one analysis, make sure that it left a new plot, and return its temperature."""
        before = self.library.ngSpice_CurPlot()
        start = len(self.lines)
        self.command(text)
        if self.library.ngSpice_CurPlot() == before:
            raise SpiceError(f"'{text}' left no new plot")
        temperatures = re.findall(r"Doing analysis at TEMP = (\S+)", "\n".join(self.lines[start:]))
        if not temperatures:
            raise SpiceError(f"'{text}' did not report its temperature")
        return float(temperatures[-1])

    def load(self, deck):
        """Parse a deck as the current circuit, dropping the one before."""
        if self.exited is not None:
            raise SpiceError(f"ngspice has quit (status {self.exited})")
        if self.loaded:
            self.command("remcirc")
        lines = [line.encode() for line in deck.splitlines()] + [None]
        array = (ctypes.c_char_p * len(lines))(*lines)
        start = len(self.lines)
        status = self.library.ngSpice_Circ(array)
        self._check("loading the deck", start, status)
        self.loaded = True

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            return checked(name, None)
        vector = info.contents
        if not vector.real:
            raise SpiceError(f"vector {name} is not real")
        return checked(name, np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()
                       if vector.length > 0 else [])

    def value(self, name):
        values = self.vector(name)
        if values.size != 1:
            raise SpiceError(f"vector {name} holds {values.size} values where one was expected")
        return float(values[0])

