* trim search bench drive

* ---- logic levels
* Each level is a PWL source that bench/mismatch.py sets by alter before every analysis,
* so that the netlist stays one netlist for the whole sample.
VLt31 t31_b 0 pwl(0 0 1 0)
VLt30 t30_b 0 pwl(0 0 1 0)
VLt29 t29_b 0 pwl(0 0 1 0)
VLt28 t28_b 0 pwl(0 0 1 0)
VLt27 t27_b 0 pwl(0 0 1 0)
VLt26 t26_b 0 pwl(0 0 1 0)
VLt25 t25_b 0 pwl(0 0 1 0)
VLt24 t24_b 0 pwl(0 0 1 0)
VLt23 t23_b 0 pwl(0 0 1 0)
VLt22 t22_b 0 pwl(0 0 1 0)
VLt21 t21_b 0 pwl(0 0 1 0)
VLt20 t20_b 0 pwl(0 0 1 0)
VLt19 t19_b 0 pwl(0 0 1 0)
VLt18 t18_b 0 pwl(0 0 1 0)
VLt17 t17_b 0 pwl(0 0 1 0)
VLt16 t16_b 0 pwl(0 0 1 0)
VLt15 t15_b 0 pwl(0 0 1 0)
VLt14 t14_b 0 pwl(0 0 1 0)
VLt13 t13_b 0 pwl(0 0 1 0)
VLt12 t12_b 0 pwl(0 0 1 0)
VLt11 t11_b 0 pwl(0 0 1 0)
VLt10 t10_b 0 pwl(0 0 1 0)
VLt9 t9_b 0 pwl(0 0 1 0)
VLt8 t8_b 0 pwl(0 0 1 0)
VLt7 t7_b 0 pwl(0 0 1 0)
VLt6 t6_b 0 pwl(0 0 1 0)
VLt5 t5_b 0 pwl(0 0 1 0)
VLt4 t4_b 0 pwl(0 0 1 0)
VLt3 t3_b 0 pwl(0 0 1 0)
VLt2 t2_b 0 pwl(0 0 1 0)
VLt1 t1_b 0 pwl(0 0 1 0)
VLt0 t0_b 0 pwl(0 0 1 0)
VLsel7 sel7_b 0 pwl(0 0 1 0)
VLsel6 sel6_b 0 pwl(0 0 1 0)
VLsel5 sel5_b 0 pwl(0 0 1 0)
VLsel4 sel4_b 0 pwl(0 0 1 0)
VLsel3 sel3_b 0 pwl(0 0 1 0)
VLsel2 sel2_b 0 pwl(0 0 1 0)
VLsel1 sel1_b 0 pwl(0 0 1 0)
VLsel0 sel0_b 0 pwl(0 0 1 0)
VLref7 ref7_b 0 pwl(0 0 1 0)
VLref6 ref6_b 0 pwl(0 0 1 0)
VLref5 ref5_b 0 pwl(0 0 1 0)
VLref4 ref4_b 0 pwl(0 0 1 0)
VLref3 ref3_b 0 pwl(0 0 1 0)
VLref2 ref2_b 0 pwl(0 0 1 0)
VLref1 ref1_b 0 pwl(0 0 1 0)
VLref0 ref0_b 0 pwl(0 0 1 0)
VLchop chop_b 0 pwl(0 0 1 0)
VLstrb strb_b 0 pwl(0 0 1 0)
VLen en_b 0 pwl(0 0 1 0)

* ---- kit buffers into the analog
* Keep bench/logic.spice's instance order. The mismatch draw follows the instance order, so
* the mixer and these buffers are then the same silicon as in bench whole for one seed.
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

* ---- comparator input force
* Open (1 Tohm) except in the comparator test, where 2 kohm sets X and Y between strobes and
* leaves the 0.8 pF integrator capacitors to take the comparator's kickback as in a decision.
RFX xdut.x fx 1e12
RFY xdut.y fy 1e12
VFX fx 0 pwl(0 0 1 0)
VFY fy 0 pwl(0 0 1 0)
