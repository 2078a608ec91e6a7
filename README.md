# cattail-mixer

cattail-mixer is a passive eight-phase harmonic-reject I/Q down-conversion mixer on SKY130
(sky130A), for the observation receiver of a sub-GHz transmitter. Its outputs drive 0.15 pF
differential ADC inputs directly, with no IF amplifier.

A resistive "kill one of eight" core weights three 45-degree-spaced square waves 1 : sqrt2 : 1
in the voltage domain, so the third and fifth LO harmonics cancel. The nfet switches hang from
ground-referenced nodes, and exactly one switch per output conducts at any instant. The 300 MHz
LO comes on chip from a differential 1.2 GHz clock (rail to rail, from 100 ohm per side, with its
duty within 0.5 % of 50 %) through a C2MOS Johnson counter on CK and two follower latches on CKB,
NAND-gated into eight 12.5 % pulses. Each pulse line has a 4-bit varactor trim on two inner
nodes of opposite edges, so a code moves both edges of the line alike. After reset a
successive-approximation search (rtl/cal_sar.sv) sets the trims from a windowed duty-cycle
detector and a StrongARM comparator.

```
 CKP,CKN -> ckrx -> CK,CKB -> johnson A (CK)             -> ph0 ph2 ph4 ph6 -+
                              2 x blatch (CKB, fed by A) -> ph1 ph3 ph5 ph7 -+
 RST_N -> rstsync (counters' reset, order monitor, RUN)
 T[31:0] -> 8 x phbuf (2 x trim4) -> 8 x pgate (NAND only, RUN) -> 8 x swdrv -> P0..P7
                                                                          |
        RFP,RFN -> core (kill one of eight, 32 switches) -> IFIP IFIN IFQP IFQN
                                                                          |
 P0..P7, SEL[7:0], REF[7:0], CHOP, STRB -> ddet (window of N LO periods) -> X,Y,STB
                                           -> sarcmp -> CMP -> cal_sar.sv (clock ph0)
```

## Results

These figures come from one `signoff run` of each configuration in a CI rehearsal (`.ci/run` on
a fresh clone at commit e0d1205, 4,352 s, run K of `doc/design_review.rst`). Every mixer bench
simulates the drawn core's extracted netlist (capacitance only) with the other blocks from their
schematics, and the core's own benches run on the extracted core alone. Every bench that takes
the clock drives CKP at 49.5 % duty. The B lines' latches run on the other clock edge, so HRR3
and HRR5 before trim fall as the duty error grows. Every row not met, and every part not built,
stands in `signoff/pending`, which CI prints.

| figure | tt | ss_cold | ss_hot | ff_hot | limit or budget | bench |
|---|---|---|---|---|---|---|
| conversion loss at 10 MHz IF (dB) | 22.28 | 22.53 | 22.39 | 22.31 | at most 25 | conv |
| IF 3-dB bandwidth into 0.15 pF differential (MHz) | 195.8 | 156.2 | 146.1 | 245.8 | at least 100 | ifbw |
| same, core alone (MHz) | 192.7 | 156.2 | 144.7 | 242.4 | at least 100 | corebw |
| IM3 at 0.1 Vpp per tone at the IF (dBc) | -78.0 | -74.2 | -69.5 | -73.6 | at most -50 | im3 |
| lowest live branch node at that level (V) | +0.035 | +0.046 | +0.039 | +0.030 | budget +0.1, not met | im3 |
| HRR3 at the reset codes (dB) | 49.5 | 48.8 | 48.6 | 47.5 | | hrr |
| HRR5 at the reset codes (dB) | 47.5 | 49.9 | 47.9 | 43.0 | at least 34, target 40 | hrr |
| start-up, worst of eight cases (ns) | 12.9 | 13.2 | 13.2 | 12.7 | at most 100 | startup |
| B lines' mean duty against A lines' (ps) | 0.08 | 0.77 | 0.22 | 0.07 | at most 1.5 | pulses |
| switch-gate edge, 10-90 % (ps) | 54.0 | 72.4 | 70.1 | 51.3 | budget 60, not met | pulses |
| trim step, mean over the 15 code steps (ps) | 4.74 | 5.73 | 6.15 | 4.40 | 3.6 to 10 | trim |
| trim monotonic in every code step (1 if so) | 1 | 1 | 1 | 1 | 1 | trim |
| whole from reset: CAL_OK | 1 | 1 | 1 | 1 | 1 | whole |
| same: pulse widths rms after the search (ps) | 2.07 | 2.78 | 3.57 | 3.09 | budget 3 | whole |
| same: HRR3 with the searched codes (dB) | 53.1 | 52.3 | 50.2 | 58.8 | at least 34 once valid | whole |
| same: wanted over image, worst tone (dB) | 62.5 | 58.3 | | | at least 30 once valid | whole |
| same: supply power after DONE (mW) | 5.20 | 4.11 | 4.28 | 6.62 | at most 6 at tt, budget 4.5 | whole |

The calibration is valid at tt and ss_cold, so the rows function, function_tt, hrr3_cal and power
are met there. At ss_hot and ff_hot the search ends with CAL_OK 1 but leaves the widths just above
the 3 ps rms residual budget, so whole withholds the calibrated figures there, although HRR3 with
the searched codes is 50.2 and 58.8 dB. The calibration logic's reset test finds no unknown
output, and through the OpenROAD flow it routes with no violation, with +0.071 ns of setup and
+0.109 ns of hold slack at the slow and fast corners with a 5 % derate (benches logic and flow).

