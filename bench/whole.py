"""whole: the whole cattail circuit from reset, with the calibration logic in the loop.

What it measures, and why this way:
  1. From reset, at the corner's supply: the clock chain starts, the calibration logic
     (rtl/cal_sar.sv, run by ngspice's d_cosim in Icarus, reaching the analog through kit
     standard-cell buffers) searches the seven trims, raises DONE and gates its clock. A line
     skew of several LSB is planted by the bench (PLANTED_SKEW below), so a calibration that
     does nothing cannot pass: the figures that need a calibration are printed only when DONE and
     CAL_OK are high and the eight pulse widths with the searched codes agree within the timing
     residual budget (3 ps rms).
  2. When DONE rises, two RF tones at f_LO + 30 and f_LO + 50 MHz start (0.1 Vpp differential
     per tone at the IF, from the nominal gain); after a 10 ns guard, one 100 ns record gives
     sideband_db (wanted over image in z = I + jQ, worst tone) and power_mw (supply power after
     DONE, averaged over 30 whole LO cycles of the same transient).
  3. Two more transients, run side by side, load the searched codes and the reset codes (all 8)
     through the same buffers and measure HRR3 at 10 MHz IF (RF at f_LO + 10 MHz, then
     3 f_LO + 10 MHz, equal amplitude): hrr3_cal_db and hrr3_raw_db. The searched-codes run also
     gives the eight pulse widths at the switch gates.
Prints: sideband_db, power_mw, hrr3_cal_db, hrr3_pass, hrr3_raw_db, cal_ok, done_ns, code0..code7,
width_rms_ps, if_vpp. Exits non-zero when a simulation fails or DONE never rises.

Runs under signoff as a command bench: reads $SIGNOFF_HEADER (models, corner, seed),
$SIGNOFF_NETLIST (the listed cells) and works in $SIGNOFF_DIR.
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
# cycles after reset release; the transient allows 40 cycles more for the clock chain's start.
CAL_CYCLES = 524
T_RST = 5e-9
T_GUARD = 10e-9
T_STOP = T_RST + (CAL_CYCLES + 40) * T_LO + T_GUARD + post.T_REC + 5e-9

# Nominal small-signal gain at 30 MHz IF (bench im3, tt: 0.0703, CL about 23 dB); the tones are
# set to 0.05 V / gain each, and the IF level actually reached is printed as if_vpp.
GAIN_NOMINAL = 0.0703

# The planted skew: extra load on the trim node of line 3 (phbuf XB3, node N): about 18 fF, four
# trim units' worth (about 4 LSB, 20 ps at tt), a known skew the search must remove (cap_mim_m3_1,
# as the trim units are).
PLANTED_SKEW = "XPLANT xdut.xclk.xb3.n 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3"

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
T_SAVE = " ".join(f"v(t{i})" for i in range(32))
CAL_SAVE = f"v(ifip) v(ifin) v(ifqp) v(ifqn) v(done) v(cal_ok) i(vdd) {T_SAVE}"


def cal_deck(run, vdd):
    arf = 0.05 / GAIN_NOMINAL
    return f"""whole, part 1: calibration from reset, then two tones after DONE
{includes(run)}
.include {ROOT}/bench/logic.spice
* ---- planted skew (bench)
{PLANTED_SKEW}
* ---- RF: two tones once DONE is up (node done: the logic's DONE after its buffer)
.param arf={arf:.6g} fa=330e6 fb=350e6
BRF rfs 0 V = (v(done) > {vdd / 2}) ? arf*(sin(2*pi*fa*time) + sin(2*pi*fb*time + 0.7)) : 0
.control
set num_threads=1
save {CAL_SAVE}
tran 10p {T_STOP:.6g}
write cal.raw {CAL_SAVE}
.endc
.end
"""


def hrr_deck(run, title, codes):
    params = " ".join(f"c{k}={c}" for k, c in enumerate(codes))
    return f"""whole, {title}: HRR3 at 10 MHz IF with codes {codes}
{includes(run)}
.include {ROOT}/bench/codes.spice
.param {params}
* ---- planted skew (bench)
{PLANTED_SKEW}
.param flo=300e6 fif=10e6 arf=0.2 t0=40n trec=100n tg=10n
BSEG seg 0 V = (time < t0) ? -1 : (time < t0+trec) ? 0 : (time < t0+trec+tg) ? -1 :
+ (time < t0+2*trec+tg) ? 1 : -1
BRF rfs 0 V = arf * ( (time < t0+trec+tg/2) ? sin(2*pi*(flo+fif)*time) : sin(2*pi*(3*flo+fif)*time) )
.control
set num_threads=1
save {IF_SAVE} {P_SAVE}
tran 10p 255n
write {title}.raw {IF_SAVE} {P_SAVE}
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
    return m.read_raw(os.path.join(run, f"{name}.raw"))


def searched_codes(v, t_done, vdd):
    """Codes on the analog side (after the buffers), 10 ns after DONE."""
    i = np.searchsorted(v["time"], t_done + T_GUARD)
    bits = [v[f"v(t{i_})"][i] > vdd / 2 for i_ in range(32)]
    return [sum(int(bits[4 * k + b]) << b for b in range(4)) for k in range(8)]


def widths_ps(t, r, vdd):
    """Mean high time of each pulse line at vdd/2 over the record, in ps."""
    out = []
    for k in range(8):
        p = r[f"v(xdut.p{k})"] > vdd / 2
        rises = t[1:][p[1:] & ~p[:-1]]
        falls = t[1:][~p[1:] & p[:-1]]
        if rises.size < 10 or falls.size < 10:
            raise m.MeasureError(f"pulse line {k} does not switch in the record")
        falls = falls[falls > rises[0]]
        n = min(rises.size, falls.size)
        out.append(float(np.mean(falls[:n] - rises[:n])) * 1e12)
    return out


def hrr3(v):
    t, r0 = post.record(v, 0, post.IF_NAMES)
    _, r3 = post.record(v, 1, post.IF_NAMES)
    return t, r0, m.hrr_db(t, post.z_of(r0), post.z_of(r3), 10e6)


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vvp = os.path.join(run, "cal_sar.vvp")
    if subprocess.call(["iverilog", "-g2012", "-o", vvp, f"{ROOT}/rtl/cal_sar_cosim.sv",
                        f"{ROOT}/rtl/cal_sar.sv"]) != 0:
        fail("iverilog failed on rtl/cal_sar.sv")
    write_stdcells(os.path.join(run, "stdcells.spice"))

    cal = start(run, "cal", cal_deck(run, vdd))
    raw = start(run, "raw", hrr_deck(run, "raw", [8] * 8))
    v = finish(cal, run, "cal")

    t = v["time"]
    up = np.nonzero(v["v(done)"] > vdd / 2)[0]
    if up.size == 0:
        raw.kill()
        fail(f"DONE never rose within {T_STOP * 1e9:.0f} ns of simulated time")
    t_done = t[up[0]]
    cal_ok = int(v["v(cal_ok)"][-1] > vdd / 2)
    codes = searched_codes(v, t_done, vdd)
    cal_run = start(run, "cal_codes", hrr_deck(run, "cal_codes", codes))

    # two tones after DONE: seg is 0 from DONE on; the record starts after the guard
    tr, rec = record_after(v, t_done + T_GUARD)
    z = post.z_of(rec)
    sideband = m.sideband_db(tr, z, [30e6, 50e6])
    if_vpp = 2 * min(abs(m.tone(tr, z, 30e6)), abs(m.tone(tr, z, 50e6)))
    power_mw = vdd * -float(np.mean(rec["i(vdd)"])) * 1e3

    _, _, hrr3_raw = hrr3(finish(raw, run, "raw"))
    vc = finish(cal_run, run, "cal_codes")
    tc, rc, hrr3_cal = hrr3(vc)
    _, rp = post.record(vc, 0, [f"v(xdut.p{k})" for k in range(8)])
    w = widths_ps(tc, rp, vdd)
    width_rms = float(np.std(w))
    valid = cal_ok == 1 and width_rms <= RESIDUAL_RMS_PS

    print(f"done_ns = {t_done * 1e9:.2f}")
    print(f"cal_ok = {cal_ok}")
    for k, c in enumerate(codes):
        print(f"code{k} = {c}")
    print(f"width_rms_ps = {width_rms:.3f}")
    print(f"width_min_ps = {min(w):.2f}")
    print(f"width_max_ps = {max(w):.2f}")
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


def record_after(v, t0):
    """A 100 ns record of the IF outputs and the supply current from t0."""
    t = v["time"]
    if t[-1] < t0 + post.T_REC:
        fail(f"the transient ends {(t0 + post.T_REC - t[-1]) * 1e9:.1f} ns before the record does")
    supply = "i(vdd)" if "i(vdd)" in v else "vdd#branch"
    out = {}
    for name in post.IF_NAMES + [supply]:
        tu, out[name] = m.uniform(t, v[name], t0, t0 + post.T_REC, post.N_REC)
    out["i(vdd)"] = out[supply]
    return tu, out


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as e:
        fail(str(e))
