"""Compile rtl/cal_sar.sv with its self-checking bench (tests/tb_cal_sar.sv) in Icarus and run
it: the bench must print PASS, no failure and no unknown output after reset."""

import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_bench(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus (iverilog, vvp) is needed"
    out = tmp_path / "tb_cal_sar.vvp"
    cmd = [iverilog, "-g2012", "-o", str(out),
           str(ROOT / "rtl" / "cal_sar.sv"), str(ROOT / "tests" / "tb_cal_sar.sv")]
    subprocess.run(cmd, check=True, capture_output=True, text=True)
    run = subprocess.run([vvp, "-n", str(out)], capture_output=True, text=True, timeout=600)
    return run.returncode, run.stdout


def test_cal_sar_bench_passes(tmp_path):
    rc, log = run_bench(tmp_path)
    lines = log.strip().splitlines()
    assert rc == 0, log[-3000:]
    assert "failures = 0" in lines, log[-3000:]
    assert "reset_unknowns = 0" in lines, log[-3000:]
    assert "PASS" in lines, log[-3000:]
    # the main case calibrated: 34 decisions, DONE within 600 cycles
    case_a = [l for l in lines if l.startswith("A: done")]
    assert case_a and "34 decisions" in case_a[0] and "cal_ok 1" in case_a[0]
