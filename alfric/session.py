# =============================================================================
# session.py  ALFRIC on transistors in one ngspice session
# =============================================================================
"""Drive the transistor-level converter through libngspice.

One Session holds one parsed circuit, so one mismatch sample, for a whole trim
search and the conversions that follow it.  Supply and temperature move with
alterparam, reset and option temp; the trim pins and the input move with alter
while the transient is halted between conversions.
"""

import bisect
import ctypes
import ctypes.util
import math
import os

from alfric import ideal

CLOCK_PERIOD = 1e-6
CONVERSION_TIME = 10 * CLOCK_PERIOD

# Reset is released at 0.6 us, the first sampling cycle starts on the rising
# edge at 2.5 us, and valid rises on the falling edge in cycle 9.
FIRST_VALID = 12e-6
READ_DELAY = 0.25 * CLOCK_PERIOD
RUN_CONVERSIONS = 16
# ngspice holds any circuit with XSPICE devices to trtol 1; xtrtol raises it
# again, and without a largest step ngspice limits the step to tstep (10 ns).
# xtrtol 3 with 20 ns keeps every code and digit and the last residue within
# 2 mV of trtol 1 (design notes, section 3). KLU is the faster solver here;
# Gear integration, because the trapezoidal rule flipped a settled comparator
# latch in one step. All are fixed here, so no setting of the environment
# changes a sign-off run.
MAX_STEP = 20e-9
TRUNCATION_TOLERANCE = 3
OPTIONS = "klu method=gear"


