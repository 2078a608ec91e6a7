"""logic: the calibration logic's reset test in Icarus, for the row logic_reset.

What it measures, and why: rtl/cal_sar.sv is run by its self-checking Icarus bench
(tests/tb_cal_sar.sv, the same bench make test runs), which counts the outputs that are unknown
(x or z) after reset: logic.reset_unknowns. A logic output left unknown would enter the analog
through a bridge as an undefined level and leave a trim code undefined (design review R9).
It also prints that bench's own count of failed checks as rtl_bench_failures. It does not print
logic.failures: the row logic_bench asks for the bench around the Python model of the core,
which is not built yet (signoff/pending).

Runs under signoff as a command bench with no corners (RTL only); works in $SIGNOFF_DIR (or a
temporary folder when run by hand); exits non-zero when Icarus fails or a count is missing.
"""
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    run = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="cattail-logic-")
    vvp = os.path.join(run, "tb_cal_sar.vvp")
    cmd = ["iverilog", "-g2012", "-o", vvp, f"{ROOT}/tests/tb_cal_sar.sv", f"{ROOT}/rtl/cal_sar.sv"]
    if subprocess.call(cmd) != 0:
        sys.exit("logic: iverilog failed")
    out = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, timeout=600)
    open(os.path.join(run, "tb.log"), "w").write(out.stdout + out.stderr)
    if out.returncode != 0:
        sys.exit(f"logic: vvp exited {out.returncode} (see tb.log)")
    counts = {}
    for key in ("failures", "reset_unknowns"):
        found = re.search(rf"^{key} = (\d+)$", out.stdout, re.M)
        if not found:
            sys.exit(f"logic: the bench printed no '{key} = n' line (see tb.log)")
        counts[key] = int(found.group(1))
    print(f"reset_unknowns = {counts['reset_unknowns']}")
    print(f"rtl_bench_failures = {counts['failures']}")


if __name__ == "__main__":
    main()
