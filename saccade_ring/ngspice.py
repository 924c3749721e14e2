"""A small libngspice session: one loaded circuit, many analyses."""

import ctypes
import ctypes.util
import os
import sys
from pathlib import Path

import numpy as np


def bench_inputs(bench):
    """Header, netlist and run folder that signoff gives a command bench; exits naming any that is missing."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"{bench} bench: {missing} is not set")


class SimulationError(RuntimeError):
    """ngspice reported an error or gave no result."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Lines that ngspice prints on stderr without anything having gone wrong
_HARMLESS = ("warning", "note:", "using sparse", "doing analysis", "option ",
             "reference value", "no. of data rows", "initial transient",
             "circuit:", "trying gmin", "gmin stepping", "source stepping",
             "supplies reduced", "stepping completed")


def _library():
    path = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not path:
        raise SimulationError("libngspice was not found")
    return ctypes.CDLL(path)


def _start_up_lines():
    lines = ["set num_threads=1"]
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder:
        path = os.path.join(folder, ".spiceinit")
        try:
            with open(path) as handle:
                lines += [line.strip() for line in handle if line.strip() and not line.startswith("*")]
        except OSError as error:
            raise SimulationError(f"cannot read {path}: {error}") from error
    return lines


class Session:
    """Loads a deck once; each run() is one analysis on the same circuit and mismatch."""

    def __init__(self, deck_lines, log=None):
        self._lib = _library()
        self._log = log
        self.errors = []
        self._exited = False

        self._callbacks = (_PRINT(self._print), _STATUS(lambda *a: 0),
                           _EXIT(self._exit), _RUNNING(lambda *a: 0))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                               None, None, self._callbacks[3], None)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)

        # The shared library reads no start-up file, so take signoff's settings
        # (one thread, the kit's compatibility mode) by hand, before the circuit.
        for setting in _start_up_lines():
            self.command(setting)

        self.load(deck_lines)

    def load(self, deck_lines):
        """Load a circuit, which replaces the last one for every later analysis."""
        lines = [line.encode() for line in deck_lines] + [b".end", None]
        array = (ctypes.c_char_p * len(lines))(*lines)
        self._lib.ngSpice_Circ(array)
        self._check("loading the circuit")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        if self._log and "Reference value" not in line:
            self._log.write(line + "\n")
        body = line.split(" ", 1)[-1].strip().lower() if line.startswith(("stderr", "stdout")) else line.lower()
        if line.startswith("stderr") and body and not body.startswith(_HARMLESS):
            # res_xhigh_po's behavioural body overflows inside failed gmin steps; the
            # benches check the operating point they end on
            if "out of range for" in body:
                return 0
            if "error" in body or "fatal" in body or "abort" in body or "too small" in body:
                self.errors.append(body)
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self._exited = True
        return 0

    def _check(self, what):
        if self.errors or self._exited:
            found = "; ".join(self.errors[-3:]) or "ngspice exited"
            self.errors = []
            raise SimulationError(f"{what}: {found}")

    def command(self, text):
        self._lib.ngSpice_Command(text.encode())
        self._check(text)

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0 or not info.contents.realdata:
            raise SimulationError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.realdata, shape=(info.contents.length,)).copy()

    def run(self, analysis, names):
        """Run one analysis and return the named vectors of its plot."""
        self.command(analysis)
        result = {name: self.vector(name) for name in names}
        self.command("destroy all")
        return result
