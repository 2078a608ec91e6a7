* calibration logic in the loop

* ---- input bridges
* in_low = in_high: a bridge reads the level at the half-supply crossing and never passes UNKNOWN.
ALGIN [clk rst_n cmpo] [dclk drst_n dcmp] lgc_in
.model lgc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p

* ---- the logic in Icarus
* Set every delay: XSPICE defaults to 1 ns, a third of a clock cycle. bench/whole.py compiles
* cal_sar.vvp in the run folder. Node lists follow the wrapper's ports, each MSB first.
ALGC [dclk drst_n dcmp]
+ [
+ dt31 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13
+ dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1
+ dsel0 dref7 dref6 dref5 dref4 dref3 dref2 dref1 dref0 dchop dstrb den ddone dcal_ok
+ ] lgc_cal
.model lgc_cal d_cosim simulation="ivlng" sim_args=["cal_sar.vvp"] delay=10p

* ---- output bridges
* DONE and CAL_OK drive no analog input, so they leave the bridge as observation nodes.
ALGOUT [
+ dt31 dt30 dt29 dt28 dt27 dt26 dt25 dt24 dt23 dt22 dt21 dt20 dt19 dt18 dt17 dt16 dt15 dt14 dt13
+ dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1
+ dsel0 dref7 dref6 dref5 dref4 dref3 dref2 dref1 dref0 dchop dstrb den ddone dcal_ok
+ ] [
+ t31_b t30_b t29_b t28_b t27_b t26_b t25_b t24_b t23_b t22_b t21_b t20_b t19_b t18_b t17_b t16_b
+ t15_b t14_b t13_b t12_b t11_b t10_b t9_b t8_b t7_b t6_b t5_b t4_b t3_b t2_b t1_b t0_b sel7_b
+ sel6_b sel5_b sel4_b sel3_b sel2_b sel1_b sel0_b ref7_b ref6_b ref5_b ref4_b ref3_b ref2_b ref1_b
+ ref0_b chop_b strb_b en_b done cal_ok
+ ] lgc_out
.model lgc_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p

* ---- kit buffers into the analog
XBLt31 t31_b 0 0 vdd vdd t31 sky130_fd_sc_hd__buf_1
XBLt30 t30_b 0 0 vdd vdd t30 sky130_fd_sc_hd__buf_1
XBLt29 t29_b 0 0 vdd vdd t29 sky130_fd_sc_hd__buf_1
XBLt28 t28_b 0 0 vdd vdd t28 sky130_fd_sc_hd__buf_1
XBLt27 t27_b 0 0 vdd vdd t27 sky130_fd_sc_hd__buf_1
XBLt26 t26_b 0 0 vdd vdd t26 sky130_fd_sc_hd__buf_1
XBLt25 t25_b 0 0 vdd vdd t25 sky130_fd_sc_hd__buf_1
XBLt24 t24_b 0 0 vdd vdd t24 sky130_fd_sc_hd__buf_1
XBLt23 t23_b 0 0 vdd vdd t23 sky130_fd_sc_hd__buf_1
XBLt22 t22_b 0 0 vdd vdd t22 sky130_fd_sc_hd__buf_1
XBLt21 t21_b 0 0 vdd vdd t21 sky130_fd_sc_hd__buf_1
XBLt20 t20_b 0 0 vdd vdd t20 sky130_fd_sc_hd__buf_1
XBLt19 t19_b 0 0 vdd vdd t19 sky130_fd_sc_hd__buf_1
XBLt18 t18_b 0 0 vdd vdd t18 sky130_fd_sc_hd__buf_1
XBLt17 t17_b 0 0 vdd vdd t17 sky130_fd_sc_hd__buf_1
XBLt16 t16_b 0 0 vdd vdd t16 sky130_fd_sc_hd__buf_1
XBLt15 t15_b 0 0 vdd vdd t15 sky130_fd_sc_hd__buf_1
XBLt14 t14_b 0 0 vdd vdd t14 sky130_fd_sc_hd__buf_1
XBLt13 t13_b 0 0 vdd vdd t13 sky130_fd_sc_hd__buf_1
XBLt12 t12_b 0 0 vdd vdd t12 sky130_fd_sc_hd__buf_1
XBLt11 t11_b 0 0 vdd vdd t11 sky130_fd_sc_hd__buf_1
XBLt10 t10_b 0 0 vdd vdd t10 sky130_fd_sc_hd__buf_1
XBLt9 t9_b 0 0 vdd vdd t9 sky130_fd_sc_hd__buf_1
XBLt8 t8_b 0 0 vdd vdd t8 sky130_fd_sc_hd__buf_1
XBLt7 t7_b 0 0 vdd vdd t7 sky130_fd_sc_hd__buf_1
XBLt6 t6_b 0 0 vdd vdd t6 sky130_fd_sc_hd__buf_1
XBLt5 t5_b 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_1
XBLt4 t4_b 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1
XBLt3 t3_b 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
XBLt2 t2_b 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
XBLt1 t1_b 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
XBLt0 t0_b 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1
XBLsel7 sel7_b 0 0 vdd vdd sel7 sky130_fd_sc_hd__buf_1
XBLsel6 sel6_b 0 0 vdd vdd sel6 sky130_fd_sc_hd__buf_1
XBLsel5 sel5_b 0 0 vdd vdd sel5 sky130_fd_sc_hd__buf_1
XBLsel4 sel4_b 0 0 vdd vdd sel4 sky130_fd_sc_hd__buf_1
XBLsel3 sel3_b 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_1
XBLsel2 sel2_b 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_1
XBLsel1 sel1_b 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_1
XBLsel0 sel0_b 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_1
XBLref7 ref7_b 0 0 vdd vdd ref7 sky130_fd_sc_hd__buf_1
XBLref6 ref6_b 0 0 vdd vdd ref6 sky130_fd_sc_hd__buf_1
XBLref5 ref5_b 0 0 vdd vdd ref5 sky130_fd_sc_hd__buf_1
XBLref4 ref4_b 0 0 vdd vdd ref4 sky130_fd_sc_hd__buf_1
XBLref3 ref3_b 0 0 vdd vdd ref3 sky130_fd_sc_hd__buf_1
XBLref2 ref2_b 0 0 vdd vdd ref2 sky130_fd_sc_hd__buf_1
XBLref1 ref1_b 0 0 vdd vdd ref1 sky130_fd_sc_hd__buf_1
XBLref0 ref0_b 0 0 vdd vdd ref0 sky130_fd_sc_hd__buf_1
XBLchop chop_b 0 0 vdd vdd chop sky130_fd_sc_hd__buf_1
XBLstrb strb_b 0 0 vdd vdd strb sky130_fd_sc_hd__buf_1
XBLen en_b 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
