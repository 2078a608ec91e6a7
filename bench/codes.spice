* fixed trim codes and detector levels
.param c0=8 c1=8 c2=8 c3=8 c4=8 c5=8 c6=8 c7=8

* trim bits, line m code cm, T4m the LSB
* Each level reaches cattail through a kit buf_1, as the logic's outputs do.
VTD0 td0 0 {vdd*(floor(c0/1)-2*floor(c0/2))}
XBT0 td0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1
VTD1 td1 0 {vdd*(floor(c0/2)-2*floor(c0/4))}
XBT1 td1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
VTD2 td2 0 {vdd*(floor(c0/4)-2*floor(c0/8))}
XBT2 td2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
VTD3 td3 0 {vdd*(floor(c0/8)-2*floor(c0/16))}
XBT3 td3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
VTD4 td4 0 {vdd*(floor(c1/1)-2*floor(c1/2))}
XBT4 td4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1
VTD5 td5 0 {vdd*(floor(c1/2)-2*floor(c1/4))}
XBT5 td5 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_1
VTD6 td6 0 {vdd*(floor(c1/4)-2*floor(c1/8))}
XBT6 td6 0 0 vdd vdd t6 sky130_fd_sc_hd__buf_1
VTD7 td7 0 {vdd*(floor(c1/8)-2*floor(c1/16))}
XBT7 td7 0 0 vdd vdd t7 sky130_fd_sc_hd__buf_1
VTD8 td8 0 {vdd*(floor(c2/1)-2*floor(c2/2))}
XBT8 td8 0 0 vdd vdd t8 sky130_fd_sc_hd__buf_1
VTD9 td9 0 {vdd*(floor(c2/2)-2*floor(c2/4))}
XBT9 td9 0 0 vdd vdd t9 sky130_fd_sc_hd__buf_1
VTD10 td10 0 {vdd*(floor(c2/4)-2*floor(c2/8))}
XBT10 td10 0 0 vdd vdd t10 sky130_fd_sc_hd__buf_1
VTD11 td11 0 {vdd*(floor(c2/8)-2*floor(c2/16))}
XBT11 td11 0 0 vdd vdd t11 sky130_fd_sc_hd__buf_1
VTD12 td12 0 {vdd*(floor(c3/1)-2*floor(c3/2))}
XBT12 td12 0 0 vdd vdd t12 sky130_fd_sc_hd__buf_1
VTD13 td13 0 {vdd*(floor(c3/2)-2*floor(c3/4))}
XBT13 td13 0 0 vdd vdd t13 sky130_fd_sc_hd__buf_1
VTD14 td14 0 {vdd*(floor(c3/4)-2*floor(c3/8))}
XBT14 td14 0 0 vdd vdd t14 sky130_fd_sc_hd__buf_1
VTD15 td15 0 {vdd*(floor(c3/8)-2*floor(c3/16))}
XBT15 td15 0 0 vdd vdd t15 sky130_fd_sc_hd__buf_1
VTD16 td16 0 {vdd*(floor(c4/1)-2*floor(c4/2))}
XBT16 td16 0 0 vdd vdd t16 sky130_fd_sc_hd__buf_1
VTD17 td17 0 {vdd*(floor(c4/2)-2*floor(c4/4))}
XBT17 td17 0 0 vdd vdd t17 sky130_fd_sc_hd__buf_1
VTD18 td18 0 {vdd*(floor(c4/4)-2*floor(c4/8))}
XBT18 td18 0 0 vdd vdd t18 sky130_fd_sc_hd__buf_1
VTD19 td19 0 {vdd*(floor(c4/8)-2*floor(c4/16))}
XBT19 td19 0 0 vdd vdd t19 sky130_fd_sc_hd__buf_1
VTD20 td20 0 {vdd*(floor(c5/1)-2*floor(c5/2))}
XBT20 td20 0 0 vdd vdd t20 sky130_fd_sc_hd__buf_1
VTD21 td21 0 {vdd*(floor(c5/2)-2*floor(c5/4))}
XBT21 td21 0 0 vdd vdd t21 sky130_fd_sc_hd__buf_1
VTD22 td22 0 {vdd*(floor(c5/4)-2*floor(c5/8))}
XBT22 td22 0 0 vdd vdd t22 sky130_fd_sc_hd__buf_1
VTD23 td23 0 {vdd*(floor(c5/8)-2*floor(c5/16))}
XBT23 td23 0 0 vdd vdd t23 sky130_fd_sc_hd__buf_1
VTD24 td24 0 {vdd*(floor(c6/1)-2*floor(c6/2))}
XBT24 td24 0 0 vdd vdd t24 sky130_fd_sc_hd__buf_1
VTD25 td25 0 {vdd*(floor(c6/2)-2*floor(c6/4))}
XBT25 td25 0 0 vdd vdd t25 sky130_fd_sc_hd__buf_1
VTD26 td26 0 {vdd*(floor(c6/4)-2*floor(c6/8))}
XBT26 td26 0 0 vdd vdd t26 sky130_fd_sc_hd__buf_1
VTD27 td27 0 {vdd*(floor(c6/8)-2*floor(c6/16))}
XBT27 td27 0 0 vdd vdd t27 sky130_fd_sc_hd__buf_1
VTD28 td28 0 {vdd*(floor(c7/1)-2*floor(c7/2))}
XBT28 td28 0 0 vdd vdd t28 sky130_fd_sc_hd__buf_1
VTD29 td29 0 {vdd*(floor(c7/2)-2*floor(c7/4))}
XBT29 td29 0 0 vdd vdd t29 sky130_fd_sc_hd__buf_1
VTD30 td30 0 {vdd*(floor(c7/4)-2*floor(c7/8))}
XBT30 td30 0 0 vdd vdd t30 sky130_fd_sc_hd__buf_1
VTD31 td31 0 {vdd*(floor(c7/8)-2*floor(c7/16))}
XBT31 td31 0 0 vdd vdd t31 sky130_fd_sc_hd__buf_1

* hold the detector off
VLOW low 0 0
XBsel0 low 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_1
XBsel1 low 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_1
XBsel2 low 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_1
XBsel3 low 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_1
XBsel4 low 0 0 vdd vdd sel4 sky130_fd_sc_hd__buf_1
XBsel5 low 0 0 vdd vdd sel5 sky130_fd_sc_hd__buf_1
XBsel6 low 0 0 vdd vdd sel6 sky130_fd_sc_hd__buf_1
XBsel7 low 0 0 vdd vdd sel7 sky130_fd_sc_hd__buf_1
XBref0 low 0 0 vdd vdd ref0 sky130_fd_sc_hd__buf_1
XBref1 low 0 0 vdd vdd ref1 sky130_fd_sc_hd__buf_1
XBref2 low 0 0 vdd vdd ref2 sky130_fd_sc_hd__buf_1
XBref3 low 0 0 vdd vdd ref3 sky130_fd_sc_hd__buf_1
XBref4 low 0 0 vdd vdd ref4 sky130_fd_sc_hd__buf_1
XBref5 low 0 0 vdd vdd ref5 sky130_fd_sc_hd__buf_1
XBref6 low 0 0 vdd vdd ref6 sky130_fd_sc_hd__buf_1
XBref7 low 0 0 vdd vdd ref7 sky130_fd_sc_hd__buf_1
XBchop low 0 0 vdd vdd chop sky130_fd_sc_hd__buf_1
XBstrb low 0 0 vdd vdd strb sky130_fd_sc_hd__buf_1
XBen low 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
