"""whole: the whole cattail circuit from reset, with the calibration logic in the loop.

What it measures, and why this way:
  1. From reset, at the corner's supply: the clock chain starts, the calibration logic
     (rtl/cal_sar.sv, run by ngspice's d_cosim in Icarus, reaching the analog through kit
     standard-cell buffers) searches the seven trims, raises DONE and gates its clock. A line
     skew of several LSB is planted by the bench (PLANTED_SKEW below), so a calibration that
     does nothing cannot pass: the figures that need a calibration are printed only when DONE and
     CAL_OK are high and the eight pulse widths with the searched codes agree within the timing
     residual budget (3 ps rms).
  2. The same transient goes on after DONE (the record times are fixed, from the logic's fixed
     cycle count; the bench fails if DONE is not up by the first record): two RF tones at
     f_LO + 30 and f_LO + 50 MHz (0.1 Vpp differential per tone at the IF, from the nominal gain)
     give sideband_db (wanted over image in z = I + jQ, worst tone) and power_mw (supply power
     after DONE over the same 100 ns record); then one tone at f_LO + 10 MHz and one at
     3 f_LO + 10 MHz (equal amplitude) give hrr3_cal_db with the searched codes, and the eight
     pulse widths at the switch gates. Each record is one 100 ns period of the 10 MHz grid,
     after a 10 ns guard.
  3. A second transient loads the reset codes (all 8) through the same buffers and measures
     hrr3_raw_db the same way. Mismatch samples skip it: no row reads hrr3_raw_db there.
Prints: sideband_db, power_mw, hrr3_cal_db, hrr3_pass, hrr3_raw_db, cal_ok, done_ns, code0..code7,
width_rms_ps, if_vpp. Exits non-zero when a simulation fails or DONE is not up in time.

Runs under signoff as a command bench: reads $SIGNOFF_HEADER (models, corner, seed),
$SIGNOFF_NETLIST (the listed cells) and works in $SIGNOFF_DIR. Each transient is one ngspice
with one thread, run one after the other (signoff runs corners and samples side by side); KLU
and device bypass keep the 2 us transient's run time down (the circuit switches at 1.2 GHz
throughout, so the time step stays near 10 ps).
"""
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402
import post  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_LO = 300e6
T_LO = 1 / F_LO

# Calibration length, from rtl/cal_sar.sv: 2 + INIT_SETTLE + 3 + 33 (SETTLE + 3) = 524 ph0
# cycles after reset release. The first record starts at T_A, six ph0 cycles later (the clock
# chain's start takes about one); DONE must be up by then.
CAL_CYCLES = 524
T_RST = 5e-9
T_GUARD = 10e-9
T_A = T_RST + (CAL_CYCLES + 6) * T_LO

# Nominal small-signal gain at 30 MHz IF (bench im3, tt: 0.0703, CL about 23 dB); the tones are
# set to 0.05 V / gain each, and the IF level actually reached is printed as if_vpp.
GAIN_NOMINAL = 0.0703

# The planted skew: extra load on the trim node of line 3 (phbuf XB3, node N), a 2 x 2 um
# cap_mim_m3_1 (about 9 fF): +14.8 ps of line-3 delay at mid-code at tt (trim deck with the same
# capacitor: 149.4 against 134.6 ps), about 2.8 LSB, a known skew the search must remove. A
# 3 x 3 um capacitor gave +31 ps (5.9 LSB), which with the odd lines' own offset left line 3 at
# the end of its range (code 0) and the search railed.
PLANTED_SKEW = "XPLANT xdut.xclk.xb3.n 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2"

RESIDUAL_RMS_PS = 3.0      # timing residual budget after calibration (architecture, HRR3 split)
HRR3_MISMATCH_MIN = 30.0   # the mismatch row's per-sample bar, for hrr3_pass

STDCELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_2"]
STDCELL_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def fail(msg):
    sys.exit(f"whole: {msg}")


def write_stdcells(path):
    """Copy the kit's transistor netlists of the standard cells the decks use."""
    text = open(STDCELL_LIB).read()
    out = []
    for cell in STDCELLS:
        found = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
        if not found:
            fail(f"{cell} not found in {STDCELL_LIB}")
        out.append(found.group(0))
    open(path, "w").write("\n".join(out) + "\n")


def includes(run):
    return "\n".join([
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {os.path.join(run, 'stdcells.spice')}",
        f".include {ROOT}/design/clkgen.spice",
        f".include {ROOT}/design/cattail.spice",
        f".include {ROOT}/bench/fixture.spice",
    ])


IF_SAVE = "v(ifip) v(ifin) v(ifqp) v(ifqn) v(seg)"
P_SAVE = " ".join(f"v(xdut.p{k})" for k in range(8))
CAL_SAVE = f"{IF_SAVE} {P_SAVE} v(done) v(cal_ok) i(vdd)"
OPTIONS = "option klu bypass=1"


