Coorbit sweep, hold SNM against supply

.lib @MODELS@
.option seed=@SEED@ method=gear reltol=1e-4 vntol=1e-5 klu
.temp @TEMP@
.param vdd=1.2
.include cell.sp

* cell with every wordline off and the write bitlines at VSS
xcell wwl rwl wbl wblb rbl vdda 0 coorbit_cell
vdda vdda 0 {vdd}

* wordline and bitline drivers
vrwl rwl_source 0 0
rrwl rwl_source rwl 1k
vrbl rbl_source 0 {vdd}
rrbl rbl_source rbl 1k
vwwl wwl_source 0 0
rwwl wwl_source wwl 1k
vwbl wbl_source 0 0
rwbl wbl_source wbl 1k
vwblb wblb_source 0 0
rwblb wblb_source wblb 1k

* forcing sources, released at 1e18 Ohm
vforce_q force_q 0 0
rforce_q force_q xcell.q 1e18
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e18

.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames

* Each supply reloads the deck, which also releases both forcing resistors.
foreach level @SUPPLIES@
  alterparam vdd = $level
  reset

  * sweep Q and record QB
  alter rforce_q = 1m
  dc vforce_q 0 $&supply 1m
  let q = v(xcell.q)
  let qb = v(xcell.qb)
  wrdata force_q_{$level}.dat q qb

  * release Q, then sweep QB and record Q
  alter rforce_q = 1e18
  alter rforce_qb = 1m
  dc vforce_qb 0 $&supply 1m
  let q = v(xcell.q)
  let qb = v(xcell.qb)
  wrdata force_qb_{$level}.dat q qb
  echo "result vdd=$level curves=1"
end
.endc

.end