class SpiceError(RuntimeError):
    """ngspice failed, or its result could not be read."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("vname", ctypes.c_char_p),
        ("vtype", ctypes.c_int),
        ("vflags", ctypes.c_short),
        ("vrealdata", ctypes.POINTER(ctypes.c_double)),
        ("vcompdata", ctypes.c_void_p),
        ("vlength", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)


# ---------------------------------------------------------------- testbench text

def testbench(root, header, netlist, vdd, options=""):
    """Deck text around the alfric macro; the bench itself is tb_alfric.spi."""
    return [
        "alfric converter testbench",
        f".include {header}",
        f".include {netlist}",
        f'.model alfric_seq_cosim d_cosim simulation="{root}/build/cosim/alfric_cosim.so" delay=0.5n',
        f".param vdd={vdd}",
        f".options {options}" if options else "*",
        f".include {root}/benches/tb_alfric.spi",
        ".save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1)",
        "+ v(code0) v(clk) v(vcm) v(xadc.vout) v(xadc.sel_f) v(xadc.hi) v(xadc.lo)",
        ".end",
    ]


# ---------------------------------------------------------------- session

class Session:
    """One ngspice circuit held in memory across runs."""

    def __init__(self, lines, log_path=None):
        self._output = []
        self._exited = False
        self._log_path = log_path
        path = ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            self._lib = ctypes.CDLL(path)
        except OSError as error:
            raise SpiceError(f"libngspice not found: {error}") from error
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat), _EXIT(self._on_exit))
        self._lib.ngSpice_Init(*self._callbacks, None, None, None, None)
        self.command("set num_threads=1")
        self.command(f"set xtrtol={TRUNCATION_TOLERANCE}")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        if self._lib.ngSpice_Circ(array) != 0 or self._exited:
            raise SpiceError("ngspice could not load the circuit:\n" + self.errors())
        if self.errors():
            raise SpiceError("ngspice reported errors on load:\n" + self.errors())

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self._output.append(line)
        if self._log_path:
            with open(self._log_path, "a", encoding="utf-8") as log:
                log.write(line + "\n")
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self._exited = True
        self._output.append(f"ngspice exited with status {status}")
        return 0

    def errors(self):
        return "\n".join(line for line in self._output
                         if "error" in line.lower() and "stderr" in line.lower()
                         or line.startswith("stderr Error"))

    def command(self, text):
        start = len(self._output)
        status = self._lib.ngSpice_Command(text.encode())
        fresh = self._output[start:]
        failed = [line for line in fresh if line.startswith("stderr Error")
                  or "simulation(s) aborted" in line or "timestep too small" in line.lower()]
        if status != 0 or self._exited or failed:
            raise SpiceError(f"ngspice command '{text}' failed:\n" + "\n".join(fresh[-20:]))
        return fresh

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name} in plot {self._lib.ngSpice_CurPlot().decode()}")
        data = info.contents
        if not data.vrealdata or data.vlength <= 0:
            raise SpiceError(f"vector {name} has no real data")
        return [data.vrealdata[index] for index in range(data.vlength)]


# ---------------------------------------------------------------- converter

class Reading:
    """One conversion read back at the pins, with the digits and last residue."""

    def __init__(self, valid, bits, digits=None, residue=None, autozero=None):
        self.valid = valid
        self.bits = bits
        self.digits = digits
        self.residue = residue
        self.autozero = autozero

    @property
    def code(self):
        if not self.valid or any(bit not in "01" for bit in self.bits):
            return None
        return int(self.bits, 2)


class SpiceConverter:
    """The alfric macro on transistors, converting back to back in one transient.

    The sequencer converts without pause once reset is released, so each
    convert() halts the transient in cycle 9 of its conversion, reads the
    code, and the next call sets the input and trim pins there, before the
    next sampling cycle, and resumes. A change of supply or temperature
    starts a fresh transient from reset.
    """

    def __init__(self, root, header, netlist, vdd, log_path=None, max_step=MAX_STEP,
                 options=OPTIONS):
        library = os.path.join(root, "build", "cosim", "alfric_cosim.so")
        if not os.path.isfile(library):
            raise SpiceError(f"the sequencer's cosim library {library} is missing; "
                             "build it with 'make cosim'")
        self.vdd = vdd
        self.trim = 0
        self.max_step = max_step
        self.session = Session(testbench(root, header, netlist, vdd, options), log_path)
        self.conversions = 0
        self._index = None

    def set_conditions(self, vdd, temp):
        """Move supply and temperature, keeping the parsed circuit and its sample."""
        self.vdd = vdd
        self._index = None
        self.session.command(f"alterparam vdd={vdd}")
        self.session.command("reset")
        self.session.command(f"option temp={temp}")
        self.set_trim(self.trim)

    def set_trim(self, code):
        if not -16 <= code <= 15:
            raise ValueError(f"trim code {code} outside -16..15")
        self.trim = code
        for bit in range(5):
            level = self.vdd if ((code + 32) >> bit) & 1 else 0.0
            self.session.command(f"alter vt{bit} dc={level}")

    def get_trim(self):
        return self.trim

    def convert(self, vin):
        """One conversion, the next in the running transient."""
        self.session.command(f"alter vin dc={vin}")
        fresh = self._index is None or self._index >= RUN_CONVERSIONS
        index = 0 if fresh else self._index
        halt = FIRST_VALID + index * CONVERSION_TIME + READ_DELAY + 0.05 * CLOCK_PERIOD
        self.session.command("delete all")
        self.session.command(f"stop when time > {halt:.4e}")
        if fresh:
            stop = FIRST_VALID + RUN_CONVERSIONS * CONVERSION_TIME
            self.session.command(f"tran 10n {stop:.4e} 0 {self.max_step:g}" if self.max_step > 0
                                 else f"tran 10n {stop:.4e}")
        else:
            self.session.command("resume")
        self._index = index + 1
        self.conversions += 1

        time = self.session.vector("time")
        if time[-1] < halt:
            raise SpiceError(f"the transient ended at {time[-1]:.4e} s, before {halt:.4e} s")
        return read_back(time, self.session.vector, self.vdd, halt)


# ---------------------------------------------------------------- read-back

def read_back(time, vector, vdd, halt):
    """The conversion that ends at halt, read from its waveforms.

    vector(name) returns a waveform on the time points: valid, code7 to
    code0, clk, vcm and the macro's xadc.sel_f, xadc.hi, xadc.lo and
    xadc.vout. The code is read a quarter period after the first rise of
    valid in the conversion's window, each bit 1 above 0.8 vdd, 0 below
    0.2 vdd and x between.
    """
    window = (halt - CONVERSION_TIME, halt)
    level = vdd / 2
    valid_rises = [edge for edge in _edges(time, vector("valid"), level)
                   if window[0] < edge <= window[1]]
    if not valid_rises:
        return Reading(False, "xxxxxxxx")
    when = valid_rises[0] + READ_DELAY
    bits = ""
    for bit in range(7, -1, -1):
        value = _at(time, vector(f"code{bit}"), when)
        bits += "1" if value > 0.8 * vdd else "0" if value < 0.2 * vdd else "x"
    digits, residue, autozero = _digits(time, vector, level, window)
    return Reading(True, bits, digits, residue, autozero)


def _digits(time, vector, level, window):
    """D0..D7 from the comparator latches, the residue at the end of cycle 8 and
    the auto-zero level (vout against vcm at the end of the sampling cycle).

    Cycle 1 starts at the last rising clock edge before sel_f rises. D(k)
    is decided in the gap after cycle k + 1 and read in the middle of
    cycle k + 2, while the comparators still hold it.
    """
    flip = [edge for edge in _edges(time, vector("xadc.sel_f"), level)
            if window[0] < edge <= window[1]]
    clock = _edges(time, vector("clk"), level)
    if not flip:
        return None, None, None
    starts = [edge for edge in clock if edge <= flip[0]]
    if not starts:
        return None, None, None
    cycle_one = starts[-1]
    high = vector("xadc.hi")
    low = vector("xadc.lo")
    digits = []
    for index in range(8):
        when = cycle_one + (index + 1.5) * CLOCK_PERIOD
        plus = _at(time, high, when) > level
        minus = _at(time, low, when) > level
        digits.append(1 if plus and not minus else -1 if minus and not plus else 0)
    vout = vector("xadc.vout")
    vcm = vector("vcm")
    end = cycle_one + 8 * CLOCK_PERIOD - 2e-9
    sampled = cycle_one - 2e-9
    return (digits, _at(time, vout, end) - _at(time, vcm, end),
            _at(time, vout, sampled) - _at(time, vcm, sampled))


def _edges(time, values, level):
    """Instants where a waveform rises through level."""
    return [time[index] for index in range(1, len(time))
            if values[index - 1] < level <= values[index]]


def _at(time, values, when):
    """Linear interpolation of a waveform."""
    if when <= time[0]:
        return values[0]
    index = bisect.bisect_left(time, when)
    if index >= len(time):
        return values[-1]
    span = time[index] - time[index - 1]
    if span <= 0:
        return values[index]
    share = (when - time[index - 1]) / span
    return values[index - 1] + share * (values[index] - values[index - 1])


def environment():
    """The sign-off command's settings for a command bench; a missing one is an error."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError("missing settings: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def lsb_error(code, vin):
    """Code error against the ideal algorithm, in LSB."""
    return code - ideal.ideal_code(vin)


def finite(value):
    return value is not None and math.isfinite(value)