def seg_source(name, t0, first, count):
    """Node seg: record indices first, first + 1, ... in count records after t0, each after a
    guard, and -1 in the guards and after the last record."""
    g, r = T_GUARD, 100e-9
    parts = []
    for j in range(count):
        start = t0 + (j + 1) * g + j * r
        parts.append(f"(time < {start:.6g}) ? -1 : (time < {start + r:.6g}) ? {first + j} :")
    return f"{name} seg 0 V = " + "\n+ ".join(parts) + " -1"


def records_stop(t0, count):
    """Transient stop: 1 ns past the end of the last of count records after t0."""
    return t0 + count * (T_GUARD + 100e-9) + 1e-9


def cal_deck(run, vdd):
    arf2 = 0.05 / GAIN_NOMINAL
    t1, t2 = T_A + T_GUARD + 100e-9, T_A + 2 * (T_GUARD + 100e-9)
    meas = "\n".join(f"meas tran code_t{i} find v(t{i}) at={T_A:.6g}" for i in range(32))
    return f"""whole, part 1: calibration from reset, then two tones and the HRR3 tones
{includes(run)}
.include {ROOT}/bench/logic.spice
* ---- planted skew (bench)
{PLANTED_SKEW}
* ---- RF after the calibration: two tones (record 0), f_LO + 10 MHz (record 1),
* 3 f_LO + 10 MHz (record 2); nothing before T_A
.param arf2={arf2:.6g} arf=0.2 flo=300e6 fif=10e6
BRF rfs 0 V = (time < {T_A:.6g}) ? 0 : (time < {t1:.6g}) ?
+ arf2*(sin(2*pi*(flo+30e6)*time) + sin(2*pi*(flo+50e6)*time + 0.7)) :
+ (time < {t2:.6g}) ? arf*sin(2*pi*(flo+fif)*time) : arf*sin(2*pi*(3*flo+fif)*time)
{seg_source('BSEG', T_A, 0, 3)}
.control
set num_threads=1
{OPTIONS}
save {CAL_SAVE} {" ".join(f"v(t{i})" for i in range(32))}
tran 10p {records_stop(T_A, 3):.6g}
{meas}
write cal.raw {CAL_SAVE}
.endc
.end
"""


def raw_deck(run):
    t0 = 40e-9 - T_GUARD
    return f"""whole, part 2: HRR3 at 10 MHz IF with the reset codes
{includes(run)}
.include {ROOT}/bench/codes.spice
.param c0=8 c1=8 c2=8 c3=8 c4=8 c5=8 c6=8 c7=8
* ---- planted skew (bench)
{PLANTED_SKEW}
.param arf=0.2 flo=300e6 fif=10e6
BRF rfs 0 V = (time < {t0 + T_GUARD + 100e-9:.6g}) ? arf*sin(2*pi*(flo+fif)*time) :
+ arf*sin(2*pi*(3*flo+fif)*time)
{seg_source('BSEG0', t0, 1, 2)}
.control
set num_threads=1
{OPTIONS}
save {IF_SAVE}
tran 10p {records_stop(t0, 2):.6g}
write raw.raw {IF_SAVE}
.endc
.end
"""


def start(run, name, deck):
    path = os.path.join(run, f"{name}.sp")
    open(path, "w").write(deck)
    log = open(os.path.join(run, f"{name}.log"), "w")
    return subprocess.Popen(["ngspice", "-b", path], cwd=run, stdout=log, stderr=subprocess.STDOUT)


def finish(proc, run, name):
    if proc.wait() != 0:
        fail(f"ngspice failed on {name}.sp (see {name}.log)")
    log = open(os.path.join(run, f"{name}.log")).read()
    if re.search(r"^Error|simulation\(s\) aborted|Timestep too small", log, re.M | re.I):
        fail(f"ngspice reported an error on {name}.sp (see {name}.log)")
    return m.read_raw(os.path.join(run, f"{name}.raw")), log


def searched_codes(log, vdd):
    """Codes on the analog side (after the buffers) at T_A, from the deck's measures."""
    bits = []
    for i in range(32):
        found = re.search(rf"^code_t{i}\s*=\s*(\S+)", log, re.M)
        if not found:
            fail(f"the measure of trim bit t{i} is missing from cal.log")
        value = float(found.group(1))
        if vdd * 0.1 < value < vdd * 0.9:
            fail(f"trim bit t{i} is at {value:.3f} V at the first record, neither 0 nor 1")
        bits.append(value > vdd / 2)
    return [sum(int(bits[4 * k + b]) << b for b in range(4)) for k in range(8)]


