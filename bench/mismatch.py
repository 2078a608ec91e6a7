"""Trim search on one mismatch sample."""
import ctypes
import json
import math
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402
import post  # noqa: E402
import whole  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import strobe  # noqa: E402

F_LO = 300e6
T_LO = 1 / F_LO
T_RECORD = 100e-9
T_RECORD_START = 25e-9
DECK_FILES = ["design/clkgen.spice", "design/cattail.spice", "bench/fixture.spice",
              "bench/mismatch.spice"]

# Wanted tone at f_LO + 10 MHz and the third harmonic's at 3 f_LO + 20 MHz share one record.
# The IF filter differs by 0.02 dB between the two bins (pole near 214 MHz).
F_WANTED = 10e6
F_THIRD = 20e6
A_RF = 0.2

# Phase of P0's rise after the counters start, within an LO period, at tt and 1.62 V. The
# schedule places every STRB edge half a period from the window clock's edge, so an error of
# up to 1.5 ns in this phase still opens each window where planned, and the bench checks it.
P0_PHASE = 1.06e-9
PULSES_START = 15e-9

# Wait 7 LO periods after the pulses start before the first window and 4 after each change of
# SEL or code (cal_sar.sv's INIT_SETTLE and SETTLE_SEL), 1 after an exchange alone.
SETTLE_FIRST = 7
SETTLE = 4
SETTLE_CHOP = 1
WINDOW = 2

# Read CMP 2 ns after the window, earlier than the logic, which reads it 2.4 LO periods after.
# Holding STRB that long took sample 9's first analysis from 449 to 540 s. A comparator still
# undecided at 2 ns has X - Y within a fraction of an LSB of its threshold, so that reading is
# counted and left out of the threshold's bracket instead of stopping the sample.
RESOLVE = 2e-9
EDGE = 30e-12

# Detector states: search order, then a direct and an exchanged window on p3 with line 3 at
# code 0, for the detector's gain. Codes 0 and 15 on every line give the edge table.
GAIN_CODE = 0
HRR3_PASS_DB = 30.0

# Comparator test after the search: seven strobes, X and Y forced through 2 kohm
CMP_STROBES = 7
R_FORCE = 2e3
CMP_SPAN = 3e-3

SAVE = ["v(ifip)", "v(ifin)", "v(ifqp)", "v(ifqn)", "v(seg)", "v(xdut.x)", "v(xdut.y)",
        "v(xdut.stb)", "v(cmp)"] + [f"v(xdut.p{k})" for k in range(8)]


def fail(message):
    sys.exit(f"mismatch: {message}")


def say(message):
    print(f"mismatch: {message}", flush=True)


# ---------------------------------------------------------------- ngspice shared library

