Coorbit datasheet
=================

Coorbit stores 16 words of 16 bits in 11-transistor cells on IHP SG13G2 sg13_lv devices. One word
is read or written in each clock cycle at up to 50 MHz. The cell and the 16 x 16 array are drawn
and extracted for capacitance, and every macro figure is simulated with the extracted array and the
schematic periphery around it. Each figure below names the bench, the corner and the netlist
(extracted or schematic) that made it. The results of every specification row are in the README.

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

The sizes below are checked by the stability benches at every corner and by the sizing sweeps
against supply (``make sweeps``), whose results are recorded in the document Sizing sweeps. The
reason column gives the sweep or bench that supports each choice.

.. list-table::
   :header-rows: 1

   * - Devices
     - W/L (um)
     - Reason
   * - Pull-ups MPL, MPR
     - 0.15/0.30
     - The pull-up length sets the write. At 0.13 um the cell cannot be written at 1.08 V, and
       at 0.20 um write-ability is only 3.1 sigma from its limit. At 0.30 um every limit is met
       with 6.4 sigma of write-ability. The sweep's pick, 0.40 um, adds margin at the end of the
       swept range and 0.1 um of layout, so the drawn length is kept.
   * - Pull-downs MNL, MNR
     - 0.30/0.13
     - Cell ratio 2. Write-ability moves by less than 6 mV from a ratio of 1 to 4, and hold SNM at
       0.7 V peaks between 0.20 and 0.30 um, so the sweep supports the drawn size. The minimum
       length leaks least at ff and 70 C, because the halo implants raise leakage at longer
       channels.
   * - Write access MAL, MAR
     - 0.15/0.13
     - Minimum, since the tail in series sets the write strength.
   * - Tails MTL, MTR
     - 0.30/0.13
     - A 0.15 um tail meets every limit beside 0.30 um pull-ups, but with 3.7 sigma of
       write-ability against 6.4 sigma at 0.30 um, and 0.20 um is weaker than both. The 2.4 uW
       that a 0.15 um tail saves is not needed, because the power row has 10 uW in hand, so the
       wider tail is kept for its mismatch margin.
   * - Read stack MRA, MRD, MRF
     - 0.50/0.13
     - 37.5 uA of read current at ss, 70 C and 1.08 V (worst of 30 samples 34.8 uA) against the
       20 uA budget. The sweep's pick, 0.40 um, gives 27.1 uA at its worst sample. The wider
       stack is kept because the extracted read bitline carries about twice the estimated wire.

Every figure in this table comes from ``make sweeps`` on the schematic cell, 30 mismatch samples
at each size's worst corner, as recorded in the document Sizing sweeps. The sweeps and the drawn
cell agree with the sign-off benches within 0.1 mV.

Layout
------

The cell and the array are drawn by ``layout/coorbit_array.py`` from the kit's SG13_dev PCells
(``make layout`` writes ``build/gds/coorbit_cell.gds`` and ``build/gds/coorbit_array.gds``). The
cell pitch is 4.000 um by 4.435 um (17.7 um2). The array of 16 x 16 cells covers 64.0 um by
70.96 um, and with the supply straps at its edges its bounding box is 4,902.7 um2 (``signoff run
signoff/coorbit_array.toml``, which also gives 21.7 um2 for the cell's own bounding box, rails and
ties included).

.. figure:: layout_cell.png

   The 11T cell. The write row (MTL, MAL, MNL, MNR, MAR, MTR) is one diffusion mirrored about the
   cell's vertical centre line, the pull-ups sit above it in the N-well, and the read stack is
   below, gated by an extension of the Q gate poly.

.. figure:: layout_array.png

   The 16 x 16 array, with rows mirrored about their shared VDDA and VSS rails.

.. list-table::
   :header-rows: 1

   * - Item
     - Drawn
   * - Matching
     - MNL and MNR, MPL and MPR, and the two write stacks are exact mirrors about the cell's
       vertical centre line, at equal distance from the N-well edge and the cell edge. The read
       stack adds wiring to Q only.
   * - Wells and ties
     - One N-well strip along each pair of mirrored rows, on VDDA. An ntap1 (1 um wide) straddles
       each VDDA rail, and a ptap1 sits in every cell, so the largest distance from an N+ area to
       a substrate tie is 3.256 um (LU.b asks 20 um).
   * - Routing
     - Metal1 inside the cell, WBL, WBLB and RBL vertical on Metal2, WWL and RWL horizontal on
       Metal3. VSS and VDDA rails on Metal1 are joined by a Metal2 strap on each side of the
       array.
   * - Ports
     - WWL0 to WWL15 and RWL0 to RWL15 at the left edge, WBL, WBLB and RBL 0 to 15 at the bottom
       edge. In the cell, Q and QB are labelled too, so the extracted cell keeps their names.

