Coorbit cell hold SNM

* cell with every wordline off and the write bitlines at VSS
xcell wwl rwl wbl wblb rbl vdda 0 coorbit_cell
vdda vdda 0 {vdd}

* wordline and bitline drivers
* The periphery keeps its supply while the array holds at a lower one, so the
* precharged RBL sits at the periphery's highest supply, 1.32 V.
vrwl rwl_source 0 0
rrwl rwl_source rwl 1k
vrbl rbl_source 0 1.32
rrbl rbl_source rbl 1k
vwwl wwl_source 0 0
rwwl wwl_source wwl 1k
vwbl wbl_source 0 0
rwbl wbl_source wbl 1k
vwblb wblb_source 0 0
rwblb wblb_source wblb 1k

* Each storage node gets a forcing source through a resistor that the sweeps
* switch between 1 mOhm (forced) and 1e18 Ohm (released), because one
* instance must give both curves of the same mismatch sample.
vforce_q force_q 0 0
rforce_q force_q xcell.q 1e18
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e18

.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames

* sweep Q and record QB
alter rforce_q = 1m
dc vforce_q 0 $&supply 1m
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata force_q.dat q qb

* release Q, then sweep QB and record Q
alter rforce_q = 1e18
alter rforce_qb = 1m
dc vforce_qb 0 $&supply 1m
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata force_qb.dat q qb
.endc

.end
