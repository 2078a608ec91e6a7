"""MOSFET count of the whole circuit."""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELL_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+")


def subcircuits(text):
    """Each subcircuit's body lines, joined over continuation lines, by lower-case name."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    out, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            out[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            out[name].append(words)
    return out


def count(name, cells, memo):
    """MOSFETs inside one subcircuit, through every level below it."""
    if name in memo:
        return memo[name]
    total = 0
    for words in cells[name]:
        if not words[0].lower().startswith("x"):
            continue
        model = next((w for w in words[1:] if MOSFET.fullmatch(w)), None)
        if model:
            total += 1
            continue
        if any(w.startswith("sky130_fd_pr__") for w in words[1:]):
            continue
        child = next((w.lower() for w in reversed(words[1:]) if "=" not in w and w.lower() in cells), None)
        if child is None:
            sys.exit(f"mosfets: {name}: instance {words[0]} names no known subcircuit")
        total += count(child, cells, memo)
    memo[name] = total
    return total


def main():
    text = open(STDCELL_LIB).read()
    for path in sorted(os.listdir(os.path.join(ROOT, "design"))):
        text += "\n" + open(os.path.join(ROOT, "design", path)).read()
    cells = subcircuits(text)
    memo = {}

    # count each block and the whole mixer
    print("mosfets: per block, through every level", flush=True)
    for block in ["ckrx", "c2dff", "tspcflop", "blatch", "johnson", "rstsync", "phbuf", "trim4", "pgate",
                  "swdrv", "clkgen", "core", "ddet", "sarcmp", "cattail"]:
        if block in cells:
            print(f"{block}_mosfets = {count(block, cells, memo)}")

    # add the logic's output buffers and the CMP buffer of the whole-circuit deck
    logic = open(os.path.join(ROOT, "bench", "logic.spice")).read()
    fixture = open(os.path.join(ROOT, "bench", "fixture.spice")).read()
    buffers = 0
    for deck in (logic, fixture):
        for cell in re.findall(r"^X\S+ .*?(sky130_fd_sc_hd__\w+)\s*$", deck, re.M):
            buffers += count(cell.lower(), cells, memo)
    print(f"logic_buffers_mosfets = {buffers}")
    print(f"whole_mosfets = {count('cattail', cells, memo) + buffers}")


if __name__ == "__main__":
    main()
