# ---------------------------------------------------------------------------
# spice.py: ngspice sessions through libngspice
# ---------------------------------------------------------------------------

import ctypes
import os
import re
from pathlib import Path

import numpy as np

LIBRARY = "/usr/local/lib/libngspice.so"
OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

# Lines that void a run. Gmin stepping may fail and source stepping still
# succeed, so only the fall-back to a transient operating point counts.
FAILURES = (
    (re.compile(r"error", re.IGNORECASE), "ngspice error"),
    (re.compile(r"timestep too small", re.IGNORECASE), "timestep too small"),
    (re.compile(r"transient op started", re.IGNORECASE), "operating point failed"),
    (re.compile(r"source stepping failed", re.IGNORECASE), "operating point failed"),
    (re.compile(r"simulation\(s\) aborted", re.IGNORECASE), "simulation aborted"),
    (re.compile(r"no such (command|vector)", re.IGNORECASE), "unknown name"),
    (re.compile(r"is not available", re.IGNORECASE), "missing vector"),
    (re.compile(r"could not find", re.IGNORECASE), "missing model or subcircuit"),
    (re.compile(r"unknown (subckt|model|parameter)", re.IGNORECASE), "unknown name"),
    (re.compile(r"unrecognized parameter", re.IGNORECASE), "unknown model parameter"),
)


class SpiceError(RuntimeError):
    pass


class TimestepError(SpiceError):
    """A transient that stopped on 'timestep too small'."""


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------

def spiceinit_text(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi '{osdi / (name + '.osdi')}'" for name in OSDI_MODELS]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder, pdk_root=None):
    path = Path(folder) / ".spiceinit"
    path.write_text(spiceinit_text(pdk_root))
    return path


def check_output(lines):
    for line in lines:
        for pattern, reason in FAILURES:
            if pattern.search(line):
                kind = TimestepError if reason == "timestep too small" else SpiceError
                raise kind(f"{reason}: {line.strip()}")


# ---------------------------------------------------------------------------
# libngspice binding
# ---------------------------------------------------------------------------

class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)


class _Library:
    """The one libngspice of this process and the lines it has printed."""

    def __init__(self):
        self.lines = []
        self.exited = None
        self.osdi = set()
        self.handle = ctypes.CDLL(LIBRARY)
        self.handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.handle.ngSpice_Command.restype = ctypes.c_int
        self.handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.handle.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.handle.ngSpice_CurPlot.restype = ctypes.c_char_p

        # keep the callbacks referenced for the life of the library
        self.callbacks = (_SEND_CHAR(self._send_char), _SEND_STAT(self._send_stat),
                          _EXIT(self._exit))
        self.handle.ngSpice_Init(*self.callbacks, None, None, None, None)

    def _send_char(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _send_stat(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_request, ident, user):
        self.exited = status
        return 0


_library = None


def _shared_library():
    global _library
    if _library is None:
        _library = _Library()
    return _library


# ---------------------------------------------------------------------------
# Session
# ---------------------------------------------------------------------------

class Session:
    """One circuit loaded once, then altered, reset and simulated in place.

    ngspice reads the .spiceinit of the working folder when the library is
    first initialised, so the folder is entered before that happens.
    """

    def __init__(self, folder, deck, log_name="ngspice.log", pdk_root=None, osdi=()):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder, pdk_root)
        os.chdir(self.folder)
        self.log = open(self.folder / log_name, "a")
        self.library = _shared_library()
        self.transients = 0

        # models of the project's own, loaded once for the life of the library
        for path in osdi:
            path = Path(path).resolve()
            if not path.is_file():
                raise SpiceError(f"compiled model {path} is missing")
            if path not in self.library.osdi:
                self.command(f"osdi {path}")
                self.library.osdi.add(path)
        self.command(f"source {Path(deck).resolve()}")

    def command(self, text):
        library = self.library
        first = len(library.lines)
        status = library.handle.ngSpice_Command(text.encode())
        lines = library.lines[first:]
        self.log.write(f"> {text}\n")
        self.log.writelines(line + "\n" for line in lines)
        self.log.flush()
        if library.exited is not None:
            raise SpiceError(f"ngspice exited with status {library.exited} on '{text}'")
        if status != 0:
            raise SpiceError(f"ngspice refused '{text}'")
        check_output(lines)
        return lines

    def alter(self, values):
        for name, value in values.items():
            self.command(f"alterparam {name}={value:.12g}")
        self.command("reset")

    def _real(self, name, least):
        pointer = self.library.handle.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SpiceError(f"no vector {name}")
        info = pointer.contents
        if info.v_length < least or not info.v_realdata:
            raise SpiceError(f"vector {name} is empty or not real")
        return np.ctypeslib.as_array(info.v_realdata, (info.v_length,)).copy()

    def vector(self, name):
        return self._real(name, 2)

    def value(self, name):
        """One real number, such as a node voltage after an operating point."""
        value = float(self._real(name, 1)[-1])
        if not np.isfinite(value):
            raise SpiceError(f"vector {name} ends in {value}")
        return value

    def analysis(self, temperature, text):
        """Run one analysis at a fixed temperature and return what it printed."""
        self.command(f"option temp={temperature:.10g}")
        lines = self.command(text)

        # the temperature is set again after every reset, so confirm it
        said = [float(match.group(1)) for line in lines
                for match in [re.search(r"analysis at TEMP\s*=\s*(\S+)", line)] if match]
        if not said or abs(said[-1] - temperature) > 1e-5:
            raise SpiceError(f"'{text}' did not run at {temperature} C")
        return lines

    def transient(self, temperature, stop, max_step, vectors):
        """Run one transient at a fixed temperature and return its vectors."""
        self.transients += 1
        self.analysis(temperature, f"tran {max_step:.6g} {stop:.6g} 0 {max_step:.6g}")

        data = {"time": self.vector("time")}
        if abs(data["time"][-1] - stop) > 1e-6 * stop:
            raise SpiceError(f"transient stopped at {data['time'][-1]:.4g} s of {stop:.4g} s")
        for name in vectors:
            data[name] = self.vector(name)
        self.command("destroy all")
        return data

    def close(self):
        try:
            self.command("remcirc")
        finally:
            self.log.close()
