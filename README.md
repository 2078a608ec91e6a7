# cattail-mixer

cattail-mixer is a passive eight-phase harmonic-reject I/Q down-conversion mixer on SKY130
(sky130A), for the observation receiver of a sub-GHz transmitter. A resistive "kill one of
eight" core weights three 45-degree-spaced square waves 1 : sqrt2 : 1 in the voltage domain, so
the third and fifth LO harmonics cancel; the nfet switches hang from ground-referenced nodes and
exactly one switch per output conducts at any instant. The 300 MHz LO comes on chip from a
differential 1.2 GHz clock through a C2MOS Johnson counter on CK and two follower latches on
CKB (the other four phases, half a clock period later), NAND-gated into eight 12.5 %
pulses, each line with a 4-bit capacitor trim that a start-up search (rtl/cal_sar.sv) sets from
an RC duty detector and a StrongARM comparator. The outputs drive 0.15 pF differential ADC
inputs directly.

```
 CKP,CKN -> ckrx -> CK,CKB -> johnson A (CK)      -> ph0 ph2 ph4 ph6 -+
                              2 x blatch (CKB, fed by A) -> ph1 ph3 ph5 ph7 -+
 RST_N -> rstsync (counters' reset RB, order monitor PH0/PH1/PH3, RUN)
 T[31:0] -> 8 x phbuf + trim4 -> 8 x pgate (NAND only, RUN) -> 8 x swdrv -> P0..P7
                                                                      |
        RFP,RFN -> core (kill one of eight, 32 switches) -> IFIP IFIN IFQP IFQN (0.15 pF diff.)
                                                                      |
        P0..P7 -> ddet (P_SEL vs mean, CHOP) -> X,Y -> sarcmp -> CMP -> cal_sar.sv (on ph0)
```

## Results

First cut, not signed off. Every row not met, and every part not built, is in `signoff/pending`,
which CI prints. All figures below are on the schematic (no layout yet), from
`signoff sim signoff/cattail.toml BENCH --corner C` runs of this version unless said otherwise.

| figure | tt | ss_cold | ss_hot | ff_hot | limit | bench |
|---|---|---|---|---|---|---|
| conversion loss (dB) | 22.75 | 22.75 | 23.19 | 22.76 | <= 25 | conv |
| IF bandwidth, 0.15 pF diff. (MHz) | 214 | 172 | 157 | 273 | >= 100 | ifbw |
| IM3 at 0.1 Vpp/tone IF (dBc) | -93.6 | -86.3 | -77.8 | IM3_FFH | <= -50 | im3 |
| lowest live branch node at that level (V) | -0.10 | | | | budget >= +0.1 | im3 |
| HRR3 / HRR5 at reset codes (dB) | 43.0 / 43.0 | HRR_SSC | 38.3 / 42.9 | HRR_FFH | HRR5 >= 34 | hrr |
| start-up, worst of 8 cases (ns) | 12.9 | 14.2 | 14.2 | 12.7 | <= 100 | startup |
| pulse widths (ps) | 389-403 | 393-412 | 364-379 | 390-402 | | pulses |
| pulse gaps at vdd/2 (ps) | 16.0-24.9 | 6.1-20.3 | 39.0-50.8 | 17.2-24.3 | budget 5-25 | pulses |
| pulse edge 10-90 % (ps) | 53 | 70 | | | budget <= 60 at ss_cold | pulses |
| clock-chain power (mW) | 3.27 | 2.55 | | | | pulses |
| trim LSB, range (ps), monotonic | 5.30, 79.4, yes | | | | LSB about 5 at tt | trim |
| detector ripple at the strobe (LSB), settling (ns) | 0.40, 70.2 | | | | budget 0.15, 40 | ddet |
| detector STRB to STB, worst SEL (ns) | 3.54 | | | | | ddet |
| comparator resolve time, 0.5 LSB (ps) | | 2958 | | | | cmp |
| whole circuit from reset (tt): DONE, CAL_OK, codes | 1751 ns, 0, 8 4 7 5 3 9 5 8 | | | | CAL_OK 1 | whole (see below) |
| same: widths rms, HRR3 searched / reset codes, sideband, power | 10.0 ps, 41.2 / 47.1 dB, 47.7 dB, 3.35 mW | | | | 3 ps; 34 dB; 30 dB; 6 mW | whole |
| calibration logic through OpenROAD: route violations, setup, hold slack (ns) | 0, -7.729, +0.117 | | | | 0, >= 0, >= 0 | flow |

Empty cells have not been run for this version; CI (`signoff run`) runs every row at every
corner. The whole-circuit bench takes 70 min on one thread at tt against its budget of
8 min, so sign-off stops it at 8 min and its rows stay open (docs/design-notes.md,
"whole-circuit bench"). Its tt figures come from one run of bench/whole.py with signoff's tt
header and netlist (the figures read from its raw files, whose last records ended a few ps past
the transients; fixed since). The calibration does not work yet: the search ends without a
rail, but leaves p7 30 ps narrower than the rest, the p7 check clears CAL_OK, and HRR3 with the
searched codes is lower than with the reset codes (docs/design-notes.md).

## Use

Tools the project needs: the machine's `signoff` command (the sign-off; its last line is the
verdict, and only SIGNOFF PASS is signed off), ngspice 45 with d_cosim, Icarus Verilog, Python 3
with numpy, scipy and pytest (`.ci/run` installs the Python packages, pinned).

    make whole    # the whole circuit from reset at typical: calibration, two tones, HRR3; prints its figures
                  # (signoff/local.toml: the same configuration with time-outs multiplied; about an hour)
    make test     # measurement code and calibration-logic tests (pytest)

`make signoff` runs every check; `.ci/run` is CI (tests, then the whole sign-off).

## Layout of the repository

`design/` one block a file (SPICE); `rtl/` the calibration logic; `bench/` ngspice decks and
bench scripts; `signoff/` the configuration, the locked limits and `pending`; `tests/` pytest;
`docs/` design notes and the review table.
