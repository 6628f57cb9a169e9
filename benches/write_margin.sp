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

* The node that the write raises is held by a source, and the current that
* the cell returns into it is zero exactly at the cell's equilibria (its
* N-curve). The other node's resistor is switched to 1e18 Ohm to release it.
vforce_q force_q 0 0
rforce_q force_q xcell.q 1m
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1e18

.csparam supply={vdd}
.csparam half={vdd/2}

.control
* Vectors made before the first sweep live in the const plot and stay
* visible to every later sweep, so the search keeps its state in them.
let wm_mv = -1000
let wm1_mv = -1000
let wm0_mv = -1000
let figure = -1000
let held = 0
let wrote = 0
let kept = 0
let low = 0
let high = 0
let middle = 0

* The cell counts as written when it has no equilibrium with the raised node
* at or below vdd/2, which is when the current into its source stays positive
* from -50 mV to vdd/2. With both tails on the pair collapses to Q = QB near
* 0.1 V, and this test does not count that tie as a write.
*
* Each sample searches the write of a 1 (Q rises, WBL high, WBLB raised) and
* the write of a 0 (QB rises, WBLB high, WBL raised) and keeps the lower level.
foreach write 1 0
  if $write eq 1
    set node = q
    set released = qb
    set high_side = wbl
    set low_side = wblb
  else
    set node = qb
    set released = q
    set high_side = wblb
    set low_side = wbl
  end

  * hold the node that the write raises
  alter rforce_$released = 1e18
  alter rforce_$node = 1m
  alter vwwl dc = 0
  alter v$high_side dc = 0
  alter v$low_side dc = 0

  * check the stored 0 with the wordline off
  dc vforce_$node -50m $&half 5m
  let held = vecmin(i(vforce_$node)) lt 0

  * Bisect for the highest low-side level that still writes, 10 steps of the
  * supply (1.05 mV at 1.08 V). Each step is a static sweep, because a slow
  * transient ramp stopped with "timestep too small" at the flip. At the flip
  * the current's minimum is a narrow dip near 0 V, and a 5 mV grid reads the
  * level at most 0.4 mV high.
  alter vwwl dc = $&supply
  alter v$high_side dc = $&supply
  let low = 0
  let high = $&supply
  let wrote = 0
  let kept = 0
  repeat 10
    let middle = (low + high) / 2
    alter v$low_side dc = $&middle
    dc vforce_$node -50m $&half 5m
    if vecmin(i(vforce_$node)) gt 0
      let low = middle
      let wrote = 1
    else
      let high = middle
      let kept = 1
    end
  end
  let figure = 1000 * low

  * The low-side bitline drives only the gate of the tail that holds the
  * rising node down, so a level that fails to write also fails at every
  * higher level. Each end of the search is simulated only when the bisection
  * never left it. A cell that the low side at 0 does not write gets -1000 mV,
  * a level outside the search, so that the figure fails.
  if wrote eq 0
    alter v$low_side dc = 0
    dc vforce_$node -50m $&half 5m
    if vecmin(i(vforce_$node)) le 0
      echo "write_margin: write of $write, the cell is not written even with $low_side at 0"
      let figure = -1000
    end
  end
  if kept eq 0
    alter v$low_side dc = $&supply
    dc vforce_$node -50m $&half 5m
    if vecmin(i(vforce_$node)) gt 0
      let figure = 1000 * $&supply
    end
  end

  * fail a cell without a stored 0 too
  if held eq 0
    echo "write_margin: write of $write, the cell has no stored 0 with the wordline off"
    let figure = -1000
  end
  let wm{$write}_mv = figure
  alter v$high_side dc = 0
  alter v$low_side dc = 0
end

let wm_mv = min(wm1_mv, wm0_mv)
echo "wm1_mv = $&wm1_mv"
echo "wm0_mv = $&wm0_mv"
echo "wm_mv = $&wm_mv"
.endc

.end
