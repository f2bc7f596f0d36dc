"""ngspice as a shared library, for benches that decide their next run from the last."""

import ctypes
import ctypes.util
import os


class SpiceError(Exception):
    """A command that ngspice refused or a run that failed."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


# Vector type of node voltages in ngspice's plots
_VOLTAGE = 3

_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# The kit's compiled Verilog-A models, as its .spiceinit loads them
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def osdi_paths(pdk_root):
    """The kit's OSDI files under pdk_root."""
    folder = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    return [os.path.join(folder, model) for model in OSDI]


FAILURES = ("Error", "error:", "Timestep too small", "timestep too small", "simulation(s) aborted",
            "doAnalyses", "Transient op started")


class Ngspice:
    """One ngspice instance in this process, with its output kept in a log."""

    def __init__(self, log_path):
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.library = ctypes.CDLL(name)
        self.log = open(log_path, "w")
        self.lines = []
        self.exited = False

        # Keep the callbacks referenced for the library's lifetime
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *args: 0), _EXIT(self._exit),
                           _DATA(lambda *args: 0), _INIT(lambda *args: 0), _RUNNING(lambda *args: 0))
        self.library.ngSpice_Init.argtypes = [_PRINT, _STATUS, _EXIT, _DATA, _INIT, _RUNNING,
                                              ctypes.c_void_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.library.ngSpice_Init(*self._callbacks[:5], self._callbacks[5], None)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.write(line + "\n")
        self.lines.append(line)
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one command and fail on an error that ngspice printed meanwhile."""
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        status = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        printed = self.lines[start:]
        bad = [line for line in printed if any(marker in line for marker in FAILURES)]
        if status != 0 or bad or self.exited:
            raise SpiceError(f"'{text}' failed: {bad[0] if bad else f'status {status}'}")
        return printed

    def value(self, expression, name="probe_value"):
        """Evaluate an expression of the last analysis into one real number, at its last point."""
        self.command(f"let {name} = {expression}")
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1 or not info.contents.real:
            raise SpiceError(f"{expression} has no real value")
        return float(info.contents.real[info.contents.length - 1])

    def vector(self, name):
        """Return a real vector of the current plot as a list."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1 or not info.contents.real:
            raise SpiceError(f"vector {name} is missing or not real")
        return [info.contents.real[index] for index in range(info.contents.length)]

    def node_voltages(self):
        """Return {node: volts} at the last point of the current plot, without device-internal nodes."""
        names = self.library.ngSpice_AllVecs(self.library.ngSpice_CurPlot())
        voltages = {}
        index = 0
        while names[index]:
            name = names[index].decode()
            index += 1
            info = self.library.ngGet_Vec_Info(name.encode())
            if "#" in name or name.endswith("-sweep") or not info or info.contents.type != _VOLTAGE \
                    or not info.contents.real:
                continue
            voltages[name] = info.contents.real[info.contents.length - 1]
        return voltages

    def iterations(self):
        """Newton iterations of the current circuit so far."""
        for line in self.command("rusage totiter"):
            if "iterations" in line:
                return int(line.split("=")[1])
        raise SpiceError("rusage printed no iteration count")

    def load_osdi(self, pdk_root):
        """Load the kit's compiled Verilog-A models, as its .spiceinit does."""
        for path in osdi_paths(pdk_root):
            self.command(f"osdi {path}")
