Coorbit sense output testbench

.csparam half={vdd/2}

* The model bench sets the bitline's slope (I_read / C_RBL) and the sense stage's trip level
* (VDD - dV) from its own runs at the same corner and supply, so they have no default here.
.param rbl_slope=slope_not_given
.param rbl_trip=trip_not_given
.csparam trip={rbl_trip}

* supply
VVDD vdd 0 {vdd}

* output latch open, as it is before the bitline trips in a read
VLAT lat 0 {vdd}

* read bitline falling from the supply at 1 ns, at the slope of a cell's discharge
VRBL rbl 0 pwl(0 {vdd} 1n {vdd} {1e-9 + vdd/rbl_slope} 0)

XSENSE rbl lat dout vdd 0 coorbit_sense
CDOUT dout 0 20f

.save v(rbl) v(dout) v(xsense.s) v(xsense.mb)
.tran 2p 4n 0 1u

.control
run

* bitline at the trip level to DOUT at half supply
let out = -1
meas tran out trig v(rbl) val=$&trip fall=1 targ v(dout) val=$&half rise=1
let out_ns = out*1e9
echo "out_ns = $&out_ns"
.endc

.end
