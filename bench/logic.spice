* logic: the calibration logic (rtl/cal_sar.sv) in the loop of the whole-circuit deck. Included
* after bench/fixture.spice, in place of bench/codes.spice.
* - d_cosim runs the wrapper rtl/cal_sar_cosim.sv in Icarus (simulation = "ivlng"). sim_args names
*   cal_sar.vvp in the run folder: bench/whole.py compiles it there
*   (iverilog -g2012 -o cal_sar.vvp rtl/cal_sar_cosim.sv rtl/cal_sar.sv), bench/cosim.sp too.
* - inputs: clk (fixture: the clkbuf_2 tap of line 0, ph0), rst_n (the bench's reset) and cmpo
*   (CMP after the fixture's kit buf_1), through adc_bridge with in_low = in_high = vdd/2: a bridge
*   never passes UNKNOWN (design review R9), it reads the level at the half-supply crossing.
* - outputs: dac_bridge, 40 ps edges (a kit gate's edge into a small load), into kit
*   sky130_fd_sc_hd__buf_2 cells whose outputs are the fixture nets t0..t31, sel0..sel2, chop, strb,
*   en, and two observation nodes done and cal_ok (buf_2 outputs, read by the benches only).
*   An unknown output bit drives vdd/2, so it shows as an odd level downstream.
* - delays: bridges 5 ps, d_cosim 10 ps (XSPICE defaults are 1 ns, which would move CMP's sampling
*   and the codes by a third of a clk cycle).
* - node lists: the wrapper's ports in order, each MSB first:
*   ins = [clk rst_n cmp], trim = [t31 .. t0], ctl = [sel2 sel1 sel0 chop strb en done cal_ok].
* Net names this file adds: dclk drst_n dcmp (digital inputs), d<net> (digital outputs),
* <net>_b (dac_bridge outputs, buffer inputs).

*** input bridges
ALGIN [clk rst_n cmpo] [dclk drst_n dcmp] lgc_in
.model lgc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p

*** the logic
ALGC [dclk drst_n dcmp]
+ [dt31 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dsel2 dsel1 dsel0 dchop dstrb den ddone dcal_ok]
+ lgc_cal
.model lgc_cal d_cosim simulation="ivlng" sim_args=["cal_sar.vvp"] delay=10p

*** output bridges
ALGOUT
+ [dt31 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dsel2 dsel1 dsel0 dchop dstrb den ddone dcal_ok]
+ [t31_b t30_b t29_b t28_b t27_b t26_b t25_b t24_b t23_b t22_b t21_b t20_b t19_b t18_b t17_b t16_b t15_b t14_b t13_b t12_b t11_b t10_b t9_b t8_b t7_b t6_b t5_b t4_b t3_b t2_b t1_b t0_b sel2_b sel1_b sel0_b chop_b strb_b en_b done_b cal_ok_b]
+ lgc_out
.model lgc_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p

*** kit buffers between the logic and the analog (port order A VGND VNB VPB VPWR X)
XBLt31 t31_b 0 0 vdd vdd t31 sky130_fd_sc_hd__buf_2
XBLt30 t30_b 0 0 vdd vdd t30 sky130_fd_sc_hd__buf_2
XBLt29 t29_b 0 0 vdd vdd t29 sky130_fd_sc_hd__buf_2
XBLt28 t28_b 0 0 vdd vdd t28 sky130_fd_sc_hd__buf_2
XBLt27 t27_b 0 0 vdd vdd t27 sky130_fd_sc_hd__buf_2
XBLt26 t26_b 0 0 vdd vdd t26 sky130_fd_sc_hd__buf_2
XBLt25 t25_b 0 0 vdd vdd t25 sky130_fd_sc_hd__buf_2
XBLt24 t24_b 0 0 vdd vdd t24 sky130_fd_sc_hd__buf_2
XBLt23 t23_b 0 0 vdd vdd t23 sky130_fd_sc_hd__buf_2
XBLt22 t22_b 0 0 vdd vdd t22 sky130_fd_sc_hd__buf_2
XBLt21 t21_b 0 0 vdd vdd t21 sky130_fd_sc_hd__buf_2
XBLt20 t20_b 0 0 vdd vdd t20 sky130_fd_sc_hd__buf_2
XBLt19 t19_b 0 0 vdd vdd t19 sky130_fd_sc_hd__buf_2
XBLt18 t18_b 0 0 vdd vdd t18 sky130_fd_sc_hd__buf_2
XBLt17 t17_b 0 0 vdd vdd t17 sky130_fd_sc_hd__buf_2
XBLt16 t16_b 0 0 vdd vdd t16 sky130_fd_sc_hd__buf_2
XBLt15 t15_b 0 0 vdd vdd t15 sky130_fd_sc_hd__buf_2
XBLt14 t14_b 0 0 vdd vdd t14 sky130_fd_sc_hd__buf_2
XBLt13 t13_b 0 0 vdd vdd t13 sky130_fd_sc_hd__buf_2
XBLt12 t12_b 0 0 vdd vdd t12 sky130_fd_sc_hd__buf_2
XBLt11 t11_b 0 0 vdd vdd t11 sky130_fd_sc_hd__buf_2
XBLt10 t10_b 0 0 vdd vdd t10 sky130_fd_sc_hd__buf_2
XBLt9 t9_b 0 0 vdd vdd t9 sky130_fd_sc_hd__buf_2
XBLt8 t8_b 0 0 vdd vdd t8 sky130_fd_sc_hd__buf_2
XBLt7 t7_b 0 0 vdd vdd t7 sky130_fd_sc_hd__buf_2
XBLt6 t6_b 0 0 vdd vdd t6 sky130_fd_sc_hd__buf_2
XBLt5 t5_b 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2
XBLt4 t4_b 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
XBLt3 t3_b 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
XBLt2 t2_b 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
XBLt1 t1_b 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
XBLt0 t0_b 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
XBLsel2 sel2_b 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
XBLsel1 sel1_b 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
XBLsel0 sel0_b 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
XBLchop chop_b 0 0 vdd vdd chop sky130_fd_sc_hd__buf_2
XBLstrb strb_b 0 0 vdd vdd strb sky130_fd_sc_hd__buf_2
XBLen en_b 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
XBLdone done_b 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
XBLcal_ok cal_ok_b 0 0 vdd vdd cal_ok sky130_fd_sc_hd__buf_2
