"""One ngspice session driven through the shared library (libngspice, ctypes).

Why a shared-library session and not one batch run per point: the rf bench must keep one
mismatch sample while it changes the trim code, the supply and the temperature. The kit's
*_mismatch libraries draw their agauss() values when a circuit is parsed, so every point is
taken in one circuit of one session: parameters change with `alterparam` + `reset` (ngspice
re-parses with the seed of `.option seed`, so the draw repeats; tests/test_ngsession.py shows it)
and the temperature with `option temp=T` after the reset.

The session does not rely on any .spiceinit: it loads the kit's OSDI models itself (loading one
twice is harmless) and adds the project root to `sourcepath`, so it behaves the same under signoff
(which writes its own .spiceinit with the same lines) and with an empty HOME. ngSpice_nospiceinit()
would be cleaner but crashes ngspice-45's shared library (segmentation fault before ngSpice_Init).

Any ngspice error, failed convergence, missing plot or missing vector raises NgspiceError.
libngspice holds one simulator per process: Session objects share it and run one after another.
Commands go to ngspice as written, without the lower-casing that a deck's .control lines get:
name devices and nodes in lower case (`noise v(rfout) vns ...`), or ngspice finds no source,
aborts the analysis and then stops the library ("incomplete CKTunsetup").
"""

import ctypes
import os
import re
from pathlib import Path

import numpy as np

LIBRARY = os.environ.get("BRIVANE_LIBNGSPICE", "/usr/local/lib/libngspice.so")
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
PROJECT_ROOT = Path(__file__).resolve().parent.parent

# Lines of ngspice output that make a result worthless (after signoff's own list, plus the
# convergence messages of the analyses used here).
_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|timestep too small|no such command|is not a valid .* line, ignored|"
    r"^Undefined parameter|Unable to open input file|Could not find include file|"
    r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|"
    r"[Gg]min stepping failed|[Ss]ource stepping failed|no convergence|"
    r"Could not find a valid|unknown subckt|Unknown model|can't find model|analysis not run|"
    r"doAnalyses: .*(aborted|failed)|dc solution failed|Warning: .*not converged"
)


