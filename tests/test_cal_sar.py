"""Trim search bench in Icarus."""

import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Protocol defaults of rtl/cal_sar.sv
SETTLE, SETTLE_SEL, INIT_SETTLE, NWIN = 3, 4, 7, 2
DECISIONS = 34

# Synchroniser and first load, the first decision, seven after a change of SEL, 26 after a code
CYCLES = 3 + (INIT_SETTLE + NWIN + 4) + 7 * (SETTLE_SEL + NWIN + 4) + 26 * (SETTLE + NWIN + 4)


def run_bench(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus (iverilog, vvp) is needed"
    out = tmp_path / "tb_cal_sar.vvp"

    # Compile
    print("compiling rtl/cal_sar.sv with tests/tb_cal_sar.sv", flush=True)
    cmd = [iverilog, "-g2012", "-o", str(out),
           str(ROOT / "rtl" / "cal_sar.sv"), str(ROOT / "tests" / "tb_cal_sar.sv")]
    subprocess.run(cmd, check=True, capture_output=True, text=True)

    # Run
    print("running the bench", flush=True)
    run = subprocess.run([vvp, "-n", str(out)], capture_output=True, text=True, timeout=900)
    return run.returncode, run.stdout


def figure(log, name):
    found = re.search(rf"^{name} = ([0-9.]+)$", log, re.M)
    assert found, f"no '{name} = ' line"
    return float(found.group(1))


def test_cal_sar_bench_passes(tmp_path):
    rc, log = run_bench(tmp_path)
    lines = log.strip().splitlines()
    assert rc == 0, log[-3000:]
    assert "failures = 0" in lines, log[-3000:]
    assert "reset_unknowns = 0" in lines, log[-3000:]
    assert "PASS" in lines, log[-3000:]

    # Main case
    case_a = [line for line in lines if line.startswith("A: done")]
    assert case_a, log[-3000:]
    assert f"{DECISIONS} decisions" in case_a[0] and "cal_ok 1" in case_a[0], case_a[0]
    assert figure(log, "decisions") == DECISIONS
    assert figure(log, "cycles_to_done") == CYCLES
