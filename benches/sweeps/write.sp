Coorbit sweep, write-ability and write margin against supply

.lib @MODELS@
.option seed=@SEED@ method=gear reltol=1e-4 vntol=1e-5 klu
.temp @TEMP@
.param vdd=1.2
.include cell.sp

* cell with its read port idle and its read bitline precharged
xcell wwl rwl wbl wblb rbl vdda 0 coorbit_cell
vdda vdda 0 {vdd}
vrwl rwl_source 0 0
rrwl rwl_source rwl 1k
vrbl rbl_source 0 {vdd}
rrbl rbl_source rbl 1k

* write port, levels set by the searches
vwwl wwl_source 0 0
rwwl wwl_source wwl 1k
vwbl wbl_source 0 0
rwbl wbl_source wbl 1k
vwblb wblb_source 0 0
rwblb wblb_source wblb 1k

* Q held by a source, whose current is zero at the cell's equilibria
vforce_q force_q 0 0
rforce_q force_q xcell.q 1m

.csparam supply={vdd}
.csparam half={vdd/2}

.control
* The searches keep their state in vectors made before the first analysis,
* because those live in the const plot and survive every later sweep and reset.
* The cell counts as written when the current into the source stays positive
* from -50 mV to vdd/2, so that no equilibrium with Q at or below vdd/2 is left.
let held = 0
let at_zero = 0
let at_supply = 0
let low = 0
let high = 0
let middle = 0
let wbl_mv = 0
let wm_mv = 0
let state = 0

foreach level @SUPPLIES@
  alterparam vdd = $level
  reset

  * check the stored 0 with the wordline off
  dc vforce_q -50m $&half 1m
  let held = vecmin(i(vforce_q)) lt 0

  * write-ability: raise the wordline, check both ends of WBL
  alter vwwl dc = $&supply
  dc vforce_q -50m $&half 1m
  let at_zero = vecmin(i(vforce_q)) gt 0
  alter vwbl dc = $&supply
  dc vforce_q -50m $&half 1m
  let at_supply = vecmin(i(vforce_q)) gt 0

  * bisect for the lowest WBL that writes, 12 steps of the supply range
  let low = 0
  let high = $&supply
  repeat 12
    let middle = (low + high) / 2
    alter vwbl dc = $&middle
    dc vforce_q -50m $&half 1m
    if vecmin(i(vforce_q)) gt 0
      let high = middle
    else
      let low = middle
    end
  end
  let wbl_mv = 1000 * high

  * state 1: no stored 0, 2: the wordline alone writes, 3: WBL at vdd does not write
  let state = 0
  if at_supply eq 0
    let state = 3
  end
  if at_zero eq 1
    let state = 2
  end
  if held eq 0
    let state = 1
  end
  echo "result vdd=$level wbl_mv=$&wbl_mv wbl_state=$&state"

  * write margin: WBL at vdd, check both ends of the low-side WBLB
  alter vwbl dc = $&supply
  alter vwblb dc = 0
  dc vforce_q -50m $&half 1m
  let at_zero = vecmin(i(vforce_q)) gt 0
  alter vwblb dc = $&supply
  dc vforce_q -50m $&half 1m
  let at_supply = vecmin(i(vforce_q)) gt 0

  * bisect for the highest WBLB that still writes
  let low = 0
  let high = $&supply
  repeat 12
    let middle = (low + high) / 2
    alter vwblb dc = $&middle
    dc vforce_q -50m $&half 1m
    if vecmin(i(vforce_q)) gt 0
      let low = middle
    else
      let high = middle
    end
  end
  let wm_mv = 1000 * low
  if at_supply eq 1
    let wm_mv = 1000 * $&supply
  end

  * state 1: no stored 0, 2: WBLB at 0 does not write
  let state = 0
  if at_zero eq 0
    let state = 2
  end
  if held eq 0
    let state = 1
  end
  echo "result vdd=$level wm_mv=$&wm_mv wm_state=$&state"
end
.endc

.end