class NgspiceError(RuntimeError):
    """ngspice failed, or a result that should be there is not."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.POINTER(ctypes.c_double)),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Library:
    """The process's one libngspice, with its output gathered line by line."""

    def __init__(self, path):
        if not Path(path).exists():
            raise NgspiceError(f"libngspice not found at {path}")
        self.lib = ctypes.CDLL(str(path))
        self.lines, self.exited, self.log = [], None, None
        self._callbacks = (_SEND_CHAR(self._send_char), _SEND_STAT(lambda *_: 0),
                           _CONTROLLED_EXIT(self._exit), _BG_RUNNING(lambda *_: 0))
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        send, stat, leave, running = self._callbacks
        if self.lib.ngSpice_Init(send, stat, leave, None, None, running, None) != 0:
            raise NgspiceError("ngSpice_Init failed")

    def _send_char(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log is not None:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = status
        return 0


_LIBRARY = None


def _library():
    global _LIBRARY
    if _LIBRARY is None:
        _LIBRARY = _Library(LIBRARY)
    return _LIBRARY


_SINGULAR = re.compile(r"singular matrix")
_RECOVERED = re.compile(r"(gmin|source) stepping completed", re.I)


def errors(lines):
    """The lines of ngspice output that make a result worthless.

    A 'singular matrix' warning counts unless a later line of the same command says that gmin or
    source stepping then completed: the kit's RF MOS model (rfmode=1, internal gate node) can start
    an operating point singular and converge by dynamic gmin stepping, which is a good result.
    """
    lines = list(lines)
    found = []
    for index, line in enumerate(lines):
        if _ERROR.search(line):
            found.append(line.strip())
        elif _SINGULAR.search(line) and not any(_RECOVERED.search(later) for later in lines[index + 1:]):
            found.append(line.strip())
    return found


class Session:
    """One circuit in libngspice. Use as a context manager; every call raises NgspiceError on failure."""

    def __init__(self, log_path=None, sourcepath=(PROJECT_ROOT,), pdk_root=None):
        self._lib = _library()
        self._log = open(log_path, "a") if log_path else None
        self._lib.log = self._log
        self.loaded = False
        self.temp = None  # the temperature of the last set_point, which run() checks
        osdi = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
        self.command("set num_threads=1")
        self.command("set ng_nomodcheck")
        self.command("set numdgt=10")
        for name in OSDI_FILES:
            if not (osdi / name).exists():
                raise NgspiceError(f"OSDI model {osdi / name} is missing")
            self.command(f"osdi {osdi / name}")
        places = " ".join(f"'{Path(place).resolve()}'" for place in sourcepath)
        self.command(f"setcs sourcepath = ( $sourcepath {places} )")

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def close(self):
        if self.loaded:
            try:
                self.command("remcirc")
                self.command("destroy all")
            except NgspiceError:
                pass
            self.loaded = False
        if self._log:
            self._lib.log = None
            self._log.close()
            self._log = None

    def command(self, text):
        """Run one ngspice command; raise on any error line it printed or on a request to exit."""
        if self._lib.exited is not None:
            raise NgspiceError(f"libngspice stopped after an earlier fatal error; '{text}' not run")
        start = len(self._lib.lines)
        if self._log:
            self._log.write(f"> {text}\n")
        status = self._lib.lib.ngSpice_Command(text.encode())
        said = self._lib.lines[start:]
        if self._lib.exited is not None:
            raise NgspiceError(f"ngspice asked to exit (status {self._lib.exited}) after '{text}': {' | '.join(said[-5:])}")
        found = errors(said)
        if status != 0 or found:
            raise NgspiceError(f"'{text}': {' | '.join(found[:3]) or f'status {status}'}")
        return said

    def load_file(self, path):
        """Load a deck from a file (`source`), so that its relative .include lines and the log name it."""
        path = Path(path).resolve()
        if not path.exists():
            raise NgspiceError(f"deck {path} is missing")
        self.command(f"source {path}")
        self._check_loaded(path.name)

    def load_lines(self, lines):
        """Load a deck given as lines (title first, .end last)."""
        start = len(self._lib.lines)
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self._lib.lib.ngSpice_Circ(array)
        found = errors(self._lib.lines[start:])
        if status != 0 or found or self._lib.exited is not None:
            raise NgspiceError(f"loading the deck failed: {' | '.join(found[:3]) or f'status {status}'}")
        self._check_loaded(lines[0])

    def _check_loaded(self, what):
        try:
            self.command("op")  # an operating point proves the circuit parsed and converges
        except NgspiceError as error:
            raise NgspiceError(f"{what}: no circuit or no operating point: {error}") from None
        self.loaded = True

    def plots(self):
        pointer = self._lib.lib.ngSpice_AllPlots()
        names, index = [], 0
        while pointer and pointer[index]:
            names.append(pointer[index].decode())
            index += 1
        return names

    def vectors(self, plot):
        """The names of the vectors of a plot."""
        pointer = self._lib.lib.ngSpice_AllVecs(plot.encode())
        names, index = [], 0
        while pointer and pointer[index]:
            names.append(pointer[index].decode())
            index += 1
        if not names:
            raise NgspiceError(f"plot {plot} holds no vectors")
        return names

    def run(self, analysis):
        """Run one analysis command (e.g. 'sp lin 300 0.1e9 30e9'); return the name of the plot it made.

        After set_point(temp=T), the analysis must say that it ran at T ("Doing analysis at TEMP"):
        a reset puts the deck's .temp back, so a point whose temperature did not take fails here."""
        before = set(self.plots())
        said = self.command(analysis)
        if self.temp is not None:
            ran = [float(value) for line in said for value in re.findall(r"Doing analysis at TEMP = (\S+)", line)]
            if not ran or abs(ran[-1] - self.temp) > 1e-6:
                raise NgspiceError(f"'{analysis}' ran at {ran[-1:] or 'no stated'} C, not at {self.temp} C")
        made = [name for name in self.plots() if name not in before]
        if not made:
            raise NgspiceError(f"'{analysis}' made no plot")
        return made

    def pick(self, made, name):
        """The plot among `made` (from run) that holds vector `name`; ngspice lists new plots in no fixed order."""
        for plot in made:
            if self._lib.lib.ngGet_Vec_Info(f"{plot}.{name}".encode()):
                return plot
        raise NgspiceError(f"no plot of {made} holds {name}")

    def vector(self, name, plot=None, length=None):
        """A vector as a numpy array (complex where ngspice holds it so). Missing or short: raise."""
        full = f"{plot}.{name}" if plot else name
        info = self._lib.lib.ngGet_Vec_Info(full.encode())
        if not info:
            raise NgspiceError(f"no vector {full}")
        vec = info.contents
        count = vec.v_length
        if count <= 0:
            raise NgspiceError(f"vector {full} is empty")
        if vec.v_compdata:
            flat = np.ctypeslib.as_array(vec.v_compdata, shape=(2 * count,)).copy()
            values = flat[0::2] + 1j * flat[1::2]
        elif vec.v_realdata:
            values = np.ctypeslib.as_array(vec.v_realdata, shape=(count,)).copy()
        else:
            raise NgspiceError(f"vector {full} holds no data")
        if length is not None and count != length:
            raise NgspiceError(f"vector {full} has {count} points, not {length}")
        if not np.all(np.isfinite(values)):
            raise NgspiceError(f"vector {full} holds a value that is not finite")
        return values

    def set_point(self, temp=None, **params):
        """Change top-level .param values (alterparam + reset) and then the temperature.

        No analysis is run here: each later analysis (run) checks the temperature it ran at."""
        for name, value in params.items():
            self.command(f"alterparam {name}={value!r}" if isinstance(value, str) else f"alterparam {name}={value:.12g}")
        if params:
            self.command("reset")
        if temp is not None:
            self.command(f"option temp={temp:.12g}")
            self.temp = float(temp)
