Design notes
============

Each entry is a design failure or a recorded attempt, with its cause and the fix or the result.
Entries up to the drawn array give figures from the schematic with estimated wire loads, and later
entries name the netlist and the run of each figure.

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

Write-ability with minimum tails
--------------------------------

With 0.15 um tails the worst of 400 samples needed its high-side write bitline at 987.6 mV to
flip (sf, 0 C), so 14 samples missed the 930 mV limit. The pull-up fights the access device and
the tail in series, and the tail's gate sets the strength. A 0.20 um tail was worse than 0.15 um
(893 against 875 mV nominal at ss), which points at the narrow-width threshold of the models, and
wider access devices barely helped. The tails are 0.30 um, the top of the planned range. That
still left only 8.5 mV of margin, so the pull-ups were lengthened from 0.20 to 0.30 um. The worst
sample is now 846.7 mV, hold SNM barely moved and leakage fell (``write_ability`` and
``hold_snm`` with 100 samples, ``leakage`` at ff).

Write margin and write-ability measure the same balance
-------------------------------------------------------

The plan expected a write margin near 350 mV at ss, set by the threshold of the low-side tail. The
simulation gives about 680 mV for the worst sample and about 850 mV nominal, close to the
write-ability figure, because both measure the pull-up against the access device and tail in
series, one side each. The specification's 150 mV limit is met by a wide margin and says little
about write strength, so write-ability is the figure that limits the cell.

Transient write benches
-----------------------

The first write benches ramped a bitline slowly over 1 us. About one sample in a thousand
stopped with "timestep too small" on the storage node at the flip, which voids the run, and
solver options only moved the failure to other samples. The benches now bisect the bitline
level in 12 static steps, each a DC sweep of Q held by a source, and call the cell written when
it has no equilibrium with Q at or below half the supply. The two methods agree within 2.3 mV.

Both tails on
-------------

With WWL, WBL and WBLB all high, Q and QB both settle near 0.13 V at tt. A test of Q against QB
would count that tie as a write, so the write benches require Q above half the supply.

DIN latches opened in read cycles
---------------------------------

With their enable gated by the latched WE, the DIN latches opened for a few gate delays at the
falling edge between a write and a read, and DQ took the new DIN (16 hold errors in the control
bench). The enable now uses the WE pin and also waits for the access timer to reset, so the
latches open 0.66 ns after CLK falls at tt. WE may therefore arrive up to about that much after
the falling edge.

End-of-access order
-------------------

Three sizing slips broke the order of the enables. PRE_B rose 14 ps after RDEN once the RDEN
driver was enlarged, and was given the same pre-driver. The precharge restarted only 38 to 50 ps
after RWL fell, because every falling path had been sized for the rising edge. The RDEN
pre-driver, the decoder's RDEN PMOS and the RWL pull-down were widened, and the PRE_B delay grew
from four to eight inverters. CLK to RDEN then reached 0.468 ns at ss against 0.5 ns, and the ACC
gate, the CKB inverter and the RDEN pre-driver were widened to bring it to 0.394 ns
(``ctrl_block`` and ``decoder_block`` at tt and ss).

Access pulse width
------------------

The first access timer gave a 2.12 ns pulse at tt. Lengthening the timer NMOS from 5 to 7 um gave
3.2 ns at tt and 4.0 ns at ss.

Comment against a parameter
---------------------------

A ``$`` comment written against the last parameter of a device line, with no space, made the
netlist reader lose the subcircuit. Every ``$`` now has a space before it.

Cells flipping in the whole-macro run
-------------------------------------

With ngspice's default relative tolerance (1e-3), a cell of word 15 flipped during a quiet
0.4 ns step while word 10 of the same column was written, with its wordline off. The flip
vanished with a 1e-4 tolerance or with a smaller time step, so it is a solver artefact, not the
circuit. Every run uses Gear integration with a 1e-4 tolerance. KLU is used as the matrix solver
to win back part of the time, since no bench uses a noise analysis.

Stalled transients on the input pins
------------------------------------

In the first whole run of every corner, three macro transients stopped with "timestep too small"
(checkerboard at tt and fs, retention at tt), each on an input pin node (``clk`` or ``ret``) and
each during an access pulse. The stop repeats exactly from the same deck, but a shorter run of
the same deck takes other steps and passes, so each trial below ran the full deck.

Giving every input pin 10 fF of wiring moved the checkerboard stop at fs to 63 ns. A higher
iteration limit (``itl4=100``) stopped at the same point, and ``rshunt=1e12`` moved the stop to
183 ns. An absolute voltage tolerance of 10 uV (``vntol=1e-5``) ran past it. The Newton
iterations on a pin node that sits near 0 V behind 1 kOhm do not settle to the default 1 uV, and
10 uV is still far below any margin that a bench measures. That alone did not hold, because the
next whole run stopped the function bench at 762.5 ns on ``din0``.

