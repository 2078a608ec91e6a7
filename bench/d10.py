"""Core HRR5 cause split"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402
import post  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESISTOR = "sky130_fd_pr__res_high_po_0p69"
DIODE = "sky130_fd_pr__diode_pw2nd_05v5"
F_CAP = 1e9
BRANCH_NODE = re.compile(r"^n[iq][pn]\d$", re.I)

# Variants of the core: which parts of its frequency response each keeps
VARIANTS = {
    "kit": dict(resistor="kit", wiring="all", diode=True),
    "ideal_r_end_c": dict(resistor="ideal_end_c", wiring="all", diode=True),
    "ideal_r": dict(resistor="ideal", wiring="all", diode=True),
    "coupling_grounded": dict(resistor="kit", wiring="coupling_grounded", diode=True),
    "no_coupling": dict(resistor="kit", wiring="no_coupling", diode=True),
    "no_wiring": dict(resistor="kit", wiring="none", diode=True),
    "no_diode": dict(resistor="kit", wiring="all", diode=False),
    "switches_only": dict(resistor="ideal", wiring="none", diode=False),
}


def say(message):
    print(f"d10: {message}", file=sys.stderr, flush=True)


def fail(message):
    print(f"d10: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def ngspice(folder, name, text):
    """Run one deck in its own folder; return the log."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Timestep too small", log, re.M | re.I):
        fail(f"ngspice failed on {path} (see {name}.log)")
    return log


def strip_figures(run, header, lengths):
    """DC resistance and the capacitance at one end of each strip length, from the kit model."""
    lines = [f"{RESISTOR} strips", f".include {header}"]
    for i, length in enumerate(lengths):
        lines += [f"V{i} a{i} 0 dc 1 ac 1", f"VI{i} a{i} b{i} 0",
                  f"X{i} b{i} 0 0 {RESISTOR} l={length}"]
    lines += [".control", "set num_threads=1", "op"]
    for i in range(len(lengths)):
        lines += [f"let r{i} = abs(1/i(VI{i}))", f"echo r_{i} = $&r{i}"]
    lines += [f"ac lin 1 {F_CAP:g} {F_CAP:g}"]

    # Read the end capacitance from the admittance's imaginary part, the far end shorted.
    for i in range(len(lengths)):
        lines += [f"let c{i} = abs(imag(i(VI{i})))/(2*pi*{F_CAP:g})", f"echo c_{i} = $&c{i}"]
    lines += [".endc", ".end", ""]
    log = ngspice(os.path.join(run, "strips"), "strips", "\n".join(lines))
    values = {}
    for i, length in enumerate(lengths):
        r = re.search(rf"^r_{i} = (\S+)", log, re.M)
        c = re.search(rf"^c_{i} = (\S+)", log, re.M)
        if not r or not c:
            fail(f"strip {length}: no resistance or capacitance in strips.log")
        values[length] = (float(r.group(1)), float(c.group(1)))
    return values


def variant_netlist(netlist, strips, resistor, wiring, diode):
    """The extracted core with its resistors, wiring capacitors and diodes kept or replaced."""
    out = []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            out.append(line)
            continue
        if re.match(r"^C", fields[0]):
            # Keep a branch-node to branch-node capacitor only with all the wiring.
            coupling = all(BRANCH_NODE.match(node) for node in fields[1:3])
            if wiring == "none" or (wiring == "no_coupling" and coupling):
                continue

            # Move a coupling capacitor to ground at both ends, so that each node keeps its load.
            if wiring == "coupling_grounded" and coupling:
                out += [f"{fields[0]}a {fields[1]} VSS {fields[3]}", f"{fields[0]}b {fields[2]} VSS {fields[3]}"]
                continue
        if not diode and DIODE in fields:
            continue
        if resistor != "kit" and RESISTOR in fields:
            name, a, b = fields[0], fields[1], fields[2]
            length = re.search(r"\bl=(\S+)", line).group(1)
            r, c = strips[length]
            out.append(f"R{name} {a} {b} {r:.6g}")
            if resistor == "ideal_end_c":
                out += [f"C{name}a {a} VSS {c:.6g}", f"C{name}b {b} VSS {c:.6g}"]
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def deck_body(bench):
    """A bench deck without its title line."""
    with open(os.path.join(ROOT, "bench", f"{bench}.sp")) as handle:
        return handle.read().split("\n", 1)[1]


def main():
    run = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()

    # measure the kit strips
    lengths = sorted(set(re.findall(rf"{RESISTOR}\s+l=(\S+)", netlist)), key=float)
    if not lengths:
        fail(f"no {RESISTOR} in {os.environ['SIGNOFF_NETLIST']}")
    strips = strip_figures(run, header, lengths)
    for length, (r, c) in strips.items():
        say(f"strip l={length}: {r / 1e3:.3f} kohm, {c * 1e15:.3f} fF at each end")
        print(f"strip_{length.replace('.', 'p')}_kohm = {r / 1e3:.4f}")
        print(f"strip_{length.replace('.', 'p')}_end_ff = {c * 1e15:.4f}")

    # run each variant
    for name, keep in VARIANTS.items():
        folder = os.path.join(run, name)
        os.makedirs(folder, exist_ok=True)
        cells = os.path.join(folder, "cells.spice")
        with open(cells, "w") as handle:
            handle.write(variant_netlist(netlist, strips, **keep))
        top = f".include {header}\n.include {cells}\n"
        say(f"{name}: corehrr")
        ngspice(folder, "corehrr", f"corehrr {name}\n{top}{deck_body('corehrr')}")
        figures = post.hrr(m.read_raw(os.path.join(folder, "corehrr.raw")))
        print(f"hrr3_{name}_db = {figures['hrr3_db']:.3f}")
        print(f"hrr5_{name}_db = {figures['hrr5_db']:.3f}")
        say(f"{name}: corebranch")
        log = ngspice(folder, "corebranch", f"corebranch {name}\n{top}{deck_body('corebranch')}")
        printed = {"delay3_signed_ps": f"delay3_{name}_ps", "delay5_signed_ps": f"delay5_{name}_ps",
                   "node_ratio3_min": f"node_ratio3_min_{name}", "node_ratio3_max": f"node_ratio3_max_{name}",
                   "node_ratio5_min": f"node_ratio5_min_{name}", "node_ratio5_max": f"node_ratio5_max_{name}"}
        for key, figure in printed.items():
            found = re.search(rf"^{key} = (\S+)", log, re.M)
            if not found:
                fail(f"{name}: no {key} in corebranch.log")
            print(f"{figure} = {float(found.group(1)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as error:
        fail(str(error))
