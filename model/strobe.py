"""Detector strobe model."""
import json
import math

LINES = 8
CODES = 16
RESET_CODE = 8

# Pulse and exchange state of every decision of rtl/cal_sar.sv, in search order
SEARCH_STATES = [(3, 0), (3, 1), (6, 0), (1, 1), (4, 0), (0, 1), (5, 0), (2, 1), (7, 0)]


class FiguresError(Exception):
    """A figures file that cannot answer a strobe."""


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FiguresError(f"{where} is {value!r}, not a finite number")
    return float(value)


def _row(value, length, where):
    if not isinstance(value, list) or len(value) != length:
        raise FiguresError(f"{where} needs {length} numbers")
    return [_number(x, f"{where}[{i}]") for i, x in enumerate(value)]


class Figures:
    """Block figures of one sample: pulse widths, edge tables and static errors.

    width_ps[k]      width of pulse k at the reset codes
    start_ps[m][c]   start of pulse m at line m's code c, less its start at code 8
    end_ps[m][c]     end of pulse m + 3 at line m's code c, less its end at code 8
    error_ps[(k, h)] static error of a decision on pulse k, exchange h: CMP is 1 when
                     (width_k - mean width) times (+1 direct, -1 exchanged) plus it is positive
    """

    def __init__(self, data):
        if not isinstance(data, dict):
            raise FiguresError("the figures are not a JSON object")
        for key in ("width_ps", "start_ps", "end_ps", "static_error"):
            if key not in data:
                raise FiguresError(f"the figures have no {key}")
        self.width_ps = _row(data["width_ps"], LINES, "width_ps")
        if not isinstance(data["start_ps"], list) or len(data["start_ps"]) != LINES:
            raise FiguresError(f"start_ps needs {LINES} lines")
        if not isinstance(data["end_ps"], list) or len(data["end_ps"]) != LINES:
            raise FiguresError(f"end_ps needs {LINES} lines")
        self.start_ps = [_row(row, CODES, f"start_ps[{m}]") for m, row in enumerate(data["start_ps"])]
        self.end_ps = [_row(row, CODES, f"end_ps[{m}]") for m, row in enumerate(data["end_ps"])]
        for m in range(LINES):
            if self.start_ps[m][RESET_CODE] != 0 or self.end_ps[m][RESET_CODE] != 0:
                raise FiguresError(f"line {m}'s edge table is not taken from code {RESET_CODE}")
        self.error_ps = {}
        if not isinstance(data["static_error"], list):
            raise FiguresError("static_error is not a list")
        for entry in data["static_error"]:
            if not isinstance(entry, dict) or {"pulse", "chop", "error_ps"} - set(entry):
                raise FiguresError(f"static_error entry {entry!r} needs pulse, chop and error_ps")
            state = (entry["pulse"], entry["chop"])
            if state not in SEARCH_STATES:
                raise FiguresError(f"static_error entry for pulse {state[0]}, chop {state[1]} is no search state")
            self.error_ps[state] = _number(entry["error_ps"], f"static error of pulse {state[0]}, chop {state[1]}")
        if missing := [state for state in SEARCH_STATES if state not in self.error_ps]:
            raise FiguresError(f"no static error for pulse, chop {missing}")


def load(path):
    """Read and check a figures file."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise FiguresError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise FiguresError(f"{path}: not JSON ({error})") from None
    return Figures(data)


def codes_of(trim):
    """Line codes from the 32-bit trim word, line m on bits 4m+3..4m."""
    return [(trim >> (4 * m)) & 0xF for m in range(LINES)]


def widths(figures, codes):
    """Width of each pulse at the given line codes.

    Pulse k starts on line k and ends on line k + 5.
    """
    if len(codes) != LINES or any(not 0 <= c < CODES for c in codes):
        raise ValueError(f"codes {codes} are not eight 4-bit codes")
    return [figures.width_ps[k]
            + figures.end_ps[(k + 5) % LINES][codes[(k + 5) % LINES]]
            - figures.start_ps[k][codes[k]]
            for k in range(LINES)]


def reading_ps(figures, pulse, chop, codes):
    """The comparator's input as a width: signed width difference plus the static error."""
    w = widths(figures, codes)
    sign = -1.0 if chop else 1.0
    return sign * (w[pulse] - sum(w) / LINES) + figures.error_ps[(pulse, chop)]


def answer(figures, pulse, chop, codes):
    """CMP of one strobe on pulse `pulse` with exchange `chop` at the given codes."""
    return int(reading_ps(figures, pulse, chop, codes) > 0)
