Coorbit column periphery testbench

* supplies, split to measure each block
VDDA VDDA 0 {vdd}
VDDW VDDW 0 {vdd}
VDDP VDDP 0 {vdd}
VDDS VDDS 0 {vdd}

* write controls: 1 into row 5, then 0 into row 10
VDQ DQ_SRC 0 PWL(0 0 1n 0 1.2n {vdd} 21n {vdd} 21.2n 0)
RDQ DQ_SRC DQ 1k
VDQI DQ DQ_IN 0
VWREN WREN_SRC 0 PWL(0 0 2n 0 2.2n {vdd} 5.2n {vdd} 5.4n 0 22n 0 22.2n {vdd} 25.2n {vdd} 25.4n 0)
RWREN WREN_SRC WREN_LINE 1k
VWRENI WREN_LINE WREN 0
VWWL5 WWL5_SRC 0 PWL(0 0 2.2n 0 2.4n {vdd} 5.0n {vdd} 5.2n 0)
RWWL5 WWL5_SRC WWL5 1k
VWWL10 WWL10_SRC 0 PWL(0 0 22.2n 0 22.4n {vdd} 25.0n {vdd} 25.2n 0)
RWWL10 WWL10_SRC WWL10 1k

* read controls: row 10, row 5, row 10, read pulse 5 ns
VPRE PRE_SRC 0 PWL(0 0 42n 0 42.2n {vdd} 48.1n {vdd} 48.3n 0
+ 62n 0 62.2n {vdd} 68.1n {vdd} 68.3n 0
+ 82n 0 82.2n {vdd} 88.1n {vdd} 88.3n 0)
RPRE PRE_SRC PRE_LINE 1k
VPREI PRE_LINE PRE_B 0
VLAT LAT_SRC 0 PWL(0 0 42.5n 0 42.7n {vdd} 47.5n {vdd} 47.7n 0
+ 62.5n 0 62.7n {vdd} 67.5n {vdd} 67.7n 0
+ 82.5n 0 82.7n {vdd} 87.5n {vdd} 87.7n 0)
RLAT LAT_SRC LAT_LINE 1k
VLATI LAT_LINE LAT 0
VRWL5 RWL5_SRC 0 PWL(0 0 62.5n 0 62.7n {vdd} 67.8n {vdd} 68.0n 0)
RRWL5 RWL5_SRC RWL5 1k
VRWL10 RWL10_SRC 0 PWL(0 0 42.5n 0 42.7n {vdd} 47.8n {vdd} 48.0n 0
+ 82.5n 0 82.7n {vdd} 87.8n {vdd} 88.0n 0)
RRWL10 RWL10_SRC RWL10 1k

* Rest of each shared line: the other 15 columns, the decoder on WREN, and the wire of the
* macro netlist (WREN 35.1 fF, PRE_B 20.0 fF, LAT 20.0 fF). The gates are the input charges
* printed here and by decoder_block at tt: 0.89 fF of write driver and 15.2 fF of decoder on
* WREN, 0.92 fF of precharge on PRE_B and 1.03 fF of sense stage on LAT.
CWREN WREN_LINE 0 63.7f
CPRE PRE_LINE 0 33.8f
CLAT LAT_LINE 0 35.4f

* rest of each wordline: 15 cells' gates (14 fF on WWL, 44 fF on RWL) and the extracted wire
* of an inner row (WWL 19.8 fF, RWL 22.5 fF)
CWWL5 WWL5 0 33.8f
CWWL10 WWL10 0 33.8f
CRWL5 RWL5 0 66.5f
CRWL10 RWL10 0 66.5f

* column of 16 cells, unselected wordlines at VSS
XC0 0 0 WBL WBLB RBL VDDA 0 coorbit_cell
XC1 0 0 WBL WBLB RBL VDDA 0 coorbit_cell
XC2 0 0 WBL WBLB RBL VDDA 0 coorbit_cell
XC3 0 0 WBL WBLB RBL VDDA 0 coorbit_cell
XC4 0 0 WBL WBLB RBL VDDA 0 coorbit_cell
XC5 WWL5 RWL5 WBL WBLB RBL VDDA 0 coorbit_cell
XC6 0 0 WBL WBLB RBL VDDA 0 coorbit_cell
XC7 0 0 WBL WBLB RBL VDDA 0 coorbit_cell
XC8 0 0 WBL WBLB RBL VDDA 0 coorbit_cell
XC9 0 0 WBL WBLB RBL VDDA 0 coorbit_cell
XC10 WWL10 RWL10 WBL WBLB RBL VDDA 0 coorbit_cell
XC11 0 0 WBL WBLB RBL VDDA 0 coorbit_cell
XC12 0 0 WBL WBLB RBL VDDA 0 coorbit_cell
XC13 0 0 WBL WBLB RBL VDDA 0 coorbit_cell
XC14 0 0 WBL WBLB RBL VDDA 0 coorbit_cell
XC15 0 0 WBL WBLB RBL VDDA 0 coorbit_cell

* wire of an inner column of the extracted array
CRBL RBL 0 14.8f
CWBL WBL 0 12.3f
CWBLB WBLB 0 16.0f

* periphery under test
XWDRV DQ_IN WREN WBL WBLB VDDW 0 coorbit_wdrv
XPRE PRE_B RBL VDDP coorbit_precharge
XSENSE RBL LAT DOUT VDDS 0 coorbit_sense
CDOUT DOUT 0 20f

* copy of the sense stage for its DC switching point
VRBLDC RBL_DC 0 {vdd}
VDDT VDDT 0 {vdd}
XSENSEDC RBL_DC 0 DOUT_DC VDDT 0 coorbit_sense
CDOUTDC DOUT_DC 0 20f