class Spice:
    """One ngspice circuit in the shared library, driven by commands."""

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.lines = []
        self.lib = ctypes.CDLL("libngspice.so")
        char = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        stat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                 ctypes.c_int, ctypes.c_void_p)
        self.exited = None
        self.callbacks = (char(self._print), stat(lambda *args: 0), leave(self._exit))
        self.lib.ngSpice_Init(*self.callbacks, None, None, None, None)

        # Apply signoff's start-up lines: the shared library reads no .spiceinit.
        start = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
        if os.path.exists(start):
            for line in open(start):
                self.command(line.strip())
        self.command("set num_threads=1")

    def _print(self, text, _id, _user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.exited = status
        return 0

    def command(self, text):
        if self.lib.ngSpice_Command(text.encode()) != 0:
            fail(f"ngspice refused '{text[:80]}'")
        self.log.flush()

    def circuit(self, lines):
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        if self.lib.ngSpice_Circ(array) != 0:
            fail("ngspice refused the circuit (see mismatch.log)")

    def errors(self, since):
        text = "\n".join(line.split(" ", 1)[-1] for line in self.lines[since:])
        return errors_in(text)

    def run(self, analysis, raw):
        """Run one transient and write the saved vectors to a raw file."""
        since = len(self.lines)
        start = time.time()
        self.command(analysis)
        if self.exited is not None:
            fail(f"ngspice exited ({self.exited}) in '{analysis}' (see mismatch.log)")
        if errors := self.errors(since):
            fail(f"ngspice reported '{errors[0]}' in '{analysis}' (see mismatch.log)")
        self.command(f"write {raw} {' '.join(SAVE)}")
        return time.time() - start


_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command", re.M)


def errors_in(text):
    return [line.strip() for line in text.split("\n") if _ERROR.search(line)]


# ---------------------------------------------------------------- deck and sources

def deck(run, planted):
    lines = ["mismatch trim search",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {os.path.join(run, 'stdcells.spice')}"]
    lines += [f".include {ROOT}/{name}" for name in DECK_FILES]
    if planted:
        lines += whole.PLANTED_SKEW.split("\n")
    start, stop = T_RECORD_START, T_RECORD_START + T_RECORD
    lines += [f".param cload=1 arf={A_RF} flo={F_LO:.6g}",
              "BRF rfs 0 V = arf*(sin(2*pi*(flo+%.6g)*time) + sin(2*pi*(3*flo+%.6g)*time+0.9))"
              % (F_WANTED, F_THIRD),
              f"BSEG seg 0 V = (time < {start:.6g}) ? -1 : (time < {stop:.6g}) ? 0 : -1",
              ".end"]
    return lines


def pwl(levels, vdd):
    """PWL vector of a logic source from [(time, 0 or 1), ...], the first at time 0."""
    points = [0.0, vdd * levels[0][1]]
    for t, level in levels[1:]:
        if vdd * level != points[-1]:
            if t <= points[-2] + EDGE:
                fail(f"a source steps twice within {EDGE * 1e12:.0f} ps")
            points += [t, points[-1], t + EDGE, vdd * level]
    if len(points) == 2:
        points += [1.0, points[1]]
    return "[ " + " ".join(f"{x:.6g}" for x in points) + " ]"


def set_sources(spice, vdd, codes, sel, ref, chop, strb, en):
    """Alter every logic source. Each argument is a list of (time, value) from time 0."""
    for m_line in range(8):
        for b in range(4):
            levels = [(t, (c[m_line] >> b) & 1) for t, c in codes]
            spice.command(f"alter @vlt{4 * m_line + b}[pwl] = {pwl(levels, vdd)}")
    for k in range(8):
        spice.command(f"alter @vlsel{k}[pwl] = {pwl([(t, int(s == k)) for t, s in sel], vdd)}")
        spice.command(f"alter @vlref{k}[pwl] = {pwl([(t, int(r == k)) for t, r in ref], vdd)}")
    spice.command(f"alter @vlchop[pwl] = {pwl(chop, vdd)}")
    spice.command(f"alter @vlstrb[pwl] = {pwl(strb, vdd)}")
    spice.command(f"alter @vlen[pwl] = {pwl(en, vdd)}")


# ---------------------------------------------------------------- schedule

def window_open(ref, after):
    """First opening of a window on reference line `ref` at or after `after`.

    The window clock is P_ref; its fall opens it, one slot after P_ref's rise.
    """
    phase = P0_PHASE + (ref + 1) * T_LO / 8
    n = math.ceil((after - phase) / T_LO)
    return phase + n * T_LO


class Window:
    def __init__(self, pulse, chop, codes, opens, change):
        self.pulse, self.chop, self.codes = pulse, chop, list(codes)
        self.ref = (pulse + 4) % 8 if chop else pulse
        self.change = change
        self.opens = opens
        self.closes = opens + WINDOW * T_LO
        self.strb_rise = opens - T_LO / 8 - T_LO / 2
        self.strb_fall = self.closes + RESOLVE


def detector_schedule():
    """Windows of the first analysis: the search states, the edge table codes, the gain pair."""
    reset = [8] * 8
    low = list(reset)
    low[3] = GAIN_CODE
    plan = [(3, 0, reset), (3, 1, reset), (6, 0, reset), (1, 1, reset), (7, 0, reset),
            (4, 0, [0] * 8), (0, 1, [0] * 8), (5, 0, [15] * 8), (2, 1, [15] * 8),
            (3, 0, low), (3, 1, low)]
    windows, change = [], 0.0
    for i, (pulse, chop, codes) in enumerate(plan):
        if i == 0:
            wait = PULSES_START + SETTLE_FIRST * T_LO
        else:
            last = windows[-1]
            change = last.strb_fall
            # keep the record at the reset codes
            if codes != reset and change < T_RECORD_START + T_RECORD:
                change = T_RECORD_START + T_RECORD + 0.5e-9
            quiet = codes == last.codes and pulse == last.pulse
            wait = change + (SETTLE_CHOP if quiet else SETTLE) * T_LO
        ref = (pulse + 4) % 8 if chop else pulse
        windows.append(Window(pulse, chop, codes, window_open(ref, wait), change))
    return windows


def detector_sources(windows):
    codes = [(w.change, w.codes) for w in windows]
    sel = [(w.change, w.pulse) for w in windows]
    ref = [(w.change, w.ref) for w in windows]
    chop = [(w.change, w.chop) for w in windows]
    strb = [(0.0, 0)]
    for w in windows:
        strb += [(w.strb_rise, 1), (w.strb_fall, 0)]
    return dict(codes=codes, sel=sel, ref=ref, chop=chop, strb=strb, en=[(0.0, 1)])


def comparator_schedule(levels, stop):
    """Strobes of the second analysis on reference line 0, one per forced level, before stop."""
    strobes, after = [], PULSES_START + 3 * T_LO
    for level in levels:
        if window_open(0, after) + WINDOW * T_LO + RESOLVE > stop:
            break
        opens = window_open(0, after)
        w = Window(0, 0, [], opens, 0.0)
        w.level = level
        strobes.append(w)
        after = w.closes + 2 * T_LO - 0.1e-9
    return strobes


# ---------------------------------------------------------------- measures

def edges(t, v, vdd, t0, t1):
    """Start phase and width of each pulse over [t0, t1]: mean rise time mod T_LO, mean width."""
    starts, wide = [], []
    for k in range(8):
        rises, falls = whole.crossings(t, v[f"v(xdut.p{k})"], vdd / 2)
        rises = rises[(rises > t0) & (rises < t1 - T_LO / 2)]
        if rises.size < 2:
            raise m.MeasureError(f"pulse {k} has {rises.size} rises in "
                                 f"{t0 * 1e9:.1f}..{t1 * 1e9:.1f} ns")
        after = np.searchsorted(falls, rises)
        if np.any(after >= falls.size):
            raise m.MeasureError(f"pulse {k} does not end in {t0 * 1e9:.1f}..{t1 * 1e9:.1f} ns")
        width = falls[after] - rises
        # fold about the planned phase, so that every stretch folds alike
        planned = P0_PHASE + k * T_LO / 8
        starts.append(float(np.mean(rises - T_LO * np.round((rises - planned) / T_LO))))
        wide.append(float(np.mean(width)))
    return np.array(starts), np.array(wide)


def value_at(t, y, when):
    return float(np.interp(when, t, y))


def strobe_reading(t, v, vdd, w):
    """X - Y at the strobe and the comparator's answer for one window (None if undecided)."""
    rises, _ = whole.crossings(t, v["v(xdut.stb)"], vdd / 2)
    # The window flops close it 0.4 to 0.75 ns after the planned edge (0.74 ns at 1.62 V).
    near = rises[(rises > w.closes - 0.2e-9) & (rises < w.closes + 1.0e-9)]
    if near.size != 1:
        raise m.MeasureError(f"window on p{w.pulse} (chop {w.chop}) planned to close at "
                             f"{w.closes * 1e9:.2f} ns: {near.size} strobes near it")
    at = near[0] - 20e-12
    xy = value_at(t, v["v(xdut.x)"] - v["v(xdut.y)"], at)
    cm = value_at(t, 0.5 * (v["v(xdut.x)"] + v["v(xdut.y)"]), at)
    out = value_at(t, v["v(cmp)"], w.strb_fall - 50e-12)
    if 0.2 * vdd < out < 0.8 * vdd:
        return xy, cm, None
    return xy, cm, int(out > vdd / 2)


def hrr3_db(t, v):
    """HRR3 of the shared record: wanted tone at +10 MHz against the larger third-harmonic bin."""
    tr, rec = post.record(v, 0, post.IF_NAMES)
    z = post.z_of(rec)
    wanted = abs(m.tone(tr, z, F_WANTED))
    if abs(m.tone(tr, z, -F_WANTED)) >= wanted:
        raise m.MeasureError("wanted tone at -f_IF: I and Q swapped or Q lags I")
    third = max(abs(m.tone(tr, z, F_THIRD)), abs(m.tone(tr, z, -F_THIRD)))
    return 20 * math.log10(wanted / third)


def per_bit(at0, at8, at15):
    """Edge against code from codes 0, 8 and 15, less its value at code 8.

    Bit 3 is measured alone (code 8 against 0). Bits 0 to 2 share code 15 against 8 in 1 : 2 : 4,
    since the delay is linear in the switched capacitance and the lower units are binary MIMs.
    """
    step = (at15 - at8) / 7
    return [(c & 7) * step + (0.0 if c >> 3 else at0 - at8) for c in range(16)]


def bracket(pairs):
    """Comparator threshold from (X - Y, CMP) pairs: ends of the tightest bracket.

    An undecided answer (None) is left out.
    """
    low = max((xy for xy, c in pairs if c == 0), default=None)
    high = min((xy for xy, c in pairs if c == 1), default=None)
    return low, high


# ---------------------------------------------------------------- main

def states_figures(v, vdd, windows):
    """Figures for the search from the first analysis."""
    t = v["time"]

    # HRR3 and widths at the reset codes
    hrr3_raw = hrr3_db(t, v)
    start8, width8 = edges(t, v, vdd, T_RECORD_START, T_RECORD_START + T_RECORD)

    # edges at codes 0 and 15, each over its own stretch of windows
    spans = {}
    for w in windows:
        key = tuple(w.codes)
        begin = w.change + 1.5 * T_LO
        spans.setdefault(key, [begin, w.strb_fall])[1] = w.strb_fall
    start0, width0 = edges(t, v, vdd, *spans[tuple([0] * 8)])
    start15, width15 = edges(t, v, vdd, *spans[tuple([15] * 8)])
    end8, end0, end15 = start8 + width8, start0 + width0, start15 + width15
    start_table = [per_bit(start0[k], start8[k], start15[k]) for k in range(8)]
    end_table = [per_bit(end0[(k + 3) % 8], end8[(k + 3) % 8], end15[(k + 3) % 8]) for k in range(8)]

    # widths over each window's codes
    low = [8] * 8
    low[3] = GAIN_CODE
    width_of = {tuple([8] * 8): width8, tuple([0] * 8): width0, tuple([15] * 8): width15,
                tuple(low): edges(t, v, vdd, *spans[tuple(low)])[1]}

    # read each window
    readings = []
    for w in windows:
        xy, cm, out = strobe_reading(t, v, vdd, w)
        wk = width_of[tuple(w.codes)]
        readings.append((w, xy, cm, out, (wk[w.pulse] - np.mean(wk)) * 1e12))
        answer = "undecided" if out is None else out
        say(f"window p{w.pulse} chop {w.chop} codes {w.codes[3]}/{w.codes[0]}: X-Y {xy * 1e3:+.3f} mV, "
            f"CMP {answer}, width - mean {readings[-1][4]:+.2f} ps")

    # gain per exchange state from the p3 pair at two codes
    direct = [r for r in readings if r[0].pulse == 3 and r[0].chop == 0]
    exchanged = [r for r in readings if r[0].pulse == 3 and r[0].chop == 1]
    gain = {0: (direct[1][1] - direct[0][1]) / (direct[1][4] - direct[0][4]),
            1: -(exchanged[1][1] - exchanged[0][1]) / (exchanged[1][4] - exchanged[0][4])}
    for h in (0, 1):
        if not 0.02e-3 < gain[h] < 0.5e-3:
            fail(f"detector gain {gain[h] * 1e3:.4f} mV/ps ({'exchanged' if h else 'direct'}) "
                 "is outside 0.02..0.5 mV/ps")

    # Take the comparator's threshold from the windows' own strobes: the highest X - Y read 0
    # and the lowest read 1 bracket it. The gain pair, about 50 ps from balance, reads about
    # 4.5 mV either way, so the bracket closes for thresholds within that. A common error in it
    # is removed by the search's step-1 offset like any offset common to the states.
    low_xy, high_xy = bracket([(r[1], r[3]) for r in readings])
    if low_xy is None or high_xy is None:
        fail("every window read the same CMP, so the comparator's threshold is not bracketed")
    cmp_offset = 0.5 * (low_xy + high_xy)
    common = float(np.mean([r[2] for r in readings]))

    # write the figures for the search
    figures = {"vdd": vdd, "lo_period_ps": T_LO * 1e12, "width_ps": list(width8 * 1e12),
               "start_ps": [[x * 1e12 for x in row] for row in start_table],
               "end_ps": [[x * 1e12 for x in row] for row in end_table],
               "gain_mv_per_ps": [gain[0] * 1e3, gain[1] * 1e3],
               "comparator_offset_mv": cmp_offset * 1e3, "static_error": []}
    for w, xy, _cm, _out, dw in readings[:len(strobe.SEARCH_STATES)]:
        sign = -1.0 if w.chop else 1.0
        figures["static_error"].append({"pulse": w.pulse, "chop": w.chop,
                                        "error_ps": (xy - cmp_offset) / gain[w.chop] - sign * dw})
    undecided = sum(r[3] is None for r in readings)
    return figures, dict(hrr3_raw=hrr3_raw, width8=width8, gain=gain, cmp_offset=cmp_offset,
                         bracket=high_xy - low_xy, common=common, undecided=undecided)



def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    planted = float(os.environ.get("SIGNOFF_PLANT") or 0) != 0
    started = time.time()

    # load the sample's one circuit
    whole.write_stdcells(os.path.join(run, "stdcells.spice"), whole.kit_cells_needed(os.environ["SIGNOFF_NETLIST"], DECK_FILES))
    spice = Spice(os.path.join(run, "mismatch.log"))
    spice.circuit(deck(run, planted))
    spice.command("option klu")
    spice.command("save " + " ".join(SAVE))
    say(f"circuit loaded in {time.time() - started:.0f} s" + (", with bench whole's planted skew" if planted else ""))

    # run the reset codes: HRR3 record, edges at codes 8, 0 and 15, detector states
    windows = detector_schedule()
    spice.command("alter rfx = 1e12")
    spice.command("alter rfy = 1e12")
    set_sources(spice, vdd, **detector_sources(windows))
    spice.command("alter @vfx[pwl] = [ 0 0 1 0 ]")
    spice.command("alter @vfy[pwl] = [ 0 0 1 0 ]")
    stop = windows[-1].strb_fall + 0.2e-9
    say(f"first analysis: {stop * 1e9:.0f} ns, {len(windows)} detector windows")

    # Cap the step at 20 ps, which ran a sample faster than 10 ps (doc/design-notes.md).
    seconds = spice.run(f"tran 20p {stop:.6g}", os.path.join(run, "states.raw"))
    say(f"first analysis took {seconds:.0f} s")
    v = m.read_raw(os.path.join(run, "states.raw"))
    figures, first = states_figures(v, vdd, windows)
    gain, cmp_offset, common = first["gain"], first["cmp_offset"], first["common"]
    path = os.path.join(run, "figures.json")
    with open(path, "w") as handle:
        json.dump(figures, handle, indent=1)

    # search on the model in Icarus
    import trim_search
    result = trim_search.run_search(path, run)
    codes = result["codes"]
    say(f"search: codes {codes}, cal_ok {result['cal_ok']}, {len(result['decisions'])} decisions")
    if len(result["decisions"]) != 34:
        fail(f"the search made {len(result['decisions'])} decisions, not 34")

    # Run the searched codes, detector off as after DONE. Its window clock still strobes the
    # comparator on X and Y forced through 2 kohm, as a check of the threshold taken above.
    stop = whole.records_stop(T_RECORD_START - whole.T_GUARD, 1)
    strobes = comparator_schedule([cmp_offset + CMP_SPAN * (i / (CMP_STROBES - 1) - 0.5)
                                   for i in range(CMP_STROBES)], stop)
    strb = [(0.0, 0)]
    for w in strobes:
        strb += [(w.strb_rise, 1), (w.strb_fall, 0)]
    set_sources(spice, vdd, codes=[(0.0, codes)], sel=[(0.0, -1)], ref=[(0.0, 0)], chop=[(0.0, 0)],
                strb=strb, en=[(0.0, 0)])
    spice.command(f"alter rfx = {R_FORCE:g}")
    spice.command(f"alter rfy = {R_FORCE:g}")
    force_x, force_y = [0.0, common + strobes[0].level / 2], [0.0, common - strobes[0].level / 2]
    for previous, w in zip(strobes, strobes[1:]):
        for points, sign in ((force_x, 1), (force_y, -1)):
            points += [previous.strb_fall, points[-1], previous.strb_fall + EDGE, common + sign * w.level / 2]
    spice.command("alter @vfx[pwl] = [ " + " ".join(f"{x:.6g}" for x in force_x) + " ]")
    spice.command("alter @vfy[pwl] = [ " + " ".join(f"{x:.6g}" for x in force_y) + " ]")
    say(f"second analysis: {stop * 1e9:.0f} ns at the searched codes")
    seconds = spice.run(f"tran 20p {stop:.6g}", os.path.join(run, "searched.raw"))
    say(f"second analysis took {seconds:.0f} s")
    v = m.read_raw(os.path.join(run, "searched.raw"))
    t = v["time"]
    hrr3_cal = hrr3_db(t, v)
    _, width_cal = edges(t, v, vdd, T_RECORD_START, T_RECORD_START + T_RECORD)
    forced = []
    for w in strobes:
        try:
            forced.append(strobe_reading(t, v, vdd, w))
        except m.MeasureError as error:
            say(f"comparator check: {error}")
    check_low, check_high = bracket([(xy, out) for xy, _cm, out in forced])

    # figures
    print(f"hrr3_raw_db = {first['hrr3_raw']:.3f}")
    print(f"hrr3_cal_db = {hrr3_cal:.3f}")
    print(f"hrr3_pass = {int(hrr3_cal >= HRR3_PASS_DB)}")
    for k, code in enumerate(codes):
        print(f"code{k} = {code}")
    print(f"cal_ok = {result['cal_ok']}")
    print(f"width_rms_raw_ps = {np.std(first['width8']) * 1e12:.3f}")
    print(f"width_rms_cal_ps = {np.std(width_cal) * 1e12:.3f}")
    print(f"gain_direct_mv_ps = {gain[0] * 1e3:.5f}")
    print(f"gain_exchanged_mv_ps = {gain[1] * 1e3:.5f}")
    print(f"cmp_offset_mv = {cmp_offset * 1e3:.4f}")
    print(f"cmp_bracket_mv = {first['bracket'] * 1e3:.4f}")
    print(f"cmp_undecided = {first['undecided']}")
    if check_low is not None and check_high is not None:
        print(f"cmp_check_mv = {0.5 * (check_low + check_high) * 1e3:.4f}")
    for entry in figures["static_error"]:
        kind = "exchanged" if entry["chop"] else "direct"
        print(f"error_p{entry['pulse']}_{kind}_ps = {entry['error_ps']:.3f}")
    print(f"seconds = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as error:
        fail(str(error))
