"""Whole-circuit bench."""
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
T_RECORD = 100e-9
T_GUARD = 10e-9
T_RESET = 5e-9

# Start the records at a fixed time after reset release. The logic takes a fixed number of
# clock cycles from reset release to DONE (tests/tb_cal_sar.sv prints it); six more cover the
# clock chain's start. The bench fails if DONE is not up by then.
CAL_CYCLES = 320
T_RECORDS = T_RESET + (CAL_CYCLES + 6) * T_LO

# Set the two tones for at least 0.1 Vpp each at the IF from the lowest gain of the four corners
# less 3 % (bench im3); the level reached is printed as if_vpp.
GAIN_NOMINAL = 0.062
F_TONES = (30e6, 50e6)
F_IF = 10e6
A_HRR = 0.2

# Plant a known skew, so that a calibration that does nothing cannot pass. One nfet varactor on
# each of line 3's trim nodes, like a trim unit always on, delays both edges of the line alike
# by 2.6 to 3.4 LSB (13.7 ps at tt, 19.6 at ss_cold, 19.0 at ss_hot, 11.5 at ff_hot, bench trim's
# deck with the two added).
PLANTED_SKEW = ("XPLANT1 0 xdut.xclk.xb3.n1 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=0.4 "
                "ad=0.261 as=0.261 pd=2.38 ps=2.38\n"
                "XPLANT2 0 xdut.xclk.xb3.n2 0 0 sky130_fd_pr__nfet_01v8 w=0.9 l=0.4 "
                "ad=0.261 as=0.261 pd=2.38 ps=2.38")

# Timing residual budget after calibration (architecture, HRR3 split)
RESIDUAL_RMS_PS = 3.0

STDCELL_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
DECK_FILES = ["design/clkgen.spice", "design/cattail.spice", "bench/fixture.spice",
              "bench/logic.spice"]

IF_SAVE = "v(ifip) v(ifin) v(ifqp) v(ifqn) v(seg)"
P_SAVE = " ".join(f"v(xdut.p{k})" for k in range(8))
SAVE = f"{IF_SAVE} {P_SAVE} v(done) v(cal_ok) i(vdd)"


def fail(message):
    sys.exit(f"whole: {message}")


def kit_cells_needed(netlist, deck_files=DECK_FILES):
    """Kit standard cells the deck's own files use and the cell netlist does not define."""
    used = set()
    for name in deck_files:
        used |= set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", open(os.path.join(ROOT, name)).read()))
    defined = set(re.findall(r"^\.subckt\s+(sky130_fd_sc_hd__\w+)", open(netlist).read(), re.M | re.I))
    return sorted(used - defined)


def write_stdcells(path, cells):
    """Copy the kit's transistor netlists of the given standard cells."""
    text = open(STDCELL_LIB).read()
    out = []
    for cell in cells:
        found = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
        if not found:
            fail(f"{cell} not found in {STDCELL_LIB}")
        out.append(found.group(0))
    open(path, "w").write("\n".join(out) + "\n")


def seg_source(t_start, count):
    """Node seg: record index j inside record j after t_start, each after a guard, else -1."""
    parts = []
    for j in range(count):
        start = t_start + (j + 1) * T_GUARD + j * T_RECORD
        parts.append(f"(time < {start:.6g}) ? -1 : (time < {start + T_RECORD:.6g}) ? {j} :")
    return "BSEG seg 0 V = " + "\n+ ".join(parts) + " -1"


def records_stop(t_start, count):
    """Stop 1 ns past the last record."""
    return t_start + count * (T_GUARD + T_RECORD) + 1e-9


def deck(run):
    a_tone = 0.05 / GAIN_NOMINAL
    t1 = T_RECORDS + T_GUARD + T_RECORD
    includes = "\n".join([f".include {os.environ['SIGNOFF_HEADER']}",
                          f".include {os.environ['SIGNOFF_NETLIST']}",
                          f".include {os.path.join(run, 'stdcells.spice')}"]
                         + [f".include {ROOT}/{name}" for name in DECK_FILES])
    measures = "\n".join(f"meas tran code_t{i} find v(t{i}) at={T_RECORDS:.6g}" for i in range(32))
    return f"""whole circuit from reset
{includes}

* ---- planted skew
{PLANTED_SKEW}

* ---- RF after calibration
* Record 0 holds the two tones and the HRR wanted tone at f_LO + 10 MHz, record 1 the third
* harmonic's tone at 3 f_LO + 10 MHz alone.
.param atone={a_tone:.6g} ahrr={A_HRR} flo={F_LO:.6g} cload=1
BRF rfs 0 V = (time < {T_RECORDS:.6g}) ? 0 : (time < {t1:.6g}) ?
+ atone*(sin(2*pi*(flo+{F_TONES[0]:.6g})*time) + sin(2*pi*(flo+{F_TONES[1]:.6g})*time + 0.7))
+ + ahrr*sin(2*pi*(flo+{F_IF:.6g})*time + 1.3) :
+ ahrr*sin(2*pi*(3*flo+{F_IF:.6g})*time)
{seg_source(T_RECORDS, 2)}

.control
set num_threads=1
* Run without device bypass. Bypass left the detector's slow nodes stale and moved its
* readings by up to 0.6 mV (4 ps of width) from decision to decision. Keep the step cap at
* 10 ps: 20 ps ran past 60 min at tt where 10 ps took 55 (doc/design-notes.md).
option klu
save {SAVE} {" ".join(f"v(t{i})" for i in range(32))}
tran 10p {records_stop(T_RECORDS, 2):.6g}
{measures}
write whole.raw {SAVE}
.endc
.end
"""


