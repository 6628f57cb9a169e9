Coorbit sweep, read current and read-bitline leakage against supply

.lib @MODELS@
.option seed=@SEED@ method=gear reltol=1e-4 vntol=1e-5 klu
.temp @TEMP@
.param vdd=1.2
.include cell.sp

* cell with the write port idle, RWL and RBL driven straight from sources
xcell wwl rwl wbl wblb rbl vdda 0 coorbit_cell
vdda vdda 0 {vdd}
vrwl rwl 0 {vdd}
vrbl rbl 0 {vdd}
vwwl wwl 0 0
vwbl wbl 0 0
vwblb wblb 0 0

* Q held at the supply, so the operating point has one solution
vforce_q force_q 0 {vdd}
rforce_q force_q xcell.q 1m

.control
* made before the first analysis, so they live in the const plot
let iread_ua = 0
let leak_one_pa = 0
let leak_zero_pa = 0

foreach level @SUPPLIES@
  alterparam vdd = $level
  reset

  * selected cell storing 1, current into RBL
  op
  let iread_ua = -1e6 * i(vrbl)

  * unselected cell storing 1, then storing 0
  alter vrwl dc = 0
  op
  let leak_one_pa = -1e12 * i(vrbl)
  alter vforce_q dc = 0
  op
  let leak_zero_pa = -1e12 * i(vrbl)
  echo "result vdd=$level iread_ua=$&iread_ua leak_one_pa=$&leak_one_pa leak_zero_pa=$&leak_zero_pa"
end
.endc

.end
