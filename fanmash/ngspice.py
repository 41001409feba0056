"""One ngspice session through the shared library."""

import ctypes
import ctypes.util
import os
import sys

import numpy as np

_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int,
                         ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int),
                ("flags", ctypes.c_short), ("real", ctypes.POINTER(ctypes.c_double)),
                ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


class SimulationError(RuntimeError):
    pass


class Session:
    """Loads a deck once and runs analyses on it, keeping its mismatch draw."""

    def __init__(self, log=None):
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self._lib = ctypes.CDLL(name)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lines = []
        self.errors = []
        self._log = log
        self._exited = False
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *a: 0),
                           _EXIT(self._exit), _DATA(lambda *a: 0), _INIT(lambda *a: 0),
                           _RUNNING(lambda *a: 0))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                               None, None, None, None)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self._log:
            self._log.write(line + "\n")
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            self.errors.append(line)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self._exited = True
        return 0

    def command(self, text):
        before = len(self.errors)
        if self._lib.ngSpice_Command(text.encode()) != 0 or self._exited:
            raise SimulationError(f"ngspice refused: {text}")
        if len(self.errors) > before:
            raise SimulationError(f"{text}: {self.errors[before]}")

    def load(self, path):
        self.command("set num_threads=1")
        self.command("set ngbehavior=hsa")
        self.command("set ng_nomodcheck")
        self.command(f"source {path}")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"no vector {name}")
        length = info.contents.length
        return np.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()

    def measure(self, name):
        """A scalar left by .meas or let; a failed measure is an error."""
        values = self.vector(name)
        if values.size != 1 or not np.isfinite(values[0]):
            raise SimulationError(f"measure {name} failed")
        return float(values[0])


def progress(text):
    print(text, file=sys.stderr, flush=True)


def signoff_environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SystemExit(f"not run by signoff: {missing} unset")