* Start both target cells opposite to the data written, so each write flips its cell.
* The other cells hold 1, which leaks most onto RBL during a 0 read.
.ic v(xc5.q)=0 v(xc5.qb)={vdd} v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xc3.q)={vdd} v(xc3.qb)=0 v(xc4.q)={vdd} v(xc4.qb)=0 v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)={vdd} v(xc7.qb)=0 v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0

.csparam vsupply={vdd}

.control
save v(dout) v(rbl) v(wbl) v(pre_b) v(rwl5) v(rwl10) v(xsense.s) i(vdds) i(vddp) i(vddw) i(vwreni) i(vprei) i(vlati) i(vdqi) v(rbl_dc) v(xsensedc.s)
tran 10p 100n

let half = $&vsupply/2
let trip = $&vsupply - 0.35
let full = 0.99*$&vsupply
let low = 0.1*$&vsupply
let high = 0.9*$&vsupply

* sample DOUT at the end of each read pulse and late in its cycle
meas tran dout_a find v(dout) at=47.4n
meas tran dout_b find v(dout) at=59.5n
meas tran dout_c find v(dout) at=67.4n
meas tran dout_d find v(dout) at=79.5n
meas tran dout_e find v(dout) at=87.4n
meas tran dout_f find v(dout) at=99.5n
let errors = (dout_a gt half) + (dout_b gt half) + (dout_c lt half) + (dout_d lt half) + (dout_e gt half) + (dout_f gt half)

* read of 1, row 5
meas tran rwl_to_dout_1 trig v(rwl5) val=half rise=1 targ v(dout) val=half rise=1 td=60n
meas tran rwl_to_trip trig v(rwl5) val=half rise=1 targ v(xsense.s) val=half rise=1 td=60n
meas tran rbl_at_trip find v(rbl) when v(xsense.s)=half rise=1 td=60n
meas tran drop_time trig v(rwl5) val=half rise=1 targ v(rbl) val=trip fall=1 td=60n
meas tran sense_time trig v(rbl) val=trip fall=1 td=60n targ v(dout) val=half rise=1 td=60n
let rbl_swing_at_trip = $&vsupply - rbl_at_trip

* read of 0 after a 1, row 10
meas tran rwl_to_dout_0 trig v(rwl10) val=half rise=1 td=80n targ v(dout) val=half fall=1 td=80n
meas tran rbl_min_0 min v(rbl) from=82.7n to=87.5n
meas tran s_max_0 max v(xsense.s) from=82.7n to=87.5n

* precharge after the read of 1
meas tran recovery trig v(pre_b) val=half fall=1 td=68n targ v(rbl) val=full rise=1 td=68n

* WBL in the write of 1
meas tran wbl_rise trig v(wbl) val=low rise=1 targ v(wbl) val=high rise=1

* input charge on WREN, PRE_B, LAT and DQ over one rising edge
meas tran q_wren integ i(vwreni) from=1.9n to=4n
meas tran q_pre integ i(vprei) from=61.9n to=64n
meas tran q_lat integ i(vlati) from=42.4n to=44.5n
meas tran q_dq integ i(vdqi) from=0.9n to=1.9n
let wren_cap = q_wren/$&vsupply
let pre_b_cap = q_pre/$&vsupply
let lat_cap = q_lat/$&vsupply
let dq_cap = q_dq/$&vsupply

* supply energy, scaled to reads and writes alternating at 50 MHz
meas tran e_sense integ i(vdds) from=60n to=100n
meas tran e_pre integ i(vddp) from=60n to=100n
meas tran e_wdrv integ i(vddw) from=0n to=40n
let sense_power = -e_sense*$&vsupply/80n
let bitline_power = -e_pre*$&vsupply/80n
let wdrv_power = -e_wdrv*$&vsupply/80n

let t1 = rwl_to_dout_1*1e9
let t0 = rwl_to_dout_0*1e9
let ttrip = rwl_to_trip*1e9
let tdrop = drop_time*1e9
let tsense = sense_time*1e9
let trec = recovery*1e9
let twbl = wbl_rise*1e9
let cwren = wren_cap*1e15
let cpre = pre_b_cap*1e15
let clat = lat_cap*1e15
let cdq = dq_cap*1e15
let psense = sense_power*1e6
let pbl = bitline_power*1e6
let pwdrv = wdrv_power*1e6
echo "errors = $&errors"
echo "rwl_to_dout_1_ns = $&t1"
echo "rwl_to_dout_0_ns = $&t0"
echo "rwl_to_trip_ns = $&ttrip"
echo "rbl_drop_ns = $&tdrop"
echo "sense_ns = $&tsense"
echo "rbl_swing_at_trip_v = $&rbl_swing_at_trip"
echo "rbl_min_read0_v = $&rbl_min_0"
echo "s_max_read0_v = $&s_max_0"
echo "precharge_recovery_ns = $&trec"
echo "wbl_rise_ns = $&twbl"
echo "wren_cap_ff = $&cwren"
echo "pre_b_cap_ff = $&cpre"
echo "lat_cap_ff = $&clat"
echo "dq_cap_ff = $&cdq"
echo "sense_uw = $&psense"
echo "bitline_uw = $&pbl"
echo "wdrv_uw = $&pwdrv"

* sweep the copy for its switching point
dc VRBLDC 0 $&vsupply 1m
let half = $&vsupply/2
meas dc rbl_switch find v(rbl_dc) when v(xsensedc.s)=half
let switch_swing = $&vsupply - rbl_switch
echo "rbl_switch_swing_v = $&switch_swing"
.endc

.end
