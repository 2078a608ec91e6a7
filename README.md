# cattail-mixer

cattail-mixer is a passive eight-phase harmonic-reject I/Q down-conversion mixer on SKY130
(sky130A), for the observation receiver of a sub-GHz transmitter. Its outputs drive 0.15 pF
differential ADC inputs directly, with no IF amplifier.

A resistive "kill one of eight" core weights three 45-degree-spaced square waves 1 : sqrt2 : 1
in the voltage domain, so the third and fifth LO harmonics cancel. The nfet switches hang from
ground-referenced nodes, and exactly one switch per output conducts at any instant. The 300 MHz
LO comes on chip from a differential 1.2 GHz clock through a C2MOS Johnson counter on CK and two
follower latches on CKB, NAND-gated into eight 12.5 % pulses. Each pulse line has a 4-bit
varactor trim on two inner nodes of opposite edges, so a code moves both edges of the line
alike. After reset a successive-approximation search (rtl/cal_sar.sv) sets the trims
from a windowed duty-cycle detector and a StrongARM comparator.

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

These figures are on the schematic core with the MIM trim, from one `signoff run` of each
configuration in a CI rehearsal (`.ci/run` on a fresh clone at commit 7d49981, 2,372 s), unless
a row names another run. They describe that version, not this one: the core is now drawn and
every bench simulates its extracted netlist, the trim is a varactor bank, and the comparator no
longer remembers its last decision. The figures of this version that were run stand in
`signoff/pending`, `doc/core-layout.md` and `doc/design-notes.md`, each with its run. Every row not met, and every part not built, stands in
`signoff/pending`, which CI prints.

| figure | tt | ss_cold | ss_hot | ff_hot | limit or budget | bench |
|---|---|---|---|---|---|---|
| conversion loss at 10 MHz IF (dB) | 22.80 | 23.11 | 23.39 | 22.70 | at most 25 | conv |
| IF 3-dB bandwidth into 0.15 pF differential (MHz) | 214.3 | 171.9 | 157.7 | 273.6 | at least 100 | ifbw |
| same, core alone (MHz) | 214.5 | 172.0 | 159.5 | 272.5 | at least 100, extracted | corebw |
| IM3 at 0.1 Vpp per tone at the IF (dBc) | -81.1 | -75.1 | -70.7 | -78.5 | at most -50 | im3 |
| lowest live branch node at that level (V) | +0.041 | +0.049 | +0.055 | +0.035 | budget +0.1, not met | im3 |
| HRR3 at the reset codes (dB) | 42.1 | 37.5 | 38.3 | 46.8 | | hrr |
| HRR5 at the reset codes (dB) | 42.3 | 42.1 | 43.6 | 41.1 | at least 34 | hrr |
| start-up, worst of eight cases (ns) | 12.7 | 13.0 | 13.0 | 12.6 | at most 100 | startup |
| whole from reset: CAL_OK | 1 | 1 | 1 | 0 | 1 | whole |
| same: pulse widths rms after the search (ps) | 2.22 | 3.63 | 3.45 | 4.94 | budget 3 | whole |
| same: HRR3 with the searched codes (dB) | 46.2 | 38.9 | 39.4 | 55.6 | at least 34 once valid | whole |
| same: wanted over image, worst tone (dB) | 72.9 | | | | at least 30 once valid | whole |
| same: supply power after DONE (mW) | 4.39 | 3.52 | 3.64 | 5.42 | at most 6 at tt | whole |

HRR5 is read at 20 MHz IF in the same record as HRR3 (doc/design-notes.md, mixer benches). The
whole circuit calibrates in 320 clock cycles (DONE at 1,071 ns at every corner). At tt the
search leaves the widths within 2.22 ps rms, so whole prints the sideband and the calibrated
HRR3 and the rows function_tt, hrr3_cal and power are met there. At ss_cold and ss_hot the
residuals are the trim's rounding at an LSB of 8.76 and 7.92 ps, and at ff_hot the search ends
with CAL_OK 0, so whole withholds those figures and the rows function and hrr3_cal stay open
(doc/design-notes.md, whole-circuit bench). The calibration logic's reset test finds no unknown
output, and through the OpenROAD flow it routes with no violation, with +0.071 ns of setup and
+0.109 ns of hold slack at the slow and fast corners with a 5 % derate (benches logic and flow).

The trim's bench, `signoff sim signoff/cattail.toml trim --corner C` on this version:

| figure | tt | ss_cold | ss_hot | ff_hot | budget |
|---|---|---|---|---|---|
| LSB (ps) | 4.75 | 8.76 | 7.92 | 3.01 | about 5 at tt, at most 10 at ss_cold, at least 3.6 at ff_hot |
| range, code 0 to 15 (ps) | 71.2 | 131.4 | 118.8 | 45.1 | |
| pulse end against pulse start moved by the trim | 0.983 | 1.008 | 0.983 | 0.954 | |

The detector's bench is run outside sign-off, since no row reads it. Its figures, from
`signoff sim signoff/cattail.toml ddet --corner C` on the detector of this version:

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| output per LSB of 5 ps width (mV) | 0.519 | 0.388 | 0.687 | |
| residual after the step-1 correction, mean over the lines, direct / exchanged (LSB) | -0.062 / -0.061 | 0.038 / 0.034 | -0.217 / -0.206 | 0.1 |
| residual spread over the lines, direct / exchanged (LSB) | 0.059 / 0.029 | 0.022 / 0.012 | 0.156 / 0.078 | 0.15 |
| error of an 8-LSB code step after three cycles (LSB) | -0.010 | -0.028 | -0.009 | 0.25 |
| strobe path and comparator for 0.5 LSB (ns) | 1.01 | 2.04 | 0.69 | about 4.8 at ss_cold |

The whole circuit has 903 MOSFETs (`python3 bench/mosfets.py`) and simulates 1,313 ns, which
took 26.9 min on one thread at tt alone on the machine.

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
| `make signoff` | every check of `signoff/cattail.toml` and `signoff/core.toml` |
| `make sweep-corners` | every mixer bench but whole at the four corners, into `doc/sweeps/` |
| `make sweep-cload` | hrr at the nominal and twice the IF load, into `doc/sweeps/` |
| `make -j3 sweep-crossings` | short benches at the crossing corners of `signoff/crossings.toml`, into `doc/sweeps/` |
| `make sweep-mismatch` | the trim search and the whole circuit on the same 20 mismatch samples, into `doc/sweeps/` |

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
