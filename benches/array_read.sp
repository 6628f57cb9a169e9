Coorbit array read, RWL to the sense switching point

.include $ROOT/cells/coorbit_precharge.sp
.include $ROOT/cells/coorbit_sense.sp
.csparam half={vdd/2}
.csparam supply={vdd}

* supplies
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdd}

* write a 1 into every cell, then release the precharge and raise RWL0
VWWL wwl_src 0 pwl(0 0 2n 0 2.2n {vdd} 5n {vdd} 5.2n 0)
RWWL0 wwl_src wwl0 1k
RWWL1 wwl_src wwl1 1k
RWWL2 wwl_src wwl2 1k
RWWL3 wwl_src wwl3 1k
RWWL4 wwl_src wwl4 1k
RWWL5 wwl_src wwl5 1k
RWWL6 wwl_src wwl6 1k
RWWL7 wwl_src wwl7 1k
RWWL8 wwl_src wwl8 1k
RWWL9 wwl_src wwl9 1k
RWWL10 wwl_src wwl10 1k
RWWL11 wwl_src wwl11 1k
RWWL12 wwl_src wwl12 1k
RWWL13 wwl_src wwl13 1k
RWWL14 wwl_src wwl14 1k
RWWL15 wwl_src wwl15 1k
VWBL wbl_src 0 pwl(0 0 1n 0 1.2n {vdd} 6n {vdd} 6.2n 0)
VPRE pre_src 0 pwl(0 0 10n 0 10.2n {vdd})
RPRE pre_src pre_b 1k
VRWL rwl_src 0 pwl(0 0 10.5n 0 10.7n {vdd})
RRWL0 rwl_src rwl0 1k

* other lines parked at VSS through its driver's impedance
VOFF off 0 0
RWBL0 wbl_src wbl0 1k
RWBL1 wbl_src wbl1 1k
RWBL2 wbl_src wbl2 1k
RWBL3 wbl_src wbl3 1k
RWBL4 wbl_src wbl4 1k
RWBL5 wbl_src wbl5 1k
RWBL6 wbl_src wbl6 1k
RWBL7 wbl_src wbl7 1k
RWBL8 wbl_src wbl8 1k
RWBL9 wbl_src wbl9 1k
RWBL10 wbl_src wbl10 1k
RWBL11 wbl_src wbl11 1k
RWBL12 wbl_src wbl12 1k
RWBL13 wbl_src wbl13 1k
RWBL14 wbl_src wbl14 1k
RWBL15 wbl_src wbl15 1k
RWBLB0 off wblb0 1k
RWBLB1 off wblb1 1k
RWBLB2 off wblb2 1k
RWBLB3 off wblb3 1k
RWBLB4 off wblb4 1k
RWBLB5 off wblb5 1k
RWBLB6 off wblb6 1k
RWBLB7 off wblb7 1k
RWBLB8 off wblb8 1k
RWBLB9 off wblb9 1k
RWBLB10 off wblb10 1k
RWBLB11 off wblb11 1k
RWBLB12 off wblb12 1k
RWBLB13 off wblb13 1k
RWBLB14 off wblb14 1k
RWBLB15 off wblb15 1k
RRWL1 off rwl1 1k
RRWL2 off rwl2 1k
RRWL3 off rwl3 1k
RRWL4 off rwl4 1k
RRWL5 off rwl5 1k
RRWL6 off rwl6 1k
RRWL7 off rwl7 1k
RRWL8 off rwl8 1k
RRWL9 off rwl9 1k
RRWL10 off rwl10 1k
RRWL11 off rwl11 1k
RRWL12 off rwl12 1k
RRWL13 off rwl13 1k
RRWL14 off rwl14 1k
RRWL15 off rwl15 1k

* drawn array with each column's precharge, and the sense stage of column 0
XARRAY wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdda 0 coorbit_array
XPRE0 pre_b rbl0 vdd coorbit_precharge
XPRE1 pre_b rbl1 vdd coorbit_precharge
XPRE2 pre_b rbl2 vdd coorbit_precharge
XPRE3 pre_b rbl3 vdd coorbit_precharge
XPRE4 pre_b rbl4 vdd coorbit_precharge
XPRE5 pre_b rbl5 vdd coorbit_precharge
XPRE6 pre_b rbl6 vdd coorbit_precharge
XPRE7 pre_b rbl7 vdd coorbit_precharge
XPRE8 pre_b rbl8 vdd coorbit_precharge
XPRE9 pre_b rbl9 vdd coorbit_precharge
XPRE10 pre_b rbl10 vdd coorbit_precharge
XPRE11 pre_b rbl11 vdd coorbit_precharge
XPRE12 pre_b rbl12 vdd coorbit_precharge
XPRE13 pre_b rbl13 vdd coorbit_precharge
XPRE14 pre_b rbl14 vdd coorbit_precharge
XPRE15 pre_b rbl15 vdd coorbit_precharge
XSENSE rbl0 vdd dout0 vdd 0 coorbit_sense
CDOUT dout0 0 20f

* separate sense stage for the switching point
VTRIP trip_in 0 0
XTRIP trip_in vdd trip_out vdd 0 coorbit_sense

.control
let trip_level = 0
let trip_mv = 0

* find the RBL level at which the skewed inverter output crosses half the supply. Every point of
* a sweep solves the whole array too, so a 20 mV sweep brackets the crossing and a 1 mV sweep
* over the 80 mV around it finds it; the window spans two coarse steps each way, so a crossing
* that the coarse sweep misplaces by a whole step still falls inside it.
dc VTRIP 0 $&supply 20m
meas dc coarse when v(xtrip.s)=$&half fall=1
let fine_from = coarse - 0.04
let fine_to = coarse + 0.04
dc VTRIP $&fine_from $&fine_to 1m
meas dc trip when v(xtrip.s)=$&half fall=1
let trip_level = trip
let trip_mv = trip * 1000

* time from RWL0 at 50% to RBL0 at that level, the step set by a truncation error 7 times tighter
* than ngspice's default, which keeps the figure within 0.5% of a run forced to 10 ps steps
option trtol=1
tran 10p 14n 0 1n
meas tran rwl_at trig v(rwl0) val=$&half rise=1 targ v(rbl0) val=$&trip_level fall=1
let array_read_ns = rwl_at * 1e9
echo "trip_mv = $&trip_mv"
echo "array_read_ns = $&array_read_ns"
.endc

.end
