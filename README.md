# cattail-mixer

cattail-mixer is a passive eight-phase harmonic-reject I/Q down-conversion mixer on SKY130
(sky130A), for the observation receiver of a sub-GHz transmitter. A resistive "kill one of
eight" core weights three 45-degree-spaced square waves 1 : sqrt2 : 1 in the voltage domain, so
the third and fifth LO harmonics cancel; the nfet switches hang from ground-referenced nodes and
exactly one switch per output conducts at any instant. The 300 MHz LO comes on chip from a
differential 1.2 GHz clock through two C2MOS Johnson counters, NAND-gated into eight 12.5 %
pulses, each line with a 4-bit capacitor trim that a start-up search (rtl/cal_sar.sv) sets from
an RC duty detector and a StrongARM comparator. The outputs drive 0.15 pF differential ADC
inputs directly.

```
 CKP,CKN -> ckrx -> CK,CKB -> johnson A (CK)  -> ph0 ph2 ph4 ph6 -+
 RST_N -> rstsync (A's reset, then B's from A's state, order monitor)
                           -> johnson B (CKB) -> ph1 ph3 ph5 ph7 -+
 T[31:0] -> 8 x phbuf + trim4 -> 8 x pgate (NAND only, RUN) -> 8 x swdrv -> P0..P7
                                                                      |
        RFP,RFN -> core (kill one of eight, 32 switches) -> IFIP IFIN IFQP IFQN (0.15 pF diff.)
                                                                      |
        P0..P7 -> ddet (P_SEL vs mean, CHOP) -> X,Y -> sarcmp -> CMP -> cal_sar.sv (on ph0)
```

## Results

First cut, not signed off: the last line of `signoff run signoff/cattail.toml` has not been
read for this version. Every row not met, and every part not built, is in `signoff/pending`.

| figure | value | run | view |
|---|---|---|---|
| clock chain: pulse widths, gaps (vdd/2), edge 10-90 % | 394-407 ps, 12.7-19.5 ps, 53 ps | `signoff sim signoff/cattail.toml pulses --corner tt` | schematic |
| same at ff_hot | 394-405 ps, 14.2-19.8 ps, 49 ps | pulses, ff_hot | schematic |
| same at ss_cold | 394-426 ps, -1.4-20.2 ps (not met: gap budget 5-25 ps) | pulses, ss_cold | schematic |
| clock-chain power | 3.32 mW | pulses, tt | schematic |
| comparator offset, resolve time (0.5 LSB) | -0.0006 mV, 1175 ps | `signoff sim signoff/cattail.toml cmp --corner tt` | schematic |
| HRR3 / HRR5 at reset codes, core with ideal pulses | 59.4 / 66.7 dB | core DC/HRR runs of the core's design (docs/design-notes.md) | schematic, ideal pulses |
| whole circuit: sideband_db, hrr3_cal_db, power_mw | not measured yet | `make whole` | schematic |

The pulses figures come from bench/pulses.sp with the real core as load, run before its
measurement section was last reworked; the reworked deck has not yet completed a run at tt.

## Use

Tools the project needs: the machine's `signoff` command (the sign-off; its last line is the
verdict, and only SIGNOFF PASS is signed off), ngspice 45 with d_cosim, Icarus Verilog, Python 3
with numpy, scipy and pytest (`.ci/run` installs the Python packages, pinned).

    make whole    # the whole circuit from reset at typical: calibration, two tones, HRR; prints its figures
    make test     # measurement code and calibration-logic tests (pytest)

`make signoff` runs every check; `.ci/run` is CI (tests, then the whole sign-off).

## Layout of the repository

`design/` one block a file (SPICE); `rtl/` the calibration logic; `bench/` ngspice decks and
bench scripts; `signoff/` the configuration, the locked limits and `pending`; `tests/` pytest;
`docs/` design notes and the review table.