Every stop had fallen 2 to 3.2 ns after a rising edge, which is where the access timer's TX
crosses the trip point of TXB, and where a snap device (gate TXB, pulling TX down) closed a
positive feedback loop. The snap device was removed. The access pulse moved by less than 20 ps
(3.21 ns at tt, 3.99 ns at ss, ``ctrl_block``), the control block's power did not change, and the
next whole run of every corner finished every macro transient. The ``vntol=1e-5`` setting and the
pin wiring stay, since a routed pin has that wiring. A failed sample in the macro benches
now counts as a wrong bit, because ngspice keeps the old value of a measure that fails.

Whole-macro run time
--------------------

The first access bench took about 7 minutes for 242 ns, because its 100 ps maximum step forced
2,400 points. About 70% of the time is device evaluation of the 3,912 PSP transistors, about
20 ms per Newton iteration. With a 1 ns output step and KLU the same bench takes under 5 minutes.
The checkerboard, at 64 cycles, still takes 24 to 26 minutes a corner with eight runs sharing the
machine, because no tolerance looser than 1e-4 is safe (see above).

Buried layer under the N-well ties
----------------------------------

The ntap1 draws an N+ buried layer, and the kit's deck derives one of its own under an N-well
taller than 2.99 um. Both bound the cell's height, because the write row must stay 1 um from a
buried layer (NBL.e). The write row is placed to clear the buried layer of the ntap on the VDDA
rail by 1 um, and the N-well strip of two mirrored rows is 2.51 um tall. The layout script asserts
both distances, so a size change that breaks either stops the drawing instead of reaching DRC.

Read stack under the cell's middle
----------------------------------

The plan put the read stack under the Q side of the cell. Every placement there met a poly or
contact spacing conflict with the write row, so MRD sits under MNR and takes its gate as a straight
extension of the Q gate poly. The read stack still adds wiring to Q only, and the write row keeps
its mirror symmetry.

Extracted wire against the estimates
------------------------------------

The estimates of 8 fF on each column line and 6 fF on each row line were low by a factor of 2 to
3, mostly from fringe capacitance to the substrate and from the via landing pads beside each line.
The read access at ss, 1.08 V, 0 C grew from 1.33 ns (schematic array without wire) to 1.68 ns on
the extracted array (``access``), still under both the 6 ns limit and the 4 ns stretch, and the
array read stays at 0.42 ns against 0.6 ns at ss.

Decoder select check on a broken row
------------------------------------

The planted decoder fault (row 5 on the predecode line of row 4) left one WWL and one RWL that
never rise, so the delay measures of those cycles found nothing, and a failed measure voided the
whole run before the select errors were counted. The delay measures are listed as ones that may
fail, a missed edge is counted in ``missed_edges``, and the run now prints its select errors.

Access pulse after a short low phase
------------------------------------

The access timer's node between its long-channel device and the clocked switch (TM) recharges
only through the long device while CLK is low. At ss, 0 C it sits at 1.01 V after an idle clock
but at 0.11 V after a 1 ns low phase, so the pulse is 4.13 ns for the first access after idle,
about 4.0 ns at 50 MHz and 3.10 ns at the minimum low time (``ctrl_timing``). Every access still
read and wrote correctly at the minimum low time on nominal devices. The timer was not changed,
because every row runs at 50 MHz, and the datasheet supports 50 MHz and gives the highest
frequency as a nominal figure. The first access after idle is the longest, and it sets the
minimum clock high time (6.69 ns at ss, 70 C, against 6.54 ns measured at 50 MHz).

Narrow read stack of the planted fault
--------------------------------------

The plan expected a read stack at 0.15 um to cut I_read to about a third. The model bench gives
36.8 uA at ss for the drawn 0.50 um stack and 18.0 uA for 0.15 um, about a half. The cause was
not analysed further, because the planted fault still fails the 20 uA row at ss. It moves the
model's access at ss from 1.69 to 3.36 ns against the transistors' 1.70 to 1.91 ns, because t_p
scales with I_read too.

Clock tree of the self-test controller
--------------------------------------

With a buffer distance of 100 um the clock tree's root drove all 16 leaf buffers, over the fanout
limit of 8 in the kit's Liberty. At 50 um every buffer drives 4. The first floorplan also gave a
core 98.3 um tall, under the 100 um that the power ring needs, because the floorplan snaps core
edges inward to whole rows. The core edges are now set on rows, sites and both track pitches.

Both writes in the write benches
--------------------------------

