"""One ngspice session, driven as a tester drives its bench: load, run to a time, change a pin, run on."""

import ctypes
import os
import re
import shutil
import time
from pathlib import Path

import numpy as np

CODE_MODELS = ("spice2poly", "analog", "digital", "xtradev", "xtraevt", "table")
FAILURE = re.compile(r"^\s*(error\b|error:|fatal)|doanalyses:(?! *pause requested)|too many iterations without convergence|timestep too small|interrupted due to error|simulation\(s\) aborted|"
                     r"no such command|is not a valid .* line|unable to open input file|undefined parameter|"
                     r"could not find a valid modelname|too (few|many) parameters for subcircuit|no such vector", re.I)


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


def _library_path():
    binary = shutil.which("ngspice")
    if not binary:
        raise SimulationError("ngspice is not on PATH")
    for folder in (Path(binary).resolve().parent.parent / "lib", Path("/usr/local/lib"), Path("/usr/lib")):
        if (folder / "libngspice.so").exists():
            return folder
    raise SimulationError("libngspice.so was not found beside the ngspice binary")


class Session:
    """libngspice keeps one circuit per process, so a process holds one Session."""

    def __init__(self, log_path):
        folder = _library_path()
        self.log = open(log_path, "w")
        self.failures, self.exited, self.stopped_at, self.status_logged = [], False, None, 0.0
        self.lib = ctypes.CDLL(str(folder / "libngspice.so"))
        printf = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        status = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        data = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
        init = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
        running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        # ctypes drops a callback that nothing refers to, and ngspice then calls freed memory.
        self._callbacks = [printf(self._printed), status(self._status), leave(self._exit), data(lambda *_: 0),
                           init(lambda *_: 0), running(lambda *_: 0)]
        if self.lib.ngSpice_Init(*self._callbacks, None) != 0:
            raise SimulationError("ngSpice_Init failed")
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        for model in CODE_MODELS:
            self.command(f"codemodel {folder}/ngspice/{model}.cm")
        self._start_up_file()

    def _printed(self, text, _id, _user):
        line = text.decode(errors="replace")
        line = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        self.log.write(line + "\n")
        if FAILURE.search(line) and "measure" not in line.lower():
            self.failures.append(line.strip())
        return 0

    def _status(self, text, _id, _user):
        now = time.monotonic()
        if now - self.status_logged > 30:
            self.log.write(f"status: {text.decode(errors='replace')}\n")
            self.log.flush()
            self.status_logged = now
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.exited = True
        self.failures.append(f"ngspice exited with status {status}")
        return 0

    def _start_up_file(self):
        """The shared library reads no .spiceinit, so run the one signoff wrote, or the plain settings."""
        folder = os.environ.get("SPICE_USERINIT_DIR")
        path = Path(folder, ".spiceinit") if folder else None
        lines = path.read_text().splitlines() if path and path.exists() else ["set ngbehavior=hsa", "set ng_nomodcheck"]
        for line in [*lines, "set num_threads=1"]:
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line)

    def command(self, text):
        if self.exited:
            raise SimulationError(f"ngspice has exited; '{text}' was not run")
        before = len(self.failures)
        code = self.lib.ngSpice_Command(text.encode())
        self.log.flush()
        if code != 0 or len(self.failures) > before:
            raise SimulationError(f"'{text}': " + "; ".join(self.failures[before:] or [f"returned {code}"]))

    def load(self, deck_path):
        self.command(f"source {deck_path}")

    def run_until(self, stop_s, step_s=1e-9, limit_s=1e-3):
        """Run the transient on to stop_s, starting it on the first call."""
        self.command("delete all")
        self.command(f"stop when time > {stop_s:.12g}")
        before = len(self.failures)
        try:
            self.command(f"tran {step_s:.6g} {limit_s:.6g}" if self.stopped_at is None else "resume")
        except SimulationError:
            # ngspice reports a pause with the last stored error message, if any, so a step that was
            # rejected and then retried can make a pause read as a failure. A lone doAnalyses line is
            # taken as the pause, and the check below still fails a transient that stopped early.
            complaints = self.failures[before:]
            if not complaints or not all(line.startswith("doAnalyses:") for line in complaints):
                raise
            self.failures[before:] = []
        end = self.vector("time")[-1]
        if end < stop_s:
            raise SimulationError(f"the transient ended at {end:.6g} s, before {stop_s:.6g} s")
        self.stopped_at = end

    def new_transient(self):
        self.stopped_at = None

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real:
            raise SimulationError(f"no vector {name}")
        info = info.contents
        return np.ctypeslib.as_array(info.real, shape=(info.length,)).copy()

    def close(self):
        self.log.close()
