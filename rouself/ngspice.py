# ============================================================================
# ngspice.py  in-process ngspice session over libngspice
# ============================================================================

import ctypes
import ctypes.util
import os
import re

import numpy as np


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# libngspice bindings
# ----------------------------------------------------------------------------

class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)

# ngspice prints these on stderr for a run that must not count
_FATAL = re.compile(r"(^|\s)(error|fatal|singular matrix|timestep too small|"
                    r"could not find|no such vector|unknown subckt)", re.IGNORECASE)


def _library_path():
    found = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not found:
        for folder in ("/usr/local/lib", "/usr/lib", "/usr/lib/x86_64-linux-gnu"):
            candidate = os.path.join(folder, "libngspice.so")
            if os.path.exists(candidate):
                found = candidate
                break
    if not found:
        raise SimulationError("libngspice was not found; set NGSPICE_LIBRARY")
    return found


class Session:
    """One ngspice instance. Every call raises SimulationError on an ngspice error."""

    _library = None

    def __init__(self, log_path=None):
        if Session._library is None:
            Session._library = ctypes.CDLL(_library_path())
            Session._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
            Session._library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._spice = Session._library
        self._log = open(log_path, "a") if log_path else None
        self._errors = []
        self._exited = False
        self._send_char = _SendChar(self._on_char)
        self._send_stat = _SendStat(lambda *args: 0)
        self._exit = _ControlledExit(self._on_exit)
        status = self._spice.ngSpice_Init(self._send_char, self._send_stat, self._exit,
                                          None, None, None, None)
        if status != 0:
            raise SimulationError(f"ngSpice_Init returned {status}")

    def _on_char(self, text, _ident, _user):
        line = text.decode(errors="replace")
        if self._log:
            self._log.write(line + "\n")
            self._log.flush()
        if line.startswith("stderr") and _FATAL.search(line[6:]):
            self._errors.append(line[6:].strip())
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self._exited = True
        self._errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        self._errors.clear()
        if self._log:
            self._log.write(f"> {text}\n")
        self._spice.ngSpice_Command(text.encode())
        if self._errors or self._exited:
            raise SimulationError(f"'{text}': " + "; ".join(self._errors))

    def load(self, deck_path):
        self.command(f"source {deck_path}")

    def vector(self, name):
        info = self._spice.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise SimulationError(f"no real vector {name} in plot {self.plot()}")
        length = info.contents.v_length
        if length <= 0:
            raise SimulationError(f"vector {name} is empty")
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()

    def plot(self):
        return self._spice.ngSpice_CurPlot().decode()

    def close(self):
        self.command("destroy all")
        if self._log:
            self._log.close()
            self._log = None
