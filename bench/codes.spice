* codes: fixed trim codes and detector controls for the benches that run without the calibration
* logic (included after bench/fixture.spice). Each level reaches cattail through a kit
* standard-cell buffer (sky130_fd_sc_hd__buf_2), as the logic's outputs do. Line m takes code cm
* on T[4m+3:4m] (T4m the LSB); mid-code 8 is the reset code. EN low: detector and comparator off.
.param c0=8 c1=8 c2=8 c3=8 c4=8 c5=8 c6=8 c7=8 sel=0 chop=0 strb=0 en=0
VTD0 td0 0 {vdd*(floor(c0/1)-2*floor(c0/2))}
XBT0 td0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
VTD1 td1 0 {vdd*(floor(c0/2)-2*floor(c0/4))}
XBT1 td1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
VTD2 td2 0 {vdd*(floor(c0/4)-2*floor(c0/8))}
XBT2 td2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
VTD3 td3 0 {vdd*(floor(c0/8)-2*floor(c0/16))}
XBT3 td3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
VTD4 td4 0 {vdd*(floor(c1/1)-2*floor(c1/2))}
XBT4 td4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
VTD5 td5 0 {vdd*(floor(c1/2)-2*floor(c1/4))}
XBT5 td5 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2
VTD6 td6 0 {vdd*(floor(c1/4)-2*floor(c1/8))}
XBT6 td6 0 0 vdd vdd t6 sky130_fd_sc_hd__buf_2
VTD7 td7 0 {vdd*(floor(c1/8)-2*floor(c1/16))}
XBT7 td7 0 0 vdd vdd t7 sky130_fd_sc_hd__buf_2
VTD8 td8 0 {vdd*(floor(c2/1)-2*floor(c2/2))}
XBT8 td8 0 0 vdd vdd t8 sky130_fd_sc_hd__buf_2
VTD9 td9 0 {vdd*(floor(c2/2)-2*floor(c2/4))}
XBT9 td9 0 0 vdd vdd t9 sky130_fd_sc_hd__buf_2
VTD10 td10 0 {vdd*(floor(c2/4)-2*floor(c2/8))}
XBT10 td10 0 0 vdd vdd t10 sky130_fd_sc_hd__buf_2
VTD11 td11 0 {vdd*(floor(c2/8)-2*floor(c2/16))}
XBT11 td11 0 0 vdd vdd t11 sky130_fd_sc_hd__buf_2
VTD12 td12 0 {vdd*(floor(c3/1)-2*floor(c3/2))}
XBT12 td12 0 0 vdd vdd t12 sky130_fd_sc_hd__buf_2
VTD13 td13 0 {vdd*(floor(c3/2)-2*floor(c3/4))}
XBT13 td13 0 0 vdd vdd t13 sky130_fd_sc_hd__buf_2
VTD14 td14 0 {vdd*(floor(c3/4)-2*floor(c3/8))}
XBT14 td14 0 0 vdd vdd t14 sky130_fd_sc_hd__buf_2
VTD15 td15 0 {vdd*(floor(c3/8)-2*floor(c3/16))}
XBT15 td15 0 0 vdd vdd t15 sky130_fd_sc_hd__buf_2
VTD16 td16 0 {vdd*(floor(c4/1)-2*floor(c4/2))}
XBT16 td16 0 0 vdd vdd t16 sky130_fd_sc_hd__buf_2
VTD17 td17 0 {vdd*(floor(c4/2)-2*floor(c4/4))}
XBT17 td17 0 0 vdd vdd t17 sky130_fd_sc_hd__buf_2
VTD18 td18 0 {vdd*(floor(c4/4)-2*floor(c4/8))}
XBT18 td18 0 0 vdd vdd t18 sky130_fd_sc_hd__buf_2
VTD19 td19 0 {vdd*(floor(c4/8)-2*floor(c4/16))}
XBT19 td19 0 0 vdd vdd t19 sky130_fd_sc_hd__buf_2
VTD20 td20 0 {vdd*(floor(c5/1)-2*floor(c5/2))}
XBT20 td20 0 0 vdd vdd t20 sky130_fd_sc_hd__buf_2
VTD21 td21 0 {vdd*(floor(c5/2)-2*floor(c5/4))}
XBT21 td21 0 0 vdd vdd t21 sky130_fd_sc_hd__buf_2
VTD22 td22 0 {vdd*(floor(c5/4)-2*floor(c5/8))}
XBT22 td22 0 0 vdd vdd t22 sky130_fd_sc_hd__buf_2
VTD23 td23 0 {vdd*(floor(c5/8)-2*floor(c5/16))}
XBT23 td23 0 0 vdd vdd t23 sky130_fd_sc_hd__buf_2
VTD24 td24 0 {vdd*(floor(c6/1)-2*floor(c6/2))}
XBT24 td24 0 0 vdd vdd t24 sky130_fd_sc_hd__buf_2
VTD25 td25 0 {vdd*(floor(c6/2)-2*floor(c6/4))}
XBT25 td25 0 0 vdd vdd t25 sky130_fd_sc_hd__buf_2
VTD26 td26 0 {vdd*(floor(c6/4)-2*floor(c6/8))}
XBT26 td26 0 0 vdd vdd t26 sky130_fd_sc_hd__buf_2
VTD27 td27 0 {vdd*(floor(c6/8)-2*floor(c6/16))}
XBT27 td27 0 0 vdd vdd t27 sky130_fd_sc_hd__buf_2
VTD28 td28 0 {vdd*(floor(c7/1)-2*floor(c7/2))}
XBT28 td28 0 0 vdd vdd t28 sky130_fd_sc_hd__buf_2
VTD29 td29 0 {vdd*(floor(c7/2)-2*floor(c7/4))}
XBT29 td29 0 0 vdd vdd t29 sky130_fd_sc_hd__buf_2
VTD30 td30 0 {vdd*(floor(c7/4)-2*floor(c7/8))}
XBT30 td30 0 0 vdd vdd t30 sky130_fd_sc_hd__buf_2
VTD31 td31 0 {vdd*(floor(c7/8)-2*floor(c7/16))}
XBT31 td31 0 0 vdd vdd t31 sky130_fd_sc_hd__buf_2
VSL0 sd0 0 {vdd*(floor(sel/1)-2*floor(sel/2))}
VSL1 sd1 0 {vdd*(floor(sel/2)-2*floor(sel/4))}
VSL2 sd2 0 {vdd*(floor(sel/4)-2*floor(sel/8))}
VCHP chd 0 {vdd*chop}
VSTR std 0 {vdd*strb}
VEN end 0 {vdd*en}
XBS0 sd0 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2
XBS1 sd1 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
XBS2 sd2 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
XBCH chd 0 0 vdd vdd chop sky130_fd_sc_hd__buf_2
XBST std 0 0 vdd vdd strb sky130_fd_sc_hd__buf_2
XBEN end 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