The switching core alone, `signoff run signoff/core.toml` in the same rehearsal:

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| level ratio b/a against 1+sqrt2 (%) | 0.002 | 0.033 | 0.024 | 0.102 | at most 0.2 |
| short-circuit current ratio against 1+sqrt2 (%) | 0.002 | 0.051 | 0.073 | 0.108 | at most 0.2 |
| output conductance spread over the slots (%) | 0.002 | 0.020 | 0.046 | 0.008 | at most 0.1 |
| HRR3 with ideal pulses, nominal IF load (dB) | 63.9 | 62.2 | 59.6 | 60.1 | at least 55 |
| HRR5 with ideal pulses, nominal IF load (dB) | 59.2 | 64.4 | 62.1 | 58.3 | at least 55 |

The drawn core is 156.3 x 103.6 um (16,259 um^2 as sign-off reads it), DRC clean and LVS
matched (`doc/core-layout.md`). HRR5 sits below HRR3 at tt and ff_hot because the coupling
between neighbouring branch nodes loads each node by an amount that depends on its neighbours'
RF phase (extracted core, run N of `doc/design_review.rst`: `make sweep-d10`, `doc/sweeps/d10.txt`).

Over 20 fixed-seed mismatch samples at tt and 1.62 V (bench mismatch, same rehearsal), every
sample reaches HRR3 of 32.9 to 46.6 dB after the search, above 30 dB, in 439 to 487 s each, so
the row hrr3_mismatch is met. 18 of the 20 leave the widths above the 3 ps rms budget and 11
end with CAL_OK 0 (`signoff/pending`, calibration_residual). `make sweep-mismatch` has run the
whole circuit's own calibration on all 20 samples beside the search (schematic, run O,
`doc/sweeps/mismatch.txt`).
It reaches HRR3 of 32.9 to 51.0 dB and ends with CAL_OK 1 in 11 of them, and the two searches'
codes agree within 1 LSB a line in 15 of the 19 samples that both finished.

The detector's bench is run outside sign-off, since no row reads it. Its figures, from
`signoff sim signoff/cattail.toml ddet --corner C` on the detector of commit a88dc9b:

| figure | tt | ss_cold | ss_hot | ff_hot | budget |
|---|---|---|---|---|---|
| output per LSB of 5 ps width (mV) | 0.525 | 0.393 | 0.366 | 0.696 | |
| residual after the step-1 correction, mean over the lines, direct / exchanged (LSB) | +0.006 / +0.005 | +0.050 / +0.045 | +0.053 / +0.043 | -0.057 / -0.056 | 0.1 |
| residual spread over the lines, direct / exchanged (LSB) | 0.031 / 0.022 | 0.018 / 0.021 | 0.029 / 0.032 | 0.035 / 0.015 | 0.15 |
| strobe path and comparator for 0.5 LSB (ns) | 1.24 | 2.44 | 1.84 | 0.85 | about 2.5 at ss_cold |

The whole circuit has 1,011 MOSFETs (`python3 bench/mosfets.py`) and simulates 1,313 ns, which
took 45 to 64 min on one thread at the four corners in the same rehearsal, beside the other
benches.

## Use

You need the machine's `signoff` command, which is the project's sign-off. Its last line is the
verdict, and only SIGNOFF PASS is signed off. You also need ngspice 45 with d_cosim and its
shared library, Icarus Verilog 13, Magic with the sky130A set-up, the OpenROAD flow scripts with
sky130hd, and Python 3. `make test` installs the pinned Python packages of `requirements.txt`
(numpy, scipy, pytest, cocotb) before it runs.

| command | what it does |
|---|---|
| `make test` | measurement code and calibration-logic tests (pytest) |
| `make whole` | the whole circuit from reset at typical, with its figures |
| `make layout` | draws the switching core into `build/layout/core.gds` (Magic) |
| `make layout-plot` | draws the layout picture `doc/core-layout.png` from the GDS (KLayout) |
| `make signoff` | every check of `signoff/cattail.toml` and `signoff/core.toml` |
| `make sweep-corners` | every mixer bench but whole at the four corners, into `doc/sweeps/` |
| `make sweep-cload` | hrr at the nominal and twice the IF load, into `doc/sweeps/` |
| `make sweep-d10` | the core's HRR5 cause split of `signoff/d10.toml` at the four corners, into `doc/sweeps/` |
| `make -j3 sweep-crossings` | short benches at the crossing corners of `signoff/crossings.toml`, into `doc/sweeps/` |
| `make sweep-mismatch` | the trim search and the whole circuit on the same 20 mismatch samples, into `doc/sweeps/` (`SWEEP_SAMPLES=N` runs the first N, `SWEEP_JOBS=J` sets the parallel runs) |

`.ci/run` is CI. It runs `make test`, prints `signoff/pending`, draws the core with
`make layout`, then runs `signoff run` on each configuration.

## Layout of the repository

| folder | contents |
|---|---|
| `design/` | one block a file, hand-written SPICE |
| `rtl/` | the calibration logic and its d_cosim wrapper |
| `bench/` | ngspice decks and bench scripts |
| `layout/` | the Magic script that draws the switching core |
| `model/` | the Python model of the detector's strobe answers, used by the trim search |
| `signoff/` | configurations, the locked limits and `pending` |
| `tests/` | pytest and the RTL bench |
| `flow/` | the OpenROAD configuration and constraints of the logic |
| `doc/` | design notes, the review table and recorded sweeps |
