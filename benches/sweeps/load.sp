Coorbit sweep, bitline and wordline charge a cell

.lib @MODELS@
.option seed=@SEED@ method=gear reltol=1e-4 vntol=1e-5 klu
.temp @TEMP@
.param vdd=1.2
.include cell.sp

* Four cells, each storing 0 except xrwl, and each with one line stepped
* from 0 to vdd at 1 ns while every other line stays idle.
xselected wwl_on rwl_off wbl_selected wblb_off rbl_high vdda 0 coorbit_cell
xunselected wwl_off rwl_off wbl_unselected wblb_off rbl_high vdda 0 coorbit_cell
xrwl wwl_off rwl_step wbl_off wblb_off rbl_high vdda 0 coorbit_cell
xrbl wwl_off rwl_off wbl_off wblb_off rbl_step vdda 0 coorbit_cell
vdda vdda 0 {vdd}
vwwl_on wwl_on 0 {vdd}
vwwl_off wwl_off 0 0
vrwl_off rwl_off 0 0
vwbl_off wbl_off 0 0
vwblb_off wblb_off 0 0
vrbl_high rbl_high 0 {vdd}

* stepped lines
vwbl_selected wbl_selected 0 pwl(0 0 1n 0 1.1n {vdd})
vwbl_unselected wbl_unselected 0 pwl(0 0 1n 0 1.1n {vdd})
vrwl_step rwl_step 0 pwl(0 0 1n 0 1.1n {vdd})
vrbl_step rbl_step 0 pwl(0 0 1n 0 1.1n {vdd})

.ic v(xselected.q)=0 v(xselected.qb)={vdd} v(xunselected.q)=0 v(xunselected.qb)={vdd}
.ic v(xrwl.q)={vdd} v(xrwl.qb)=0 v(xrbl.q)=0 v(xrbl.qb)={vdd}

.control
* The charge drawn while a line rises is its load on the driver. The
* selected cell is written by its step, so its charge includes the flip.
foreach level @SUPPLIES@
  alterparam vdd = $level
  reset
  tran 2p 4n
  meas tran wbl_selected integ i(vwbl_selected) from=0.5n to=4n
  meas tran wbl_unselected integ i(vwbl_unselected) from=0.5n to=4n
  meas tran rwl integ i(vrwl_step) from=0.5n to=4n
  meas tran rbl integ i(vrbl_step) from=0.5n to=4n
  meas tran written find v(xselected.q) at=4n
  let wbl_selected_ff = -1e15 * wbl_selected / $level
  let wbl_unselected_ff = -1e15 * wbl_unselected / $level
  let rwl_ff = -1e15 * rwl / $level
  let rbl_ff = -1e15 * rbl / $level
  echo "result vdd=$level wbl_selected_ff=$&wbl_selected_ff wbl_unselected_ff=$&wbl_unselected_ff rwl_ff=$&rwl_ff rbl_ff=$&rbl_ff q_selected=$&written"
end
.endc

.end
