* Coorbit stand-in cell for write bench tests

.subckt coorbit_cell WWL RWL WBL WBLB RBL VDDA VSS

* Each storage node is held at its rest level by a current that saturates at
* 1 uA, and a raised wordline adds 1 uA times the node's own bitline lead over
* the other bitline divided by its flip level, so that node flips exactly there.
BQ VSS Q I = 1u * (V(WWL) / V(VDDA) * (max(V(WBL) - V(WBLB), 0) / {flip_one} + {lone}) - tanh((V(Q) - {rest}) / 10m))
BQB VSS QB I = 1u * (V(WWL) / V(VDDA) * (max(V(WBLB) - V(WBL), 0) / {flip_zero} + {lone}) - tanh((V(QB) - {rest}) / 10m))

* keep a released node within a diode drop of the rails
DQUP Q VDDA clamp
DQDOWN VSS Q clamp
DQBUP QB VDDA clamp
DQBDOWN VSS QB clamp
.model clamp d

.ends coorbit_cell
