Design notes
============

Each entry is a design failure met while the blocks were first simulated, with its cause and the
fix. Figures come from the schematic with estimated wire loads.

Sense stage switching point
---------------------------

The plan asked for a skewed inverter that trips once RBL has fallen 0.35 V. A static inverter on
sg13_lv devices cannot switch that close to VDD, because the PMOS threshold is about 0.45 V. A
2 um PMOS over four stacked minimum NMOS still switched 0.45 V below VDD, and longer NMOS barely
moved it. The stage uses a 1.0 um PMOS over four stacked 0.15/0.13 um NMOS, which switches 0.47 to
0.48 V below VDD at every corner (DC sweep in the column bench). The read still fits its budget,
since RWL to DOUT is 0.83 ns at ss against the 1.2 ns budgeted for the bitline and the sense stage
together (``column_block`` at ss).

Latch input after the skewed inverter
-------------------------------------

A transmission gate fed from the skewed inverter left its weak four-device pull-down to discharge
the latch node when LAT opened on a 0 after a 1, which made 0 reads slow. The latch input is a
clocked inverter instead, so the skewed inverter drives only gates.
