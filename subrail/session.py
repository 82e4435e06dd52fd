# ============================================================================
# session.py               one interactive ngspice session through libngspice
# ============================================================================
"""Keeps one circuit, and so one mismatch draw, loaded across many analyses."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy

from .spice import SimulationError

FAILURE = re.compile(r"(?i)\b(error|timestep too small|no convergence|aborted|no such command|too many parameters|too few parameters|unknown subckt|could not find|unable to find)\b")


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """libngspice loaded once; every call checks what ngspice printed since the last one."""

    def __init__(self, library=None):
        path = library or ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            self.library = ctypes.CDLL(path)
        except OSError as error:
            raise SimulationError(f"libngspice not loadable: {error}") from error
        self.log = []
        self.fresh = []
        self.exited = False

        # callbacks stay referenced, or ctypes frees them under ngspice
        self._print = PRINT(self._on_print)
        self._status = STATUS(lambda text, ident, user: 0)
        self._exit = EXIT(self._on_exit)
        self.library.ngSpice_Init(self._print, self._status, self._exit, None, None, None, None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self._start_up()

    def _start_up(self):
        """The shared library reads no .spiceinit, so its lines (OSDI models) are sent here."""
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder or not Path(folder, ".spiceinit").is_file():
            raise SimulationError("no .spiceinit in SPICE_USERINIT_DIR, so the kit's OSDI models would be missing")
        for line in Path(folder, ".spiceinit").read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            line = line.removeprefix(prefix)
        self.log.append(line)
        self.fresh.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def _check(self, what):
        printed, self.fresh = self.fresh, []
        bad = [line for line in printed if FAILURE.search(line)]
        if bad or self.exited:
            raise SimulationError(f"ngspice failed at {what}: {(bad or ['ngspice exited'])[0]}")
        return printed

    def load(self, text):
        lines = [line.encode() for line in text.splitlines()] + [b".end"]
        array = (ctypes.c_char_p * (len(lines) + 1))(*lines, None)
        if self.library.ngSpice_Circ(array) != 0:
            raise SimulationError("ngspice refused the circuit")
        self._check("load")

    def command(self, text):
        if self.library.ngSpice_Command(text.encode()) != 0:
            raise SimulationError(f"ngspice refused '{text}'")
        return self._check(text)

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.length:
            raise SimulationError(f"no vector {name}")
        length = info.contents.length
        if info.contents.real:
            return numpy.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()
        raw = ctypes.cast(info.contents.complex, ctypes.POINTER(ctypes.c_double))
        pairs = numpy.ctypeslib.as_array(raw, shape=(length * 2,)).copy()
        return pairs[0::2] + 1j * pairs[1::2]