The write benches first searched only the write of a 1. They now also search the write of a 0,
with QB held and the bitlines swapped, and report the worse of the two. On the extracted cell the
worst of 100 samples moved from 832.4 to 854.3 mV for write-ability (ss, 0 C) and from 687.1 to
676.1 mV for write margin (ss, 70 C), and in both cases the worst sample was a write of a 0
(``write_ability`` and ``write_margin``, 100 samples at ss and sf). To keep the run time, the
search takes 10 steps (1.05 mV at 1.08 V) instead of 12 and sweeps the held node in 5 mV steps,
and the ends of the search are simulated only when the bisection never left them. At the flip
the current's minimum is a narrow dip within 10 mV of 0 V, which a 5 mV grid reads within about
0.4 mV. A run with both writes takes about 0.57 s, against 1.15 s for one write before, and the
write of a 1 stays within 0.8 mV of its old figure.

Estimated periphery wire
------------------------

With floorplan wire on every net that crosses the macro (0.208 fF/um of Metal2 and 0.312 fF/um of
Metal3, taken from the extracted array's RBL0 and RWL0), the first floorplan put the 16 DIN latches
in the control block at the corner, so each DQ line ran 32 to 68 um to its write driver. Average
power at tt, 1.2 V, 27 C rose from 52.7 to 64.6 uW, over the 60 uW limit, and read access at ss,
1.08 V, 0 C from 1.68 to 1.78 ns (``power`` and ``access``, extracted array, schematic periphery
with estimated wire, Gear). About 4.5 uW of the rise came from the DQ lines, which toggle on
every write of the power pattern, and most of the rest from DEN and DENB, CK and CKB and the
enables.

The floorplan now places each DIN latch in its own column slice, under the write driver that it
feeds, so DQ is a 6 um local line and only DEN and DENB cross the slices, as PRE_B and LAT do.
That gave 60.44 uW (``power`` at tt, trapezoidal integration), still 0.44 uW over the limit. Two
drivers were then made smaller where the timing has room. The write driver's series PMOS pairs went
from 0.8 to 0.5 um, which removes gate load from WRENB, DQ and DQB in all 16 columns and lengthens
the rise of WBL at ss from 0.77 to 1.22 ns, inside a write pulse of about 4 ns. The DOUT driver
went from 1.2/0.6 to 0.8/0.4 um, which lengthens the sense time at ss from 0.729 to 0.744 ns
(``column_block`` at ss). With both changes the power at tt is 58.37 uW (``power``, Gear), with 0
read errors in the same run, and read access at ss, 1.08 V, 0 C is 1.798 ns (``access`` in the
six-core clean-clone run).
The sense time at ss was already over its 0.7 ns block budget with the extracted loads, and the
read access still has 4 ns of margin against its limit.

Solver settings against run time
--------------------------------

The settings below were tried on the ``access`` bench at ss, 1.08 V, 0 C on the extracted array
without periphery wire, with ngspice's ``rusage all`` after the run. The counts of time points and
Newton iterations do not depend on the load of the machine, so they compare the settings; the
seconds were taken with up to eight runs on the machine.

.. list-table::
   :header-rows: 1

   * - Setting, beside KLU and an absolute voltage tolerance of 10 uV
     - Time points (rejected)
     - Newton iterations
     - Seconds
     - Access
   * - Gear, relative tolerance 1e-4 (the signed-off setting)
     - 2,795 (690)
     - 11,337
     - 273
     - 1.681 ns
   * - Gear, maximum order 3
     - 2,795 (690)
     - 11,337
     - 274
     - 1.681 ns
   * - Gear, iteration limit 25
     - 2,795 (690)
     - 11,337
     - 271
     - 1.681 ns
   * - Gear, relative tolerance 2e-4
     - 2,091 (455)
     - 9,313
     - 230
     - 1.674 ns
   * - Gear, truncation error factor 14
     - stopped at 21.5 ns, "timestep too small" on ``clk``
     -
     -
     -
   * - Gear, charge tolerance 1e-13
     - 1,233 (204)
     - 8,089
     - 171
     - 1.738 ns
   * - Trapezoidal
     - 2,025 (478)
     - 8,966
     - 217
     - 1.705 ns
   * - Trapezoidal, access timer's long device as 7 devices of 1 um
     - 1,990 (459)
     - 8,854
     - 196
     - 1.703 ns
   * - Trapezoidal, truncation error factor 14
     - 1,587 (343)
     - 8,619
     - 205
     - 1.730 ns
   * - Trapezoidal, charge tolerance 3e-14
     - 1,454 (313)
     - 8,670
     - 185
     - 1.728 ns
   * - Trapezoidal, charge tolerance 1e-13
     - stopped at 44.7 ns, "timestep too small" on ``clk``
     -
     -
     -
   * - Trapezoidal, charge tolerance 1e-13, 30 fF on every pin
     - ran to the end with 4 words read back wrong
     -
     -
     -

The rejected points are rejected by the truncation error, not by Newton: a higher iteration limit
changed nothing. The Newton iterations stay near four a point whatever the tolerance, and a
relative tolerance of 1e-3 with the truncation error factor cut to 0.7, which keeps the time step
and loosens only the Newton test, saved 5% on the bench with periphery wire. Every setting that
loosens the time step further either stopped on the clock pin or, once that was avoided, let the
macro read back wrong words, which is the failure of the 1e-3 flip above. Trapezoidal integration
alone was then tried as a whole: on the checkerboard at fs it took 60,708 Newton iterations and
1,306 s against 73,591 and 1,595 s with Gear, with 0 errors in both (extracted array with the first
floorplan's wire). The same setting stopped the power run split by block (``power_split``, the
power sequence with the blocks at the top level) at 21.0 ns with "timestep too small" on ``clk``,
so it is not robust enough for the sign-off, and every run keeps Gear at a relative tolerance of
1e-4.

The periphery wire costs time as well. With it, the ``access`` bench at ss took 10,588 Newton
iterations under trapezoidal integration against 8,966 without it, so the wire took back most of
what the integration method had saved.

Access timer past its rails
---------------------------

With the periphery wire in place, the first clean-clone run stopped the checkerboard at ss,
1.08 V, 0 C at 21.7 ns, 1.6 ns after the first rising edge, with "timestep too small" on ``clk``.
The timer's nodes, written out from the same deck, showed TX pumped to 1.47 V, 0.39 V above VDD,
at the edge and coming back through VDD at the moment of the stop, with TM at -4 mV. The quasi-
static model cannot represent the single 7 um discharge device, whose channel takes about as long
to charge as the pulse lasts, and its charge partition pumps both ends of the device. Any small
change to the deck (a different stop time, 1 fF more or less on a wire, another tolerance) moved
the stop away without curing it, as in the stalls on the input pins recorded above. The discharge
path is now 7 um of channel as seven 1 um devices in series. In ``ctrl_block`` the overshoot of
TX fell from 407 to 26 mV at ss, 1.08 V, 70 C and from 528 to 32 mV at ff, 1.32 V, 0 C, and the
undershoot of TM from 130 and 178 mV to 22 and 34 mV. The pulse lengthened from 4.90 to 5.04 ns
at ss, 70 C and from 2.36 to 2.48 ns at ff, 0 C. It still moves with the split (5.34 ns with 14
devices of 0.5 um and 6.00 ns with 28 of 0.25 um at ss, 70 C), because each short device adds the
halo implants of its own two ends, so the split does not converge to one figure. The 1 um
segments were chosen, and a split whose pulse agrees with twice as many segments within 3% was
not found.

Shorter benches for the run time
--------------------------------

Three changes cut active cycles or moved work off the critical path, with no row, corner, sample
count or cycle of a specified pattern dropped:

- The retention bench held VDDA at 0.7 V for 100 ns with 14 clocked cycles in retention. It now
  holds it for 40 ns with 10 cycles, which still write every stored word and read every word once
  while RET is high, and it keeps the 100 ns between VDDA settling and RET falling. That is 19
  cycles a corner instead of 23, 20 fewer over the five corners, with 0 errors at fs in the first
  run.
- The read current row and its planted fault ran the whole model bench, about 3 minutes a corner
  and five corners again for the fault. They now run ``cell_read``, the model's own sense-swing
  and read-current decks alone, in about 2 s a corner. The figures are the model's to the digit
  (36.827 uA at ss, 17.984 uA with the narrow read stack).
- ``make signoff`` runs the two configurations side by side, so the drawn core's DRC, LVS and
  array read no longer wait for the whole-macro check.

The write benches' faster search (Both writes in the write benches) halves their 800 runs. The
leakage bench gained 16 read cycles for its read-back, and the decoder select row four corners
and their fault reruns. The whole-run figures are in the datasheet's run-time table.

Operating-point warning in the model bench
------------------------------------------

The model bench fails a run on any ngspice line that names a singular matrix. In the clean-clone
run with the periphery wire, its macro read at sf printed "Warning: singular matrix: check node
xdut.xarray.xc7_15_q" as the operating point began, then completed dynamic gmin stepping, read
every word back right and timed the access at 1.416 ns, and the bench failed on the warning. The
bench now passes a singular-matrix warning only when gmin or source stepping completes after it,
and still fails on one that nothing resolves and on any error or stalled time step
(``tests/test_model.py``). Its rerun at sf gave 4.49% against the transistors.


Metastable cells at the operating point
---------------------------------------

Every whole-macro run started with all 256 cells at Q = QB, 0.535 V at tt and 0.522 V at ss,
because the extracted array is symmetric and nothing sets a cell before the first write. Each cell
then draws about 1 uA of crowbar current from VDDA (266 uA in all at tt), and the model bench's
singular-matrix warning on a cell's Q node came from there. The generator now puts an ``.ic`` on
the labelled Q of every extracted cell, each word set to the inverse of its first write, so the
first write flips every cell, and QB follows at the operating point. ngspice stops with a syntax
error at an ``.ic`` whose node is missing and whose value is an expression, so the macro decks
run on the extracted array only.

Each ``.ic`` node costs time in every iteration of the operating point. On the access bench at
ss, 0 C, a run of the 349 iterations of the operating point and a 2 ns transient spent 86 s in
matrix loading with an ``.ic`` on Q and QB, 48 s with Q alone and 12 s with none, and the
transient's share did not change. So only Q is set. A ``.nodeset`` on Q instead cost 24 s but left every cell set to 0 at Q = QB again.

With every cell set, the model bench's macro read at sf still printed one singular-matrix
warning as the operating point began, and dynamic gmin stepping resolved it (model at sf 4.28%).
It named the internal gate node of one read device (cell 7, 12) with Q set alone, and a floating
write tail (``xc8_11_xr``) with Q and QB set. Setting the write tails and the read stack nodes to
VSS as well moved it to the same read device and made the periphery's standby current settle
more slowly, so those nodes are left to the operating point, where they sit at the balance of
their leakage currents. The model bench keeps passing a warning that gmin stepping resolves.

The ``.ic`` lines were later replaced by a pull on each Q, a behavioural current of 1 mS times
the distance from its level that falls to nothing over the first 100 ps (Operating point without
``.ic``, below). With the pulls, the macro read at sf printed no singular-matrix warning.

Stalled split benches
---------------------

``power_split`` and ``leakage_split`` placed the macro's blocks at the top level and took each
block's current through ngspice's terminal probe (``.probe i(XDEC:39)``), which inserts a
zero-volt source between VDD and the block. Both stopped with "timestep too small" on ``clk``
before any input moved. The same deck was run for 60 ns at tt (Gear, relative tolerance 2e-4,
KLU unless stated) with one thing changed at a time:

.. list-table::
   :header-rows: 1

   * - Deck
     - Result
   * - Terminal probes, cells metastable, tolerance 1e-4
     - stops at 20 ps
   * - Terminal probes, cells set by ``.ic``
     - stops at 1.73 ns (2.03 ns at 1e-4), about 30 Newton iterations a point
   * - No probes, cells set by ``.ic``
     - 60 ns in 430 points, 2,005 iterations (trapezoidal: 421 points, 2,010)
   * - Zero-volt sources written in the netlist, cells set by ``.ic``
     - stops at 20.7 ns in the whole deck and at 0.52 ns in the 60 ns deck
   * - The same, absolute current tolerance 100 pA or 1 nA
     - stops at 96 ps and 192 ps
   * - The same, without KLU
     - 60 ns in 415 points, 2,037 iterations
   * - A grounded source of its own for each block, KLU
     - 60 ns in 415 points, 2,036 iterations

So the stall comes from zero-volt sources floating between two nodes, which the probe inserts,
under the KLU solver. The split bench (``split``) now gives each block group (decoder, control
and input latches, sense stages, write drivers, precharge devices) a grounded VDD source of its
own, which is the same circuit, and runs with the sign-off's solver setting. KLU stays for every
bench, because it saves about a third of the run time. The bench is the checkerboard run itself,
so it reports the standby split in the second window and the power split over the alternating
cycles of one run.

Solver setting for the whole run
--------------------------------

With every cell set by ``.ic``, the new checkerboard run (69 active cycles and the stay in
retention) was run at ss, 1.08 V, 0 C under three settings, with ngspice's ``rusage all`` (four
to eight runs sharing eight cores, so the seconds compare only roughly):

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points (rejected)
     - Newton iterations
     - Power
     - Energy per write, per read
   * - Gear, relative tolerance 1e-4 (the earlier setting)
     - 19,394 (4,883)
     - 78,322
     - 46.51 uW
     - 0.8207, 1.0397 pJ
   * - Gear, relative tolerance 2e-4
     - 14,609 (3,360)
     - 63,450 (19.0% fewer)
     - 46.40 uW
     - 0.8196, 1.0363 pJ
   * - Trapezoidal, relative tolerance 1e-4
     - 14,234 (3,590)
     - 61,414 (21.6% fewer)
     - 46.76 uW
     - 0.8253, 1.0452 pJ

