Coorbit sweep, cell standby leakage

.lib @MODELS@
.option seed=@SEED@ method=gear reltol=1e-4 vntol=1e-5 klu
.temp @TEMP@
.param vdd=0.7
.include cell.sp

* Two cells in retention, one storing 1 and one storing 0, each on its own
* VDDA source. RBL stays precharged from the periphery supply of the ff corner.
.param vperiphery=1.32
xone wwl rwl wbl wblb rbl vdda_one 0 coorbit_cell
xzero wwl rwl wbl wblb rbl vdda_zero 0 coorbit_cell
vdda_one vdda_one 0 {vdd}
vdda_zero vdda_zero 0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 {vperiphery}
vwwl wwl 0 0
vwbl wbl 0 0
vwblb wblb 0 0

.ic v(xone.q)={vdd} v(xone.qb)=0 v(xzero.q)=0 v(xzero.qb)={vdd}

.control
* A failed operating point falls back to a transient start and can leave a
* latch between states, so the current is taken late in a transient and the
* stored levels are printed beside it.
foreach level @SUPPLIES@
  alterparam vdd = $level
  reset
  tran 1n 100n
  meas tran ione avg i(vdda_one) from=50n to=100n
  meas tran izero avg i(vdda_zero) from=50n to=100n
  meas tran qone find v(xone.q) at=100n
  meas tran qzero find v(xzero.q) at=100n
  let one_na = -1e9 * ione
  let zero_na = -1e9 * izero
  echo "result vdd=$level one_na=$&one_na zero_na=$&zero_na q_one=$&qone q_zero=$&qzero"
end
.endc

.end
