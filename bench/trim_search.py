"""Trim search against the strobe model."""
import json
import os
import sys

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge, Timer

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import strobe  # noqa: E402

# ph0 of the 300 MHz LO, rounded to an even number of ps
CLOCK_PS = 3334
# cal_sar.sv takes 320 cycles from reset release to DONE (tests/tb_cal_sar.sv)
MOST_CYCLES = 400


def one_hot_index(value):
    """Index of the single set bit, or None."""
    index = [k for k in range(8) if value >> k & 1]
    return index[0] if len(index) == 1 else None


@cocotb.test()
async def search(dut):
    """Run cal_sar.sv from reset, answering every strobe from the figures file."""
    figures = strobe.load(os.environ["MISMATCH_FIGURES"])
    cocotb.start_soon(Clock(dut.clk, CLOCK_PS, unit="ps").start())

    # reset
    dut.rst_n.value = 0
    dut.cmp.value = 0
    await ClockCycles(dut.clk, 4)
    await Timer(CLOCK_PS // 3, unit="ps")
    dut.rst_n.value = 1

    # answer each request from the codes then loaded
    decisions = []
    cycles = 0
    while not dut.done.value:
        await RisingEdge(dut.clk)
        cycles += 1
        if cycles > MOST_CYCLES:
            raise AssertionError(f"DONE not up after {MOST_CYCLES} cycles")
        if dut.strb.value and not decisions_open(decisions):
            pulse = one_hot_index(int(dut.sel.value))
            if pulse is None:
                raise AssertionError(f"request with SEL {dut.sel.value}")
            chop = int(dut.chop.value)
            codes = strobe.codes_of(int(dut.trim.value))
            answer = strobe.answer(figures, pulse, chop, codes)
            decisions.append({"pulse": pulse, "chop": chop, "codes": codes, "cmp": answer, "open": True})
            dut.cmp.value = answer
        elif not dut.strb.value and decisions_open(decisions):
            decisions[-1]["open"] = False

    # report the searched codes
    codes = strobe.codes_of(int(dut.trim.value))
    result = {"codes": codes, "cal_ok": int(dut.cal_ok.value), "cycles": cycles,
              "decisions": [{key: d[key] for key in ("pulse", "chop", "codes", "cmp")} for d in decisions]}
    with open(os.environ["MISMATCH_RESULT"], "w") as handle:
        json.dump(result, handle, indent=1)
    dut._log.info("search done after %d cycles, %d decisions, codes %s, cal_ok %d",
                  cycles, len(decisions), codes, result["cal_ok"])


def decisions_open(decisions):
    return bool(decisions) and decisions[-1]["open"]


def run_search(figures_path, folder):
    """Build cal_sar.sv in Icarus, run the search in a child process, return its result."""
    from cocotb_tools.runner import get_runner

    result_path = os.path.join(folder, "search_result.json")
    if os.path.exists(result_path):
        os.remove(result_path)
    runner = get_runner("icarus")
    build = os.path.join(folder, "search_build")
    print("mismatch: building rtl/cal_sar.sv for the search", flush=True)
    runner.build(sources=[os.path.join(ROOT, "rtl", "cal_sar.sv")], hdl_toplevel="cal_sar",
                 build_dir=build, always=True, log_file=os.path.join(folder, "search_build.log"))
    print("mismatch: running the search under cocotb", flush=True)
    runner.test(test_module="trim_search", hdl_toplevel="cal_sar", build_dir=build, test_dir=folder,
                extra_env={"MISMATCH_FIGURES": os.path.abspath(figures_path),
                           "MISMATCH_RESULT": result_path,
                           "PYTHONPATH": os.pathsep.join([os.path.dirname(os.path.abspath(__file__)),
                                                          os.environ.get("PYTHONPATH", "")])},
                log_file=os.path.join(folder, "search.log"))
    if not os.path.exists(result_path):
        raise RuntimeError(f"the search wrote no result (see {os.path.join(folder, 'search.log')})")
    with open(result_path) as handle:
        return json.load(handle)