On the ``access`` bench at ss, 1.08 V, Gear at 2e-4 took 6,471 iterations against 8,081 at 1e-4
(0 C) and 6,231 against 7,654 (70 C), and moved the access by +0.5% at both temperatures
(1.8069 against 1.7975 ns, and 1.7792 against 1.7706 ns). Gear at 2e-4 moves every figure by
0.6% or less and trapezoidal integration by up to 0.6% as well. Both cut more than the 17% that
the run-time budget needs. Gear at 2e-4 is the sign-off setting for both configurations, because
it moves the figures least and Gear damps the ringing that trapezoidal integration can leave on
stiff nodes. Trapezoidal integration had also stopped the split bench, whose cause is above, and
a checkerboard run at 2e-4, and it was not tried again on every deck.

Standby windows at ss, 0 C
--------------------------

With the windows at 50 and 60 us after RET, the checkerboard run at ss, 1.08 V, 0 C failed its
own window check under every solver setting: the array current fell from 0.2515 to 0.2348 pA a
bit between the windows (7%), while every read was right. A run that held retention for 1 ms at
ss, 0 C gave the array current against the time after RET:

.. list-table::
   :header-rows: 1

   * - Time after RET
     - 10 us
     - 50 us
     - 100 us
     - 200 us
     - 400 us
     - 700 us
   * - VDDA current, whole array
     - 157 pA
     - 65.1 pA
     - 52.0 pA
     - 45.3 pA
     - 41.9 pA
     - 40.4 pA

