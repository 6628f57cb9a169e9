Coorbit cell write margin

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
* Vectors made before the first sweep live in the const plot and stay
* visible to every later sweep, so the search keeps its state in them.
let wm_mv = -1000
let held = 0
let at_zero = 0
let at_supply = 0
let low = 0
let high = $&supply
let middle = 0

* The cell counts as written when it has no equilibrium with Q at or below
* vdd/2, which is when the current into the source stays positive from
* -50 mV to vdd/2. With both tails on the pair collapses to Q = QB near
* 0.1 V, and this test does not count that tie as a write.

* check the stored 0 with the wordline off
dc vforce_q -50m $&half 1m
let held = vecmin(i(vforce_q)) lt 0

* write a 1 and check both ends of the low-side bitline WBLB
alter vwwl dc = $&supply
alter vwbl dc = $&supply
dc vforce_q -50m $&half 1m
let at_zero = vecmin(i(vforce_q)) gt 0
alter vwblb dc = $&supply
dc vforce_q -50m $&half 1m
let at_supply = vecmin(i(vforce_q)) gt 0

* Bisect for the highest WBLB that still writes, 12 steps of the supply range.
* Each step is a static sweep because a slow transient ramp stopped with
* "timestep too small" at the flip in about one sample in a thousand.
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

* Print -1000 mV, a level outside the search, for a cell without a stored 0
* or one that WBLB at 0 does not write, so that the figure fails.
if held eq 0
  echo "write_margin: the cell has no stored 0 with the wordline off"
  let wm_mv = -1000
end
if at_zero eq 0
  echo "write_margin: the cell is not written even with WBLB at 0"
  let wm_mv = -1000
end
echo "wm_mv = $&wm_mv"
.endc

.end