The drawn core passes the kit's KLayout DRC with no error and matches its schematic in LVS
(2,816 devices and 82 ports), and the project's own rule script (``layout/rules.py``) finds no
wide-line spacing violation on Metal1 to Metal5 and TopMetal2. Note that the kit's deck checks
LU.b only for an N+ area that has no part within 20 um of a tie, and its wide-line rules did not
flag a 0.21 um gap between two wide Metal1 lines in a test layout, so the rule script measures
every point and every gap itself.

The extraction gives the wire capacitance below, the sum of the capacitors on each net of the
capacitance-only netlist that ``signoff extract signoff/coorbit_array.toml coorbit_array`` writes.
Device gate and junction capacitance comes on top, from the models. The wire is about twice the
estimate on the column lines and three times on the row lines, mostly fringe capacitance to the
substrate and the via landing pads beside each line. RWL also crosses a poly strip in every cell.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wire
     - Estimate used on the schematic
   * - RBL0
     - 14.8 fF
     - 8 fF
   * - WBL0
     - 12.3 fF
     - 8 fF
   * - WBLB0
     - 14.5 fF
     - 8 fF
   * - RWL0
     - 20.0 fF (22.5 fF on RWL7, beside the mirrored row's RWL)
     - 6 fF
   * - WWL0
     - 19.8 fF
     - 6 fF

With these loads the array read, from RWL at 50% to RBL at the sense switching point with the
column's own precharge device and sense stage as the load, takes 0.262 ns at tt, 0.421 ns at ss and
0.183 ns at ff against the 0.6 ns budget (``array_read`` in ``signoff run
signoff/coorbit_array.toml``, extracted array).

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

The macro holds 3,912 transistors, 2,816 of them in the array. The array's schematic carries no
wire capacitors, because the extraction gives the wire.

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
     - 0.65 ns
     - 1.09 ns
     - 1.2 ns
     - ``column_block``, extracted cells
   * - Precharge recovery to 99% of VDD
     - 0.83 ns
     - 1.20 ns
     - within the idle time
     - ``column_block``, extracted cells

Each figure comes from ``signoff sim signoff/coorbit.toml BENCH --corner tt`` (or ``ss``). The
column bench simulates 16 extracted cells, and the control and decoder benches are schematic. The
block benches drive their inputs from sources through 1 kOhm, with capacitors for the loads of the
other 15 columns or rows.

Range crossings
---------------

Each block's shortest bench was run once at the crossings of the specification's ranges, with
``signoff sim signoff/coorbit.toml BENCH --corner ss`` or ``ff`` and ``--at`` for the supply and
temperature. The cell benches simulate the extracted cell with 100 mismatch samples, the control
and decoder benches are schematic, and the column bench uses 16 extracted cells. Hold SNM is taken
at the retention supply of 0.7 V at each crossing's process and temperature. Every block worked at
every crossing and every row held, so no new project row was needed.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.08 V, 0 C
     - ss, 1.08 V, 70 C
     - ff, 1.08 V, 70 C
     - ff, 1.32 V, 0 C
   * - ``ctrl_block`` ACC pulse width
     - 3.99 ns
     - 4.77 ns
     - 3.53 ns
     - 2.32 ns
   * - ``ctrl_block`` CLK to RDEN
     - 0.394 ns
     - 0.391 ns
     - 0.258 ns
     - 0.181 ns
   * - ``ctrl_block`` end-of-access order and input hold
     - kept, 0 hold errors
     - kept, 0 hold errors
     - kept, 0 hold errors
     - kept, 0 hold errors
   * - ``decoder_block`` select errors
     - 0
     - 0
     - 0
     - 0
   * - ``decoder_block`` RDEN to RWL
     - 0.359 ns
     - 0.361 ns
     - 0.223 ns
     - 0.150 ns
   * - ``column_block`` RWL to DOUT, read of a 1, read errors
     - 1.09 ns, 0
     - 1.06 ns, 0
     - 0.65 ns, 0
     - 0.44 ns, 0
   * - ``read_snm``, worst of 100 samples (limit 120 mV)
     - 442.9 mV
     - 415.6 mV
     - 351.9 mV
     - 437.1 mV
   * - ``hold_snm`` at 0.7 V, worst of 100 samples (limit 50 mV)
     - 293.4 mV
     - 283.8 mV
     - 249.9 mV
     - 273.9 mV
   * - ``write_ability``, worst of 100 samples (limit 930 mV at 1.08 V)
     - 832.4 mV
     - 782.1 mV
     - 680.0 mV
     - 791.8 mV (at 1.32 V)

At ss and 70 C the access pulse reaches 4.77 ns and WREN 4.98 ns, and PRE_B falls 6.54 ns after
the rising edge, so the clock's high time must exceed about 6.5 ns there. At 50 MHz it is 10 ns.

Retention power
---------------

In retention the array alone draws what the specification counts, but the periphery stays at VDD
and draws more. The ``leakage`` bench writes a checkerboard through the pins in 16 cycles, raises
RET, stops the clock and lowers VDDA to 0.7 V, then averages both supply currents over 200 ns.
The split by block comes from ``leakage_split``, the same sequence with the macro's blocks placed
at the top level so that a current probe sits on each block's VDD terminal. Both runs are at ff,
1.32 V, 70 C.

.. list-table::
   :header-rows: 1

   * - Supply or block
     - Current a bit
   * - VDDA, array at 0.7 V (the specification's figure)
     - 0.443 nA
   * - VDD, whole periphery at 1.32 V
     - 1.584 nA
   * - Decoder
     - 0.464 nA
   * - Control and input latches
     - 0.451 nA
   * - Sense stages and output latches
     - 0.407 nA
   * - Write drivers
     - 0.218 nA
   * - Precharge devices
     - 0.041 nA
   * - Total retention power of the macro
     - 615 nW

The VDDA and VDD figures come from ``leakage`` on the extracted array. The split by block comes
from ``leakage_split`` on the schematic array, and adds up to that run's periphery figure
(1.582 nA) within 0.1%. The same split on the extracted array stopped at 2.6 ns, during the
power-up settling, with "timestep too small" on the clock pin, so it was not repeated. The
periphery is schematic in both runs, and the two periphery figures differ by 0.2%.

At tt, 1.2 V, 70 C the ``leakage`` bench on the extracted array gives 0.077 nA a bit on VDDA and
0.239 nA a bit on VDD, 87 nW for the whole macro.

Clock held high
---------------

A read of word 0 (0x5555) is followed by CLK held high for 5 us at ff, 1.32 V, 70 C
(``signoff sim signoff/coorbit.toml clock_high --corner ff``). The access pulse closes the output
latch and restores the precharge whatever CLK does, so DOUT held 0x5555 at every sample (0 held
errors, sampled every 1 us) and the lowest level of any RBL after the access was 1,320 mV, the full
supply. The run used the extracted array, and an earlier one on the schematic array gave the same
figures.

Simulation time
---------------

Every run uses one ngspice thread, Gear integration with a relative tolerance of 1e-4 and an
absolute voltage tolerance of 10 uV, and KLU. Each whole-macro bench may run for 60 minutes
(``minutes = 60``), twice the sign-off tool's default, because the checkerboard came within 25 s
of the default in a clean-clone run of the schematic macro.

Where the time goes was measured on the 11-cycle ``access`` bench at ss, 1.08 V, 0 C, with
ngspice's ``rusage all`` after the run, on the schematic array and on the extracted array.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic array
     - Extracted array
   * - Time points (rejected)
     - 2,731 (697)
     - 2,795 (690)
   * - Newton iterations
     - 10,908
     - 11,337
   * - Transient analysis
     - 224 s
     - 272 s
   * - Device evaluation (matrix load)
     - 203 s
     - 241 s
   * - Matrix factorisation
     - 9.5 s
     - 17.4 s

About 90% of the time is spent evaluating the 3,912 PSP transistors (and, after extraction, the
13,516 wire capacitors), about four Newton iterations a time point. The time points follow the
clock and data edges. A 2 ns output step in place of 1 ns took 3% off (217 s against 224 s) and
moved the access figure by 0.4 ps, which is too little to justify changing every bench's time
grid, so no setting was changed. The extracted array costs about a fifth more per run.

The table below gives the wall-clock seconds of single runs in a clean-clone run of ``.ci/run`` on
the extracted array, with eight runs sharing eight cores, beside the same runs of the first circuit
(schematic array with estimated wire loads) in the whole ``signoff run`` that gave its figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cycles
     - Runs
     - Seconds a run, extracted array
     - Seconds a run, first circuit
   * - ``checkerboard``
     - 64
     - 5
     - 1,374 to 1,437
     - 1,436 to 1,534
   * - ``power``
     - 49
     - 1
     - 1,009
     - 1,077
   * - ``function``
     - 46
     - 1
     - 1,035
     - 1,055
   * - ``retention``
     - 23
     - 5
     - 354 to 396
     - 391 to 425
   * - ``access``
     - 11
     - 2
     - 271 and 277 (ss)
     - 274 and 288 (ss)
   * - ``leakage``
     - 16, then no clock
     - 1
     - 343
     - 85 (no clock, ``.ic`` on the cells)
   * - ``decoder_block``
     - 32
     - 1, and 1 for the planted fault
     - 67
     - not a row then
   * - ``read_snm`` and ``hold_snm``
     - DC
     - 1,005
     - about 0.4
     - about 0.4
   * - ``write_margin`` and ``write_ability``
     - DC
     - 800
     - about 1
     - about 1

The whole ``.ci/run`` took 33 minutes 12 s of wall time and 224 core-minutes: 29 minutes for the
spec check of ``signoff/coorbit.toml``, 68 s for its planted fault and about 2.5 minutes for
``signoff/coorbit_array.toml`` with its DRC, LVS, extraction, array read, rule script and planted
fault. That is over the 30-minute aim, because the five checkerboards alone take 23 to 24 minutes
each and start beside the function and power runs. The first circuit's CI took 1,736 s. The aim
stays written down as unmet in ``signoff/pending``.