The periphery current settled within 1% by 50 us. At 0 C the cells' leakage currents are a few
femtoamperes, and the array current still falls 1.3% in 10 us at 100 us and about 0.4% at
200 us. The windows now open
200 us and 210 us after RET. The extra 150 us of stopped clock costs about 150 time points at
the 1 us maximum step.

Time points past 100 us
-----------------------

The generator wrote every time with ``%g``, which keeps six digits. Once the stay moved the
later edges past 100 us, the RET release at 215,469.9 ns and the clock edge at 215,470.3 ns were
both written as 215,470 ns, so RET would have fallen with the clock. The retention timing test
found it. Every time is now written to 1 ps.

Array read with the step set by the truncation error
----------------------------------------------------

``array_read`` ran ``tran 10p 14n``, 1,400 forced points for one read. With a 1 ns maximum step
the truncation error sets the step, and the figure under Gear at 2e-4 moved from 0.2617 to
0.2593 ns at tt (-0.9%), 0.4203 to 0.4183 ns at ss and 0.1833 to 0.1822 ns at ff. A 100 ps or
200 ps maximum step gave the same 0.2586 to 0.2593 ns, so the step limit was not the cause. A
truncation tolerance of 1 (``option trtol=1`` in the deck, against ngspice's 7) gave 0.2609 ns
at tt in 268 time points, within 0.3% of the forced steps, and 0.4196 and 0.1833 ns at ss and ff
(0.4203 and 0.1833 ns with forced steps), and the deck keeps it. Against the earlier figures under
ngspice's default tolerances (0.262, 0.421 and 0.183 ns) the row moved by -0.4%, -0.3% and +0.2%.

Run time after the shared run
-----------------------------

The shared run brought the sign-off from about 330 to about 245 core-minutes, but the pinned
two-core run took 117 minutes 56 s against the 110 it must stay within. The checkerboard runs
cost about 27 s a cycle, not the 22 to 24 s that the plan took from the access bench. A looser
relative tolerance is the next measured lever. On the ``access`` bench at ss, 1.08 V, 0 C (one run
each, outside CI), Gear at 2e-4, 3e-4 and 4e-4 took 8,055, 7,380 and 6,883 Newton iterations,
of which about 350 are the operating point, and gave 1.8035, 1.8065 and 1.8103 ns with every read
right. That is 15% fewer iterations for +0.4% at 4e-4. The ``function`` run at tt took 29,681,
27,803 and 27,471 iterations under the same three settings, with 0 errors in each, only 7% fewer
at 4e-4. The setting was not adopted, because the checkerboard runs at every corner were not
repeated under it, and the function run shows that it alone does not win the 10% still missing.

Operating point without ``.ic``
-------------------------------

The ``.ic`` on every cell's Q still cost about 40 s of operating point in each whole-macro run.
ngspice applies an ``.ic`` in every iteration of the operating point by clearing the node's row,
which it does by looking up each node of the circuit in that row, so the cost grows with the
number of ``.ic`` nodes times the 13,987 equations. Plain Newton also never found the macro's
operating point: all 13 whole-macro runs of the last clean-clone run fell back to dynamic gmin
stepping. Trials on the ``access`` bench at ss, 1.08 V, 0 C (its four reads alone, the words set
at the operating point, ``rusage all``; seconds with up to eight runs on the machine):

.. list-table::
   :header-rows: 1

   * - Cells set by
     - Tolerance
     - Operating-point iterations
     - Operating-point seconds
     - Access
   * - ``.ic`` on Q
     - 2e-4
     - 336
     - 55.5
     - 1.80473 ns
   * - A 1 mS pull on Q, plain Newton skipped
     - 2e-4
     - 235
     - 5.4
     - 1.80474 ns
   * - ``.ic`` on Q
     - 4e-4
     - 331
     - 54.8
     - 1.81454 ns
   * - ``.ic`` on Q, plain Newton skipped
     - 4e-4
     - 230
     - 35.7
     - 1.81454 ns
   * - A 1 mS pull on Q, plain Newton skipped
     - 4e-4
     - 230
     - 5.6
     - 1.81454 ns

The pull is a behavioural current from Q to ground of 1 mS times Q's distance from its level,
scaled from 1 at time 0 to 0 at 100 ps, so it acts only at the operating point and is gone long
before the first edge. It holds each Q within a microvolt of its rail at the operating point
(1.0800 V and below 1 nV at ss), where QB follows, and leaves the access unchanged. A current
kick was tried first: 10 uA into or out of each Q set every cell but held the high ones at
1.284 V, 204 mV above the 1.08 V supply, and 1 uA or 100 nA left every cell at 0.52 V, so it was
dropped. Every whole-macro deck now carries ``.option noopiter`` as well, which goes straight to
gmin stepping. A pull on a node that the netlist does not have lands on a node of its own and sets
nothing, unlike an ``.ic``, which stopped the run. The words that the ``access`` and model read
benches preset are read back and timed there, so a lost name shows as a wrong word or a missing
DOUT edge in their rows.

Words set at the operating point
--------------------------------

With the cells set at the operating point, a word can be preset instead of written. The
``access`` bench writes 0x0000 to word 0 and 0xFFFF to word 15, so that a write with every bit
switching the same way is still read back at ss, and presets 0x5555 in word 5 and 0xAAAA in word
10, which the checkerboard run writes at every corner: six cycles instead of eight. The model
bench's macro read presets both of its words and keeps its three reads: three cycles instead of
five. Every whole-macro run now takes the 1 us maximum step of the checkerboard run, which the
``function``, ``access`` and model read decks had held to 1 ns through their quiet phases.

Two smaller runs beside the macro
---------------------------------

``array_read`` found the sense stage's switching point with a 1 mV sweep over the whole supply,
and each of the 1,201 points solved the drawn array as well, which the sweep does not touch. The
run took 167 s at tt in the last two-core run. A 20 mV sweep now brackets the crossing and a 1 mV
sweep over the 80 mV around it finds it: 719.48 mV and 0.26093 ns at tt as before, in 42 s
(``signoff sim``, eight-core machine).

The model bench's 158 small runs each parsed the whole netlist, most of which is the extracted
array (16,487 lines): a trivial deck with the kit took 0.15 to 0.19 s, and 0.24 to 0.34 s with that
netlist included. They now include a copy without the array, and only the bitline run and the
macro read include the whole netlist.

Looser tolerances stop after the stay
-------------------------------------

Three settings that cut the points of the ``access`` bench were run on the whole checkerboard
run (extracted array, schematic periphery, ``signoff sim`` or the sign-off's own decks):

.. list-table::
   :header-rows: 1

   * - Setting
     - ``access`` at ss, 0 C
     - Checkerboard run
   * - Gear, relative tolerance 2e-4 (the sign-off setting)
     - 6,192 Newton iterations, 1.8068 ns (six cycles)
     - runs to its end at every corner
   * - Gear, 2e-4, truncation error factor 14
     - 3,846 against 4,362 (12% fewer), 1.8142 against 1.8047 ns (four reads)
     - fs stopped at 215.574 us, "timestep too small" on ``clk``
   * - Gear, relative tolerance 3e-4
     - 1.8068 ns at 0 C and 1.7876 ns at 70 C (six cycles)
     - ff stopped at 215.973 us and fs at 216.094 us, "timestep too small" on ``clk``
   * - Gear, relative tolerance 4e-4
     - 6,538 against 7,704 transient iterations (earlier eight-cycle deck), 1.8103 ns
     - fs stopped at 215.574 us, "timestep too small" on ``ret``

Every stop fell 2.7 to 3.7 ns after the rising edge of a write in the alternating phase after the
stay (writes of the inverse into words 2, 12 and 15), and Gear at 2e-4 with the default truncation
factor ran through the same cycles at every corner. The runs at the other corners were stopped by
hand once a corner had failed, so they gave no figures. The cause of the stops was not found;
the nodes that ngspice names are the clock and RET pins, which see no edge at that time. A looser
absolute voltage tolerance, 3e-5 or 1e-4 V against 1e-5 V, changed the access bench's
iterations by less than 1.5% either way. The sign-off keeps Gear at 2e-4 with the default
truncation factor.

Run time after the second pass
------------------------------

With the operating point, the preset words, the array read's sweep and the model bench's small
runs cut, a clean clone's ``.ci/run`` took 108 minutes 46 s pinned to two cores and 32 minutes
41 s on eight, both SIGNOFF PASS. The two-core run is inside the 110 minutes by 74 s, and
against the 117 minutes 56 s of the run before it gained 9 minutes 10 s. In core-minutes of the
two two-core runs, the model bench fell from 24.4 to 16.2, ``function`` from 17.8 to 13.5 and
``array_read`` from 6.8 to 5.3; the DC sample runs and ``decoder_block``, whose work did not
change, took 4.3 fewer together, so about 2 minutes of the gain come from the machine rather than
from the changes. The checkerboard
runs still take 147 of 217 core-minutes; the measured ways to cut their points stop them after the
stay (Looser tolerances stop after the stay, above), so the aims of 100 minutes on two cores and
30 minutes on eight stay missed.

Access model from block runs
----------------------------

The first model scaled one periphery delay, taken from a transistor read at tt, by the cell's read
current. It missed tt by 5.9% once the periphery carried wire, and it moved 1.67 ns at ss with the
read stack narrowed where the transistors moved 0.21 ns. The model now sums a clock-to-wordline
delay, a wordline rise term, the bitline's C ΔV / I and a sense-to-DOUT delay, each from a block
run of the model bench at the same corner and supply (Datasheet, Model).

The row bench first loaded RWL1 with the decoder bench's lumped 71.5 fF (32 read-stack gates at
49 fF and the array's 22.5 fF of wire). Against the model's macro read at tt, run by hand with
its inner nodes written out, RDEN rose at
the same time (301 against 302 ps after the clock), but RWL1 crossed half supply 67 ps late and
took 196 against 137 ps from 50 to 90%. The stack's gates do not draw their full-inversion charge
while their sources float, so row 1 is now loaded by its 16 extracted cells storing 1 with RBL at
VDD. The extracted cell already carries 1.27 fF of the row's wire, so a second try that added the
array's whole 22.5 fF still came out 42 ps late. With the 2.3 fF that the drawn array adds beyond
its 16 cells, RWL1 crosses half supply at 502 ps against 498 ps in the macro.

At 1.32 V the row bench's access pulse ends before its 9 ns stop, so the wordline had fallen
again and the rise term refused a wordline that "has not settled". The term now takes the
waveform from the clock edge to the wordline's peak.

The bitline run integrated the step's current with ``meas integ`` on 5 ps steps, which took 57 s
at ss on the extracted array (the model bench's own deck, rerun by hand on its own, as the next
two figures). With the step left to the truncation error the same measure read
11.60 fC against 10.76 fC, 8% high, so the charge is now integrated by a current-controlled source
on a 1 pF meter, whose node the truncation error controls: 10.763 fC in 11.6 s.

The model is 3.5 to 5.5% fast at every corner (ss the largest). Two parts of the shortfall were
measured at tt on the extracted array's column 0 with its precharge and sense stage, in decks
run by hand from the model bench's bitline deck. With RWL
stepped in 20 ps, RBL reached the trip level 193 ps after RWL's half-supply point against the
170 ps that C ΔV / I gives, and DOUT followed 314 ps after the trip, where the sense stage alone
on a linear ramp at I_read / C_RBL takes 292 ps. The slope at the trip behind the drawn column is
2.64 V/ns against the 2.83 V/ns average, because the sense input draws most of its charge near its
switching point. Driving the sense stage with I_read into C_RBL less its own input charge
(2.5 fF) gave 302 ps, so it was not taken up. The terms stay as the model's equation defines
them, with the shortfall recorded here.

Timer chain under a non-quasi-static card
-----------------------------------------

The check of the timer chain against the kit's non-quasi-static build of its model stopped with
"timestep too small" at the first rising edge (20.31 ns) under the sign-off's Gear at 2e-4 with
swnqs at 4 or 5, while swnqs from 1 to 3 ran through. At a relative tolerance of 1e-4 every card
runs, so the check runs all three of its cards there. The tighter tolerance lengthens the kit
card's pulse by 0.2% (5.027 to 5.037 ns at ss, 1.08 V, 70 C). Under that setting the seven drawn
segments agree with the reference within 0.53% at both corners, and so do 14 and 28 segments
(Datasheet, Timing), so the chain was not split further.

Interface timing on the extracted cell
--------------------------------------

``ctrl_timing`` placed 16 schematic cells in its column with the extracted array's bitline wire
as capacitors. With the extracted cell each cell carries its own share of that wire (0.936 fF of
RBL a cell, 14.97 fF over 16 against the column's 14.8 fF), so the column deck now takes the
cells' share off each line's capacitor, with a 1 aF floor, and the schematic cell keeps the old
loads. Every figure moved by 0.04 ns or less against the schematic cell. ``column_block`` still
adds the column's whole wire on top of 16 extracted cells, which carry about 15.0, 10.9 and
14.7 fF of RBL, WBL and WBLB wire, so its figures are pessimistic (listed in ``signoff/pending``).
