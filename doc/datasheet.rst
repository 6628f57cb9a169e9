Coorbit datasheet
=================

Coorbit stores 16 words of 16 bits in 11-transistor cells on IHP SG13G2 sg13_lv devices. One word
is read or written in each clock cycle at up to 50 MHz. Every figure in this document comes from
the schematic with estimated wire loads, because the array is not drawn yet, and each names the
bench and corner that made it. The results of every specification row are in the README.

Operation
---------

The input latches are transparent while CLK is low and close at the rising edge, so the address
is decoded during the low phase. The rising edge starts ACC, a self-timed access pulse made by a
long-channel NMOS discharging a MOS gate capacitor (3.21 ns at tt, 3.99 ns at ss). RDEN and WREN
are ACC gated by the captured WE and by RET, and RET forces every enable low whatever CLK does.

A read releases the precharge (PRE_B rises), then raises the selected RWL. Each column whose cell
stores 1 discharges its RBL through the read stack, and a skewed inverter trips. The output latch
is transparent while LAT is high, so DOUT follows the cell and the read current sets the access
time. The end of ACC runs in a fixed order: LAT falls and the output latch closes, then RWL falls,
then PRE_B falls and the precharge restarts. The circuit enforces the order, since RDEN is held
high by LAT and PRE_B by a delayed copy of RDEN.

A write raises the selected WWL and, in each column, WBL for a 1 or WBLB for a 0. The raised
write bitline turns on a tail device under the access device of the node that must fall. Outside
WREN both write bitlines are at VSS, so in retention every write path is an off stack.

.. figure:: function_tt.png

   Read of word 0 (bit 0 set) and then word 1, tt, 1.2 V, 27 C, schematic, from the
   ``function`` bench in the whole ``signoff run``; ``make macro`` makes it again. DOUT0 pulses low while LAT opens on the precharged bitline and returns high
   once RBL0 has discharged.

Bitcell
-------

The cell ratio, pull-up ratio, tail width and read-stack widths are first choices, checked by the
stability benches at every corner. The sweeps against supply that will set them are not built yet.

.. list-table::
   :header-rows: 1

   * - Devices
     - W/L (um)
     - Reason
   * - Pull-ups MPL, MPR
     - 0.15/0.30
     - The longer channel eases the write and leaks less. At 0.20 um the worst write-ability
       sample was 921.5 mV against the 930 mV limit.
   * - Pull-downs MNL, MNR
     - 0.30/0.13
     - Twice the access width. The minimum length leaks least at ff and 70 C, because the halo
       implants raise leakage at longer channels.
   * - Write access MAL, MAR
     - 0.15/0.13
     - Minimum, since the tail in series sets the write strength.
   * - Tails MTL, MTR
     - 0.30/0.13
     - The top of the planned range. 0.15 um missed the write-ability limit at sf and 0 C.
   * - Read stack MRA, MRD, MRF
     - 0.50/0.13
     - About 30 uA of read current at ss and 1.08 V on a 27 fF bitline.

Periphery
---------

.. list-table::
   :header-rows: 1

   * - Block
     - Transistors
     - Circuit
   * - ``coorbit_ctrl``
     - 288
     - Clock pair, 21 ``coorbit_latch`` input latches (the DIN latches open only before writes),
       the access timer, and the LAT, RDEN, PRE_B and WREN enables.
   * - ``coorbit_decoder``
     - 296
     - NAND2 predecode of A[1:0] and A[3:2], then 16 ``coorbit_wordline`` rows, each a NOR2 row
       select and a NAND2 with RDEN or WREN before an inverter driver.
   * - ``coorbit_wdrv``
     - 12 a column
     - WBL = DQ and WREN, WBLB = not DQ and WREN, as NOR gates of the local complements.
   * - ``coorbit_precharge``
     - 1 a column
     - One 0.50/0.13 um PMOS.
   * - ``coorbit_sense``
     - 19 a column
     - A 1.0 um PMOS over four stacked minimum NMOS, which switches 0.47 to 0.48 V below VDD at
       every corner, then a clocked-inverter latch and a driver for 20 fF.

The macro holds 3,912 transistors, 2,816 of them in the array. The array netlist carries 8 fF of
estimated wire on each RBL, WBL and WBLB and 6 fF on each RWL and WWL.

Block timing
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Budget at ss
     - Bench
   * - ACC pulse width
     - 3.21 ns
     - 3.99 ns
     - under 5 ns
     - ``ctrl_block``
   * - CLK to RDEN
     - 0.26 ns
     - 0.39 ns
     - 0.5 ns
     - ``ctrl_block``
   * - Gap from LAT fall to RDEN fall
     - 234 ps
     - 382 ps
     - more than 0
     - ``ctrl_block``
   * - Gap from RDEN fall to PRE_B fall
     - 506 ps
     - 844 ps
     - more than 0
     - ``ctrl_block``
   * - RDEN to RWL at 50%
     - 0.23 ns
     - 0.36 ns
     - 0.5 ns
     - ``decoder_block``
   * - RWL to DOUT, read of a 1
     - 0.51 ns
     - 0.83 ns
     - 1.2 ns
     - ``column_block``
   * - Precharge recovery to 99% of VDD
     - 0.52 ns
     - 0.77 ns
     - within the idle time
     - ``column_block``

Each figure comes from ``signoff sim signoff/coorbit.toml BENCH --corner tt`` (or ``ss``) on the
current netlists. The block benches drive their inputs from sources through 1 kOhm, with
capacitors for the loads of the other 15 columns or rows.

Simulation time
---------------

Every run uses one ngspice thread, Gear integration with a relative tolerance of 1e-4 and an
absolute voltage tolerance of 10 uV, and KLU.

The times below are wall-clock seconds of single runs in the whole ``signoff run`` of every corner
that gave the README's figures, with eight runs sharing eight cores. No separate 8-cycle run at
ss was made, so the cost of a cycle comes from the 11-cycle ``access`` bench at ss.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cycles
     - Runs
     - Seconds a run
     - Core-minutes in all
   * - ``checkerboard``
     - 64
     - 5
     - 1,436 to 1,534
     - 123
   * - ``power``
     - 49
     - 1
     - 1,077
     - 18
   * - ``function``
     - 46
     - 1
     - 1,055
     - 18
   * - ``retention``
     - 23
     - 5
     - 391 to 425
     - 34
   * - ``access``
     - 11
     - 2
     - 274 and 288 (ss)
     - 9
   * - ``leakage``
     - no clock
     - 1
     - 85
     - 1.4
   * - ``read_snm`` and ``hold_snm``
     - DC
     - 1,005
     - about 0.4
     - 6
   * - ``write_margin`` and ``write_ability``
     - DC
     - 800
     - about 1
     - 13

The whole-macro transient costs about 0.43 core-minutes a cycle at ss (``access``, 11 cycles),
and the checkerboard is the longest run. The spec check of that whole run took 1,855 seconds.
