Coorbit cell write-ability

* cell with its read port idle and its read bitline precharged
xcell wwl rwl wbl wblb rbl vdda 0 coorbit_cell
vdda vdda 0 {vdd}
vrwl rwl_source 0 0
rrwl rwl_source rwl 1k
vrbl rbl_source 0 {vdd}
rrbl rbl_source rbl 1k

* write port, levels set by the search below
vwwl wwl_source 0 0
rwwl wwl_source wwl 1k
vwbl wbl_source 0 0
rwbl wbl_source wbl 1k
vwblb wblb_source 0 0
rwblb wblb_source wblb 1k

* Q is held by a source, and the current the cell returns into it is zero
* exactly at the cell's equilibria (its N-curve).
vforce_q force_q 0 0
rforce_q force_q xcell.q 1m

.csparam supply={vdd}
.csparam half={vdd/2}

.control
* The cell counts as written when it has no equilibrium with Q at or below
* vdd/2, which is when the current into the source stays positive from
* -50 mV to vdd/2. At -50 mV the cell always pushes Q up.
* Vectors made before the first sweep live in the const plot and stay
* visible to every later sweep, so the search keeps its state in them.
let missed = 1000 * ($&supply + 1)
let wbl_mv = missed
let held = 0
let at_zero = 0
let at_supply = 0
let low = 0
let high = $&supply
let middle = 0

* check the stored 0 with the wordline off
dc vforce_q -50m $&half 1m
let held = vecmin(i(vforce_q)) lt 0

* raise the wordline and check both ends of the search
alter vwwl dc = $&supply
dc vforce_q -50m $&half 1m
let at_zero = vecmin(i(vforce_q)) gt 0
alter vwbl dc = $&supply
dc vforce_q -50m $&half 1m
let at_supply = vecmin(i(vforce_q)) gt 0

* Bisect for the lowest WBL that writes, 12 steps of the supply range.
* Each step is a static sweep because a slow transient ramp stopped with
* "timestep too small" at the flip in about one sample in a thousand.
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

* Print vdd + 1 V, a level outside the search, for a cell that loses its 0
* with the wordline alone or cannot be written, so that the figure fails.
if held eq 0
  echo "write_ability: the cell has no stored 0 with the wordline off"
  let wbl_mv = missed
end
if at_zero eq 1
  echo "write_ability: the wordline alone writes the cell"
  let wbl_mv = missed
end
if at_supply eq 0
  echo "write_ability: WBL at vdd does not write the cell"
  let wbl_mv = missed
end
echo "wbl_mv = $&wbl_mv"
.endc

.end
