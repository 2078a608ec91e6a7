"""Mismatch sweep record."""
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff/sweep-mismatch.toml")
RUNS = os.path.join(ROOT, "build/signoff/sweep-mismatch.sim.whole+mismatch/spec")
POINT = "tt_plant_1.0_vdd_1.62"


def figures(bench, seed):
    """{name: value} printed by one run (seed None: without mismatch), or the reason there are none."""
    point = POINT if seed is None else f"{POINT}_sample_{seed}"
    log = os.path.join(RUNS, bench, point, "command.log")
    if not os.path.exists(log):
        return "not run"
    text = open(log).read()
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    if not found:
        lines = text.strip().splitlines()
        return "failed: " + (lines[-1][:100] if lines else "empty log")
    return found


def sample_count():
    """Samples of the configuration's whole row."""
    with open(CONFIG, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["samples"] for row in rows if row["name"] == "whole_mismatch_cal_ok")


def commit():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()


def codes(found):
    return " ".join(found.get(f"code{k}", "?") for k in range(8))


def main(command):
    samples = sample_count()
    rows = [f"Made by `{command}` on commit {commit()}: bench whole (the full transistor calibration) and bench",
            f"mismatch (the trim search on the model) on the same mismatch samples (1 to {samples}) at tt",
            "and 1.62 V, both with bench whole's planted skew on line 3, so that the codes compare",
            "line by line. whole's HRR3 is its hrr3_searched_db (printed whatever CAL_OK says). A",
            "sample that was not run says so.",
            "",
            "| sample | whole codes | whole CAL_OK | whole HRR3 (dB) | search codes | search CAL_OK "
            "| search HRR3 (dB) | largest code difference | whole widths (ps rms) | search widths (ps rms) |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for seed in range(1, samples + 1):
        full, search = figures("whole", seed), figures("mismatch", seed)
        cells = []
        for found, hrr in ((full, "hrr3_searched_db"), (search, "hrr3_cal_db")):
            if isinstance(found, str):
                cells += [found, "", ""]
            else:
                cells += [codes(found), found.get("cal_ok", "?"), found.get(hrr, "?")]
        if isinstance(full, dict) and isinstance(search, dict):
            try:
                difference = str(max(abs(int(full[f"code{k}"]) - int(search[f"code{k}"])) for k in range(8)))
            except (KeyError, ValueError):
                difference = "?"
        else:
            difference = ""
        widths = [found.get(name, "?") if isinstance(found, dict) else ""
                  for found, name in ((full, "width_rms_ps"), (search, "width_rms_cal_ps"))]
        rows.append(f"| {seed} | " + " | ".join(cells + [difference] + widths) + " |")
        print(f"sweep-mismatch: sample {seed} recorded", file=sys.stderr)
    # whole without mismatch at the same supply and plant
    nominal = figures("whole", None)
    if isinstance(nominal, str):
        rows += ["", f"whole without mismatch: {nominal}"]
    else:
        rows += ["", f"whole without mismatch: codes {codes(nominal)}, CAL_OK {nominal.get('cal_ok', '?')}, "
                 f"HRR3 {nominal.get('hrr3_searched_db', '?')} dB, widths {nominal.get('width_rms_ps', '?')} ps rms"]

    out = os.path.join(ROOT, "doc/sweeps/mismatch.txt")
    with open(out, "w") as handle:
        handle.write("\n".join(rows) + "\n")


if __name__ == "__main__":
    main(" ".join(sys.argv[1:]) or "make sweep-mismatch")