def crossings(t, y, level):
    """Rising and falling crossing times of y through level, linearly interpolated."""
    above = y > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    tc = t[idx] + (level - y[idx]) * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])
    rising = above[idx + 1]
    return tc[rising], tc[~rising]


def widths_ps(t, r, vdd):
    """Mean high time of each pulse line at vdd/2 over the record, in ps."""
    out = []
    for k in range(8):
        rises, falls = crossings(t, r[f"v(xdut.p{k})"], vdd / 2)
        if rises.size < 10 or falls.size < 10:
            raise m.MeasureError(f"pulse line {k} does not switch in the record")
        falls = falls[falls > rises[0]]
        n = min(rises.size, falls.size)
        out.append(float(np.mean(falls[:n] - rises[:n])) * 1e12)
    return out


def hrr3(v, k_fund, k_harm):
    t, r0 = post.record(v, k_fund, post.IF_NAMES)
    _, r3 = post.record(v, k_harm, post.IF_NAMES)
    return t, m.hrr_db(t, post.z_of(r0), post.z_of(r3), 10e6)


def is_mismatch_sample():
    """A mismatch sample run: the header switches the kit's mismatch on."""
    return re.search(r"MC_MM_SWITCH\s*=\s*1", open(os.environ["SIGNOFF_HEADER"]).read()) is not None


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vvp = os.path.join(run, "cal_sar.vvp")
    if subprocess.call(["iverilog", "-g2012", "-o", vvp, f"{ROOT}/rtl/cal_sar_cosim.sv",
                        f"{ROOT}/rtl/cal_sar.sv"]) != 0:
        fail("iverilog failed on rtl/cal_sar.sv")
    write_stdcells(os.path.join(run, "stdcells.spice"))

    # one ngspice at a time: signoff runs corners and samples side by side, one core each
    v, log = finish(start(run, "cal", cal_deck(run, vdd)), run, "cal")
    t = v["time"]
    up = np.nonzero(v["v(done)"] > vdd / 2)[0]
    if up.size == 0:
        fail(f"DONE never rose within {records_stop(T_A, 3) * 1e9:.0f} ns of simulated time")
    t_done = t[up[0]]
    if t_done > T_A:
        fail(f"DONE rose at {t_done * 1e9:.1f} ns, after the first record's start "
             f"({T_A * 1e9:.1f} ns)")
    cal_ok = int(v["v(cal_ok)"][-1] > vdd / 2)
    codes = searched_codes(log, vdd)

    # record 0: two tones after DONE, with the supply current
    supply = "i(vdd)" if "i(vdd)" in v else "vdd#branch"
    tr, rec = post.record(v, 0, post.IF_NAMES + [supply])
    z = post.z_of(rec)
    sideband = m.sideband_db(tr, z, [30e6, 50e6])
    if_vpp = 2 * min(abs(m.tone(tr, z, 30e6)), abs(m.tone(tr, z, 50e6)))
    power_mw = vdd * -float(np.mean(rec[supply])) * 1e3

    # records 1 and 2: HRR3 with the searched codes; pulse widths over record 1
    tc, hrr3_cal = hrr3(v, 1, 2)
    _, rp = post.record(v, 1, [f"v(xdut.p{k})" for k in range(8)])
    w = widths_ps(tc, rp, vdd)
    width_rms = float(np.std(w))
    valid = cal_ok == 1 and width_rms <= RESIDUAL_RMS_PS

    hrr3_raw = None
    if not is_mismatch_sample():
        vr, _ = finish(start(run, "raw", raw_deck(run)), run, "raw")
        _, hrr3_raw = hrr3(vr, 1, 2)

    print(f"done_ns = {t_done * 1e9:.2f}")
    print(f"cal_ok = {cal_ok}")
    for k, c in enumerate(codes):
        print(f"code{k} = {c}")
    print(f"width_rms_ps = {width_rms:.3f}")
    print(f"width_min_ps = {min(w):.2f}")
    print(f"width_max_ps = {max(w):.2f}")
    if hrr3_raw is None:
        print("hrr3_raw_db: not measured in a mismatch sample (no row reads it there)")
    else:
        print(f"hrr3_raw_db = {hrr3_raw:.3f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"if_vpp = {if_vpp:.4f}")
    print(f"hrr3_pass = {int(valid and hrr3_cal >= HRR3_MISMATCH_MIN)}")
    print(f"hrr3_searched_db = {hrr3_cal:.3f}")
    if valid:
        print(f"hrr3_cal_db = {hrr3_cal:.3f}")
        print(f"sideband_db = {sideband:.3f}")
    else:
        print("calibration not valid (CAL_OK low or widths beyond the residual budget): "
              "hrr3_cal_db and sideband_db are not printed")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as e:
        fail(str(e))
