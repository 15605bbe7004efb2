"""ngspice as a shared library, so a trim search keeps one circuit and its mismatch."""

import ctypes
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

ERROR = re.compile(r"(?im)^(?:stderr )?(error[: ].*|.*simulation interrupted.*|.*singular matrix.*|.*timestep too small.*)$")


class SimulationError(RuntimeError):
    pass


def op_method(lines):
    """How ngspice reached one operating point, from its output for that op: direct, gmin,
    source or transient. Gmin stepping that fails and then gives way to true gmin or source
    stepping still ends in a true operating point; the transient fallback does not."""
    text = "\n".join(lines).lower()
    if "no. of data rows" not in text:
        raise SimulationError("the operating point gave no data")
    if "transient op" in text:
        return "transient"
    if "source stepping" in text:
        return "source"
    if "gmin stepping" in text:
        return "gmin"
    return "direct"


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_OUTPUT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One loaded circuit. Commands run in the foreground; output is kept for the log."""

    _library = None

    def __init__(self, deck, log=None):
        if Session._library is None:
            name = os.environ.get("NGSPICE_LIBRARY", "libngspice.so.0")
            Session._library = ctypes.CDLL(name)
        self.lib = Session._library
        self.lines = []
        self.log = Path(log) if log else None
        self.methods = Counter()
        self._callbacks = (_OUTPUT(self._on_output), _STATUS(lambda *a: 0), _EXIT(self._on_exit))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.command("set num_threads=1")
        self.load(deck)

    def load(self, deck):
        """Put deck in place of the loaded circuit. The log and the count of operating points go on."""
        self.command("destroy all")
        self.command("remcirc")
        lines = [line for line in deck.splitlines() if line.strip()]
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        if self.lib.ngSpice_Circ(array) != 0:
            raise SimulationError("ngspice did not take the circuit")
        self._raise_on_error(0)

    def _on_output(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.lines.append(f"ngspice exit {status}")
        return 0

    def _raise_on_error(self, start):
        text = "\n".join(self.lines[start:])
        if self.log:
            self.log.write_text("\n".join(self.lines))
        found = ERROR.search(text)
        if found and "warning" not in found[0].lower():
            raise SimulationError(found[0].strip())

    def command(self, text):
        start = len(self.lines)
        self.lib.ngSpice_Command(text.encode())
        self._raise_on_error(start)

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata or info.contents.length < 1:
            raise SimulationError(f"no vector {name}")
        return [info.contents.realdata[index] for index in range(info.contents.length)]

    def value(self, name):
        return self.vector(name)[-1]

    def node_voltages(self):
        """Every circuit node of the last analysis with its last value; device-internal nodes
        and branch currents (their names hold a #) are left out."""
        plot = self.lib.ngSpice_CurPlot()
        names = self.lib.ngSpice_AllVecs(plot)
        voltages = {}
        index = 0
        while names and names[index]:
            name = names[index].decode()
            index += 1
            if "#" not in name and name not in ("time", "v-sweep", "temp-sweep"):
                voltages[name] = self.value(name)
        if not voltages:
            raise SimulationError(f"plot {plot.decode() if plot else None} holds no node voltages")
        return voltages

    def op(self):
        """One operating point; returns how ngspice reached it and counts that in methods."""
        start = len(self.lines)
        self.lib.ngSpice_Command(b"op")
        self._raise_on_error(start)
        method = op_method(self.lines[start:])
        self.methods[method] += 1
        if method == "transient":
            raise SimulationError("the operating point converged only by ngspice's transient fallback")
        return method


def run_batch(deck_path, log_path, minutes=30):
    """Run one deck in batch mode and return its output; a failed run raises."""
    try:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True,
                              timeout=minutes * 60, cwd=Path(deck_path).parent)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck_path} ran over {minutes} minutes") from error
    text = done.stdout + done.stderr
    Path(log_path).write_text(text)
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        raise SimulationError(found[0] if found else f"ngspice exited {done.returncode}")
    return text