def run_ngspice(run):
    path = os.path.join(run, "whole.sp")
    open(path, "w").write(deck(run))
    log_path = os.path.join(run, "whole.log")
    print(f"whole: ngspice on {path}, one thread", flush=True)
    with open(log_path, "w") as log:
        rc = subprocess.call(["ngspice", "-b", path], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    log = open(log_path).read()
    if rc != 0:
        fail(f"ngspice exited {rc} (see whole.log)")
    if re.search(r"^Error|simulation\(s\) aborted|Timestep too small", log, re.M | re.I):
        fail("ngspice reported an error (see whole.log)")
    return m.read_raw(os.path.join(run, "whole.raw")), log


def searched_codes(log, vdd):
    """Codes on the analog side of the buffers at the first record."""
    bits = []
    for i in range(32):
        found = re.search(rf"^code_t{i}\s*=\s*(\S+)", log, re.M)
        if not found:
            fail(f"the measure of trim bit t{i} is missing from whole.log")
        value = float(found.group(1))
        if vdd * 0.1 < value < vdd * 0.9:
            fail(f"trim bit t{i} is at {value:.3f} V at the first record, neither 0 nor 1")
        bits.append(value > vdd / 2)
    return [sum(int(bits[4 * k + b]) << b for b in range(4)) for k in range(8)]


def crossings(t, y, level):
    """Rising and falling crossing times of y through level, linearly interpolated."""
    above = y > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    tc = t[index] + (level - y[index]) * (t[index + 1] - t[index]) / (y[index + 1] - y[index])
    rising = above[index + 1]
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


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # build the logic and the kit cells
    print("whole: compiling rtl/cal_sar.sv", flush=True)
    vvp = os.path.join(run, "cal_sar.vvp")
    if subprocess.call(["iverilog", "-g2012", "-o", vvp, f"{ROOT}/rtl/cal_sar_cosim.sv",
                        f"{ROOT}/rtl/cal_sar.sv"]) != 0:
        fail("iverilog failed on rtl/cal_sar.sv")
    write_stdcells(os.path.join(run, "stdcells.spice"),
                   kit_cells_needed(os.environ["SIGNOFF_NETLIST"]))

    # simulate from reset through both records
    v, log = run_ngspice(run)
    t = v["time"]

    # check the calibration finished in time
    up = np.nonzero(v["v(done)"] > vdd / 2)[0]
    if up.size == 0:
        fail(f"DONE never rose within {records_stop(T_RECORDS, 2) * 1e9:.0f} ns")
    t_done = t[up[0]]
    if t_done > T_RECORDS:
        fail(f"DONE rose at {t_done * 1e9:.1f} ns, after the first record's start "
             f"({T_RECORDS * 1e9:.1f} ns)")
    cal_ok = int(v["v(cal_ok)"][-1] > vdd / 2)
    codes = searched_codes(log, vdd)

    # read record 0: two tones, the HRR wanted tone, supply power
    supply = "i(vdd)" if "i(vdd)" in v else "vdd#branch"
    t0, r0 = post.record(v, 0, post.IF_NAMES + [supply])
    z0 = post.z_of(r0)
    sideband = m.sideband_db(t0, z0, F_TONES)
    if_vpp = post.tone_vpp(t0, z0, F_TONES)
    power_mw = vdd * -float(np.mean(r0[supply])) * 1e3

    # read record 1: the third harmonic's tone, and the pulse widths
    t1, r1 = post.record(v, 1, post.IF_NAMES + [f"v(xdut.p{k})" for k in range(8)])
    hrr3 = m.hrr_db(t0, z0, post.z_of(r1), F_IF)
    widths = widths_ps(t1, r1, vdd)
    width_rms = float(np.std(widths))
    valid = cal_ok == 1 and width_rms <= RESIDUAL_RMS_PS

    print(f"done_ns = {t_done * 1e9:.2f}")
    print(f"cal_ok = {cal_ok}")
    for k, code in enumerate(codes):
        print(f"code{k} = {code}")
    for k, width in enumerate(widths):
        print(f"width{k}_ps = {width:.2f}")
    print(f"width_rms_ps = {width_rms:.3f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"if_vpp = {if_vpp:.4f}")
    print(f"hrr3_searched_db = {hrr3:.3f}")
    if valid:
        print(f"hrr3_cal_db = {hrr3:.3f}")
        print(f"sideband_db = {sideband:.3f}")
    else:
        print("whole: calibration not valid (CAL_OK low or widths beyond the residual budget), "
              "so hrr3_cal_db and sideband_db are not printed")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as error:
        fail(str(error))
