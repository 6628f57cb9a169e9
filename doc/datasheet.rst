Coorbit datasheet
=================

Coorbit stores 16 words of 16 bits in 11-transistor cells on IHP SG13G2 sg13_lv devices. One word
is read or written in each clock cycle at up to 50 MHz, and a retention pin holds the array while
its supply is lowered to 0.7 V. The cell is written differentially through access devices whose
tails are gated by the write bitlines, and it is read through a decoupled stack that the storage
node only gates, so a read cannot disturb it. The cell and the 16 x 16 array are drawn and
extracted for capacitance, and every macro figure is simulated with the extracted array and the
schematic periphery around it. Each figure below names the bench and the run that made it, and
whether it comes from the model, the schematic or the extracted layout.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - The rising edge starts a self-timed access. The high time must cover the access pulse (see
       Timing).
   * - A[3:0]
     - input
     - Word address, captured at the rising edge.
   * - DIN[15:0]
     - input
     - Write data, captured at the rising edge.
   * - WE
     - input
     - 1 writes, 0 reads, captured at the rising edge.
   * - RET
     - input
     - 1 holds every wordline low and both write bitlines of every column at VSS, whatever CLK
       does. Change it only while CLK is low.
   * - DOUT[15:0]
     - output
     - Read data, for a load of 20 fF each. Valid t_acc after the rising edge of a read and held
       through writes, retention and a stopped clock until the next read. A bit that stays 1 may
       pulse low for about 0.7 ns after the edge.
   * - VDD
     - supply
     - Periphery, 1.08 to 1.32 V.
   * - VDDA
     - supply
     - Array, equal to VDD in operation and 0.7 V in retention.
   * - VSS
     - ground
     -

Change the inputs at the falling edge of CLK. For retention, raise RET while CLK is low, lower
VDDA no earlier than one cycle later, and release RET at least 100 ns after VDDA is back at VDD
and at least 0.3 ns before the next rising edge of CLK. The clock may run or stop in retention.
The cells and latches power up in unknown states, so you must write a word before you read it.

Operation
---------

The input latches are transparent while CLK is low and close at the rising edge, so the address
is decoded during the low phase. The rising edge starts ACC, a self-timed access pulse made by a
7 um chain of NMOS devices discharging a MOS gate capacitor (3.33 ns at tt, 4.29 ns at ss,
``ctrl_block``). RDEN and WREN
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

   Read of word 0 (bit 0 set) and then word 1, tt, 1.2 V, 27 C, extracted array with the
   schematic periphery and its estimated wire, from the ``function`` bench of the clean-clone CI
   run; ``make macro`` makes it again. DOUT0 pulses low while LAT opens on the precharged
   bitline and returns high once RBL0 has discharged.

Timing
------

Read access runs from the rising edge of CLK at the pin to the last DOUT bit crossing half the
supply, with 20 fF on each DOUT. Setup and hold are measured against the rising edge at the pins,
between the 50% points of the two source edges. A negative hold means that the input may already
change that long before the edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 27 C
     - ss, 1.08 V, 0 C
     - ss, 1.08 V, 70 C
     - ff, 1.32 V, 70 C
     - ff, 1.32 V, 0 C
     - Bench
   * - Read access (at most 6 ns)
     - 1.101 ns
     - 1.806 ns
     - 1.772 ns
     - 0.761 ns
     - 
     - ``access``, extracted array
   * - Output hold, edge to the first DOUT change
     - 
     - 0.89 ns
     - 0.87 ns
     - 0.37 ns
     - 0.37 ns
     - ``ctrl_timing``, extracted cell
   * - Setup and hold of A
     - 
     - 0.35, -0.05 ns
     - 0.35, -0.05 ns
     - 0.11, 0.02 ns
     - 0.11, 0.02 ns
     - ``ctrl_timing``, extracted cell
   * - Setup and hold of DIN
     - 
     - -0.11, 0.70 ns
     - -0.12, 0.73 ns
     - -0.07, 0.39 ns
     - -0.06, 0.35 ns
     - ``ctrl_timing``, extracted cell
   * - Setup and hold of WE
     - 
     - 0.91, -0.04 ns
     - 0.86, -0.02 ns
     - 0.25, 0.03 ns
     - 0.27, 0.03 ns
     - ``ctrl_timing``, extracted cell
   * - Setup and hold of RET
     - 
     - 0.13, 6.48 ns
     - 0.13, 7.39 ns
     - 0.07, 4.04 ns
     - 0.07, 3.37 ns
     - ``ctrl_timing``, extracted cell
   * - Minimum clock high time
     - 
     - 6.55 ns
     - 7.44 ns
     - 4.06 ns
     - 3.39 ns
     - ``ctrl_timing``, extracted cell
   * - Minimum clock low time
     - 
     - 2.44 ns
     - 2.42 ns
     - 0.95 ns
     - 0.90 ns
     - ``ctrl_timing``, extracted cell
   * - Highest clock frequency, nominal devices
     - 
     - 111 MHz
     - 101 MHz
     - 200 MHz
     - 233 MHz
     - ``ctrl_timing``, extracted cell

The access comes from the ``access`` bench, which writes 0x0000 to word 0 and 0xFFFF to word 15,
starts words 5 and 10 at 0x5555 and 0xAAAA, set at the operating point (Design notes, Words set at
the operating point), and times three reads: 0xFFFF after 0x0000, so every output rises, 0x5555 after 0xFFFF, and 0xAAAA
after 0x5555. The last was the slowest read of the earlier 11-cycle sequence (1.8036 ns against
1.7986 ns for 0xFFFF after 0x0000 at ss, 1.08 V, 0 C, Gear at 2e-4), because each falling bitline
then has held neighbours on both sides. At ss the figures come from the two-core clean-clone CI run
of the final revision, and at tt and ff from ``signoff sim signoff/coorbit.toml access --corner tt --at vdd=1.2 --at
temp=27`` (and ``--corner ff --at vdd=1.32 --at temp=70``). Against the 11-cycle sequence under
the earlier solver setting (1.798 and 1.762 ns at ss), the access moved by +0.3% at 0 C and +1.0%
at 70 C, of which about +0.5% is the solver setting (Design notes, Solver setting for the whole
run). Against the eight cycles of the revision before this one, which wrote all four words (1.803
and 1.780 ns), the six cycles give 1.806 and 1.772 ns (+0.2% and -0.4%).

The ``ctrl_timing`` bench (``signoff sim signoff/coorbit.toml ctrl_timing --corner ss``, ``ff``,
``ss --at temp=70`` and ``ff --at temp=0``) simulates the control block and the decoder with one
column of 16 extracted cells, its write driver, precharge device and sense stage, and capacitors
for the other 15 columns and the wire of the macro netlist, less the share of that wire that the
extracted cells carry themselves. The table comes from those four runs on this revision. Against
the same runs with the schematic cell (``--schematic``) every figure moved by 0.04 ns or less. It bisects each input edge against one clock edge in
8 steps (12 to 14 ps) and judges the captured value, the wordline raised and the cell or DOUT that
results. A0 and DIN0 stand for their buses, whose latches and loads are identical. WE has the
longest setup, because a rising WE must also open the DIN latches before the edge, and DEN, which
now crosses the 16 column slices, opens them 1.68 ns after the falling edge at ss, 0 C (0.77 ns at
ff). The same wire lets DIN change only 0.70 ns after the rising edge at ss. The clock high time
must cover the access until PRE_B falls and the precharge restarts, which the first access after an
idle clock makes longest (7.44 ns at ss, 70 C). RET must be held for the same time, because it
gates the enables of the running access, so keep RET steady while CLK is high. The pins ask for a
RET setup of 0.3 ns, more than the 0.13 ns measured at ss, because ``ctrl_timing`` does not run
sf and fs. The checkerboard run releases RET exactly 0.3 ns before the rising edge at every
corner and reads every word right after it.

The highest frequency is 1 / (minimum high time + minimum low time), found on nominal devices
with every access of a read, write, write, read 1, read 0 sequence checked. The minimum low time
is set by the DIN latches, which must open and settle before the next edge, and at short low times
the access pulse shortens, because the timer's discharge chain recharges only while CLK is low
(3.64 ns at the minimum low time at ss, 0 C, against 4.71 ns after an idle clock). Every
whole-macro row was run at 50 MHz, and no read or write was simulated with mismatch inside the
shortened pulse, so 50 MHz is the operating frequency that this datasheet supports, and the
highest frequency above is a nominal figure. These figures come from the schematic periphery with
its estimated wire, and the whole-macro benches from the extracted array. The output hold and the
holds at ff are the smaller of the two ff temperatures' figures: the output hold is 0.365 ns at
0 C against 0.373 ns at 70 C, while DIN and RET need their longer holds at 70 C.

The access pulse comes from a timer whose discharge path is seven NMOS of 1 um in series (TX to
TM). The kit's quasi-static model represents each of those segments: the ``nqs_check`` bench
(``make nqs``) runs the control block's own stimulus with the chain on the kit's card and on a
reference card, the kit's lv NMOS card at rfmode = 0 on the kit's non-quasi-static build of the
same model with swnqs = 5, typed out from the kit into the run folder at run time. A third card,
that build with swnqs = 0, must repeat the kit's pulse. Every card runs at a relative tolerance of
1e-4, because the non-quasi-static build stops with "timestep too small" at the first rising edge
under the sign-off's 2e-4. The pulse is the ACC width in the read cycle at 40 ns, the worst of the
16 cycles is compared as well, and TX is its highest level above VDD. The table comes from
``python3 -m coorbit.nqs_check --segments 7,14,28`` on this revision, with the control block's
schematic and its estimated wire.

.. list-table::
   :header-rows: 1

   * - Corner
     - Segments
     - Pulse, kit card
     - Pulse, NQS reference
     - Difference, worst cycle
     - TX above VDD, kit and reference
   * - ss, 1.08 V, 70 C
     - 7 (drawn)
     - 5.037 ns
     - 5.034 ns
     - -0.26%
     - 26.2, 25.4 mV
   * - ss, 1.08 V, 70 C
     - 14
     - 5.344 ns
     - 5.348 ns
     - +0.32%
     - 25.4, 25.3 mV
   * - ss, 1.08 V, 70 C
     - 28
     - 5.997 ns
     - 6.005 ns
     - +0.25%
     - 25.4, 25.3 mV
   * - ff, 1.32 V, 0 C
     - 7 (drawn)
     - 2.477 ns
     - 2.464 ns
     - -0.53%
     - 32.3, 29.5 mV
   * - ff, 1.32 V, 0 C
     - 14
     - 2.623 ns
     - 2.613 ns
     - -0.37%
     - 29.4, 29.3 mV
   * - ff, 1.32 V, 0 C
     - 28
     - 2.949 ns
     - 2.940 ns
     - -0.38%
     - 29.4, 29.3 mV

The two cards agree within 0.53% at every split, against the 3% that the check allows, and TX
stays within 50 mV of VDD under both. The pulse grows with the split under either card, because
each short device adds the halo implants of its own two ends, so the spread with the segment count
is the devices' own and not a quasi-static artefact. The drawn seven segments are the design.

Power
-----

The checkerboard run, at every corner, writes the checkerboard (0x5555 in even and 0xAAAA in odd
words), reads word 15, stays in retention, and then reads word i and writes its inverse over it
for i from 0 to 15, so every read toggles all 16 outputs and every write flips its cells. It
averages both supplies over these 32 alternating cycles at 50 MHz, and integrates the charge of
each read and each write cycle from one rising edge to the next. The 20 fF DOUT loads are
included. The inputs change at the falling edge, so each cycle's energy includes the decoding of
the next cycle's address and data. Against the power bench of earlier revisions, which wrote each
word before reading it, energy moves from the reads to the writes (1.035 and 1.314 pJ against
0.970 and 1.365 pJ at tt), and their sum stays within 0.6%.

.. list-table::
   :header-rows: 1

   * - Corner
     - Average power
     - Of it, VDDA
     - Energy per write
     - Energy per read
   * - tt, 1.2 V, 27 C
     - 58.73 uW
     - 3.99 uW
     - 1.035 pJ
     - 1.314 pJ
   * - ss, 1.08 V, 0 C
     - 46.40 uW
     - 3.60 uW
     - 0.820 pJ
     - 1.036 pJ
   * - ff, 1.32 V, 70 C
     - 75.83 uW
     - 5.05 uW
     - 1.339 pJ
     - 1.694 pJ
   * - sf, 1.08 V, 0 C
     - 47.19 uW
     - 3.57 uW
     - 0.835 pJ
     - 1.053 pJ
   * - fs, 1.08 V, 70 C
     - 47.67 uW
     - 3.22 uW
     - 0.840 pJ
     - 1.066 pJ

Each line comes from the checkerboard run at that corner in the clean-clone CI runs (the same to
five digits on eight and on two cores),
extracted array with the schematic periphery and its estimated wire, and every run read its words
back with 0 errors. The
specification's limit of 60 uW applies at tt, 1.2 V, 27 C only, where the macro has 1.27 uW (2.1%)
in hand. The switched energy grows with the square of the supply, so budget the ff line for a fast
die at the high supply.

The split of the power by block comes from the ``split`` bench, the same checkerboard run with
the macro's blocks placed at the top level and each block group fed from a VDD source of its own
(``signoff sim signoff/coorbit.toml split --corner tt,ff``, extracted array, schematic periphery).
The groups add up to the run's VDD power, and VDDA is the array's.

.. list-table::
   :header-rows: 1

   * - Block
     - tt, 1.2 V, 27 C
     - ff, 1.32 V, 70 C
   * - Control, input latches and access timer
     - 19.80 uW
     - 26.07 uW
   * - Write drivers
     - 13.27 uW
     - 17.14 uW
   * - Sense stages and output latches, with the 20 fF DOUT loads
     - 10.12 uW
     - 13.14 uW
   * - Precharge devices
     - 7.43 uW
     - 9.08 uW
   * - Decoder and wordline drivers
     - 4.12 uW
     - 5.35 uW
   * - Array (VDDA)
     - 3.99 uW
     - 5.04 uW
   * - Total
     - 58.73 uW
     - 75.83 uW

The checkerboard run
~~~~~~~~~~~~~~~~~~~~

One transient a corner carries the checkerboard, the retention stay, the standby currents and the
average power, with the phases below. Its ``errors`` count every wrong word of every read of the
run, DOUT changed while RET is high, and every failed window check, so the power and standby
figures come from a macro that kept and returned its data.

.. list-table::
   :header-rows: 1
   :widths: 34 10 56

   * - Phase
     - Active cycles
     - Figures
   * - Write the checkerboard P into words 0 to 15
     - 16
     -
   * - Read word 15, so DOUT is defined and the next read toggles every output
     - 1
     -
   * - RET high at the falling edge, VDDA down to 0.7 V over 20 ns a cycle later, then a write of
       the inverse data and a read at 0.7 V with the clock running
     - 4
     - ``ret_errors``: DOUT sampled before each edge and in the stay must hold word 15
   * - Clock stopped after the last falling edge, VDDA at 0.7 V, two 5 us windows that open
       200 us and 210 us after RET
     - none
     - ``leak_na_per_bit_w1`` and ``_w2`` (VDDA a bit), ``periphery_na_per_bit_w1`` and ``_w2``
       (VDD a bit), ``leak_na_per_bit`` and ``periphery_na_per_bit`` (the larger window),
       ``retention_nw``. Each window must see VDDA within 1% of 0.7 V and the clock low, and the
       two windows must agree within 5% on each supply.
   * - VDDA back over 20 ns, RET low 100 ns later and 0.3 ns before the next rising edge
     - none
     -
   * - Read word i, then write the inverse of P into word i, for i from 0 to 15
     - 32
     - ``power_uw``, ``power_vdda_uw``, ``energy_write_pj``, ``energy_read_pj``; the window must
       hold exactly 32 rising clock edges and VDDA at 0.95 VDD or more. The reads count in
       ``ret_errors`` as well.
   * - Read the inverse of P from words 0 to 15
     - 16
     - ``errors``, ``bit_errors`` and ``reads`` (33 reads) over the whole run

Every window and every integral is placed from the edge times that count the stopped clock. The
transient's maximum step is 1 us, so the stay of about 215 us costs a few hundred time points, and
the truncation error sets the step in the active cycles. At tt the same sequence with the earlier
1 ns maximum step, its stay shortened to 0.5 us because the active cycles do not see its length,
gave the power and the energy of a write and of a read within 0.06% of the same sequence with the
1 us step (58.749 against 58.741 uW, 1.0345 against 1.0351 pJ, 1.3153 against 1.3146 pJ), with
every read right. Both were single runs outside CI under the sign-off's solver setting.

The ``function`` bench of earlier revisions carried 14 more mixed cycles after its 16 writes and
16 reads. Each of their cases is still run, by the checkerboard run at every corner or by the
``access`` bench at ss:

.. list-table::
   :header-rows: 1

   * - Case of the 14 mixed cycles
     - Where it runs now
   * - Inverse data written to adjacent words (0x5555 to word 4, then 0xAAAA to word 5)
     - The 16 checkerboard writes, and the 16 writes of the inverse
   * - A read right after a write to the word before (word 5 after the write to word 6)
     - Every read of the alternating phase follows the write of the inverse into the word before
   * - DOUT held through the next write until the next read
     - Every read of the alternating phase is followed by a write, and DOUT is checked just before
       the next read's edge
   * - Two reads of inverse words back to back (words 6 and 7)
     - The 16 reads of the inverse, adjacent words holding inverse data
   * - All ones and all zeros (0xFFFF to word 8, 0x0000 to words 9 and 10), every bit
       switching the same way
     - The ``access`` bench writes 0x0000 and 0xFFFF and reads 0xFFFF right after 0x0000, at ss,
       1.08 V, 0 C and 70 C. Every changing bit is timed, so a wrong bit fails the access row.

Retention power
~~~~~~~~~~~~~~~

In retention the array alone draws what the specification counts, but the periphery stays at VDD
and draws more. Both come from the checkerboard run's two standby windows.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDA a bit, array at 0.7 V (the specification's figure)
     - VDD a bit, periphery
     - Total retention power, VDD and VDDA
   * - tt, 1.2 V, 27 C
     - 0.0071 nA
     - 0.0577 nA
     - 19.0 nW
   * - ss, 1.08 V, 0 C
     - 0.00018 nA
     - 0.0047 nA
     - 1.3 nW
   * - ff, 1.32 V, 70 C
     - 0.408 nA
     - 1.600 nA
     - 614 nW
   * - sf, 1.08 V, 0 C
     - 0.0023 nA
     - 0.0284 nA
     - 8.3 nW
   * - fs, 1.08 V, 70 C
     - 0.111 nA
     - 0.164 nA
     - 65.0 nW

Each line comes from the checkerboard run at that corner in the clean-clone CI runs (the same to
five digits on eight and on two cores),
extracted array with the schematic periphery, and every run read the checkerboard back with 0
errors. The specification's limit of 1 nA a bit applies to VDDA at ff, 70 C. The windows open
200 us after RET, where the two windows agree within 1% at every corner. Earlier revisions
averaged over 300 to 500 ns after RET, before the cells' floating nodes had settled, and read
0.028 nA (VDDA) and 0.084 nA (VDD) a bit at tt, 27 C, and 0.443 and 1.524 nA at ff, 70 C.

The split of the periphery's standby current by block comes from the same ``split`` runs, in the
second window. It adds up to the periphery figure of the same run.

.. list-table::
   :header-rows: 1

   * - Block
     - VDD current a bit, tt, 1.2 V, 27 C
     - VDD current a bit, ff, 1.32 V, 70 C
   * - Decoder and wordline drivers
     - 0.0120 nA
     - 0.476 nA
   * - Control, input latches and access timer
     - 0.0307 nA
     - 0.458 nA
   * - Sense stages and output latches
     - 0.0084 nA
     - 0.399 nA
   * - Write drivers
     - 0.0038 nA
     - 0.174 nA
   * - Precharge devices
     - 0.0028 nA
     - 0.093 nA
   * - Periphery
     - 0.0577 nA
     - 1.600 nA

At ff, 70 C the decoder, the control block and the sense stages draw 83% of the periphery's
current. The earlier split of the schematic array before the wire and the driver changes
(0.464, 0.451, 0.407, 0.218 and 0.041 nA in the same order) is close for the decoder, the
control block and the sense stages. The write drivers, whose pull-ups were narrowed since, draw
less, and the precharge devices more.

Stability
---------

The read stack never touches the storage node, so read SNM equals hold SNM at the same supply.
The table gives 100 fixed-seed mismatch samples of each margin on the extracted cell, at each
corner's own temperature. The SNM benches draw the butterfly curves with the read wordline asserted
and the read bitline precharged (read SNM) or with every wordline off (hold SNM). Write margin is the
highest low-side write bitline level that still flips the cell, and write-ability the lowest
high-side level that flips it, so a low write-ability is good. Each sample searches the write of
a 1 and the write of a 0 and keeps the worse of the two. The hold SNM benches drive RBL at
1.32 V, the highest periphery supply, whatever the array supply.

.. list-table::
   :header-rows: 1

   * - Figure (mean, sigma, worst sample)
     - tt, 27 C
     - ss, 0 C
     - ff, 70 C
     - sf, 0 C
     - fs, 70 C
   * - Read SNM at 1.08 V (at least 120 mV)
     - 433.1, 9.0, 401.7 mV
     - 469.6, 7.5, 442.9 mV
     - 386.1, 10.1, 351.9 mV
     - 450.4, 7.1, 429.6 mV
     - 397.2, 10.5, 360.0 mV
   * - Hold SNM at 0.7 V (at least 50 mV)
     - 297.5, 5.5, 279.7 mV
     - 306.5, 5.2, 293.4 mV
     - 273.6, 7.0, 249.9 mV
     - 288.5, 7.7, 271.3 mV
     - 273.4, 8.1, 243.1 mV
   * - Write margin at 1.08 V (at least 150 mV)
     - 709.1, 20.0, 656.0 mV
     - 778.6, 20.0, 726.7 mV
     - 626.2, 20.1, 571.6 mV
     - 782.4, 20.1, 730.9 mV
     - 626.4, 20.0, 572.7 mV
   * - Write-ability at 1.08 V (at most 930 mV)
     - 726.8, 17.8, 781.5 mV
     - 798.0, 18.0, 854.3 mV
     - 642.9, 17.9, 696.1 mV
     - 796.0, 18.1, 853.2 mV
     - 646.5, 17.7, 699.3 mV

The table comes from ``make stability``, which runs ``signoff sim signoff/coorbit.toml BENCH
--corner C --at vdd=V --at temp=T --samples 100`` for each bench and corner, run again for this
revision, whose write rows take the worse of both writes. The signed-off rows
add write margin and write-ability at ss and sf at 70 C as well (the README's results table). The
write margin sits far above its limit because the low-side write bitline gates a tail device, so
the figure tracks that device's threshold more than the write's strength. Write-ability is the
figure that tracks the write.

.. figure:: butterfly.png

   Butterfly curves of the 100 samples at tt, read at 1.08 V and hold at 0.7 V, extracted cell,
   from ``make stability``. Blue is the inverter driven by Q, red the one driven by QB.

Model
-----

The model (``coorbit/model.py``) gives read access and bit-failure probability against supply from
parameters that the model bench measures at each corner on transistors. A read raises RWL,
discharges RBL through the cell's read stack until the skewed inverter switches, and passes the
sense stage's output through the open output latch to DOUT. The access is the sum of those
stages, each taken from a block run of the model bench at the same corner and supply:

.. math::

   t_{acc} = t_{row} + \frac{C_{RBL}\,\Delta V}{I_{read}} + t_{out}, \qquad
   t_{row} = t_{CLK \to RWL} + \int \left[ u(t - t_{50}) - \frac{I(V_{RWL}(t))}{I(V_{DD})} \right] dt

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Term
     - Block run
   * - t_CLK→RWL
     - Clock edge to the selected RWL at half supply (t_50), on the control block and the decoder
       (``benches/model/row.sp``) with the macro benches' clock pin (1 kOhm, 10 fF), the enables'
       gate and wire loads, and row 1 loaded by its 16 extracted cells storing 1.
   * - Rise term
     - The delay that RWL's rise adds to the discharge. The cell's current follows the wordline as
       I(V_RWL) / I(VDD), from a DC sweep of one extracted cell with RBL at VDD, and is integrated
       over the row bench's RWL waveform from the clock edge to its peak.
   * - ΔV
     - The sense stage's switching distance below VDD, from a DC sweep of ``coorbit_sense``.
   * - I_read
     - The current of one extracted cell storing 1, averaged over that swing as the bitline sees it
       (the swing divided by the integral of dV / I), so that C_RBL ΔV / I_read is the discharge
       time of a fixed capacitance.
   * - C_RBL
     - The charge that RBL0 of the extracted array, with the column's precharge device and sense
       stage, gives off when it is stepped down by ΔV through 1 kOhm, divided by ΔV. The
       neighbouring bitlines are held at VDD, so their coupling counts in full.
   * - t_out
     - RBL at VDD − ΔV to DOUT at half supply, with 20 fF on DOUT and the output latch open, on
       ``coorbit_sense`` alone with RBL falling from VDD at the slope I_read / C_RBL
       (``benches/model/sense_out.sp``).

Nothing is fitted. The bench computes the model's access before it waits for the transistor read,
the decks take their slope and trip level from the run (they have no value of their own), and
``tests/test_model.py`` fails if the model module holds a delay, current or supply constant.
The figures below come from ``signoff sim signoff/coorbit.toml model`` at each corner on this
revision, and the model bench of the clean-clone CI run gave the same figures (Simulation time).

.. list-table::
   :header-rows: 1

   * - Corner
     - t_CLK→RWL
     - Rise term
     - C_RBL ΔV / I_read
     - t_out
     - Model access
     - Transistor access
     - Error (at most 15%)
   * - tt, 1.2 V, 27 C
     - 0.502 ns
     - 0.085 ns
     - 0.170 ns
     - 0.292 ns
     - 1.048 ns
     - 1.098 ns
     - 4.6%
   * - ss, 1.08 V, 0 C
     - 0.774 ns
     - 0.157 ns
     - 0.292 ns
     - 0.493 ns
     - 1.717 ns
     - 1.818 ns
     - 5.5%
   * - ff, 1.32 V, 70 C
     - 0.358 ns
     - 0.049 ns
     - 0.113 ns
     - 0.207 ns
     - 0.727 ns
     - 0.753 ns
     - 3.5%
   * - sf, 1.08 V, 0 C
     - 0.613 ns
     - 0.108 ns
     - 0.232 ns
     - 0.391 ns
     - 1.344 ns
     - 1.415 ns
     - 5.0%
   * - fs, 1.08 V, 70 C
     - 0.634 ns
     - 0.108 ns
     - 0.219 ns
     - 0.381 ns
     - 1.342 ns
     - 1.393 ns
     - 3.7%

.. list-table::
   :header-rows: 1

   * - Corner
     - I_read
     - C_RBL
     - ΔV
   * - tt, 1.2 V, 27 C
     - 66.3 uA
     - 23.4 fF
     - 480.5 mV
   * - ss, 1.08 V, 0 C
     - 36.8 uA
     - 23.0 fF
     - 467.3 mV
   * - ff, 1.32 V, 70 C
     - 97.6 uA
     - 23.0 fF
     - 477.0 mV
   * - sf, 1.08 V, 0 C
     - 41.3 uA
     - 23.2 fF
     - 412.8 mV
   * - fs, 1.08 V, 70 C
     - 49.9 uA
     - 23.4 fF
     - 465.6 mV

The model is 3.5 to 5.5% fast at every corner, inside the 15% of the specification and above the
project's aim of 5% at ss and sf. Behind the drawn column the sense stage loads RBL most near its
switching point, so the bitline reaches the trip level later and more slowly than C ΔV / I and
the linear ramp of t_out assume (Design notes, Access model from block runs).

The transistor access comes from a short read of the whole macro (``benches/model_read.sp``: two
words, 0x0000 and 0xFFFF, set at the operating point, then read, read and read again, so every bit
rises once and falls once), clock edge to the last DOUT crossing of half the supply, extracted
array with the schematic periphery and its estimated wire. The rising bits, which follow a
discharged bitline, set it at every corner.

With the planted read-stack fault (``read_stack_narrow.patch``, the stack at 0.15 um in the
schematic and the layout), the model bench at ss, 1.08 V, 0 C on a patched copy gave a model
access of 1.919 ns against 2.005 ns on the transistors (4.3%). The model moved by 0.202 ns and
the transistors by 0.187 ns: I_read fell from 36.8 to 18.0 uA and C_RBL from 23.0 to 19.0 fF,
so the bitline term rose from 0.292 to 0.493 ns, while the lighter wordline cut the rise term
from 0.157 to 0.105 ns.

.. figure:: model_access.png

   Model access against supply at each corner (lines, block runs at 1.08, 1.2 and 1.32 V) and
   the transistor read at each corner's own supply (dots), drawn by ``python3 -m
   coorbit.model_plot`` from the model bench runs above. Every term is measured at each supply of
   the curve but C_RBL, which is measured at the corner's supply.

Bit-failure probability
~~~~~~~~~~~~~~~~~~~~~~~

The probability that a bit fails is the sum of Phi(-mu / sigma) over three margins: read SNM at
VDD, hold SNM in retention at VDDA, and the supply less the write-ability level at VDD (a cell
fails to write once the level it needs passes VDD). The model bench loads the kit's mismatch
section itself and draws 30 samples of each margin, each run with its own fixed seed (1 to 30),
and it fails when a sigma comes out as 0. Each margin's mean is moved along its nominal curve,
which is simulated at every supply of the grid (0.9 to 1.4 V, and 0.1 to 0.7 V for the hold).
Hold SNM is sampled at 0.7 V and at 0.2 V, and its mean offset and sigma are interpolated between
the two and held below 0.2 V. The sigma of read SNM and write-ability is taken as constant against
supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold SNM at 0.7 V, mean and sigma
     - Hold SNM at 0.2 V, mean and sigma
     - Retention failure a bit at 0.7 V
     - VDDA at which it reaches 1e-6
     - Bit failure at the corner's VDD
   * - tt
     - 297.4, 5.29 mV
     - 57.8, 4.40 mV
     - 1.3e-689
     - 124 mV
     - 1.8e-225
   * - ss
     - 306.2, 4.85 mV
     - 60.0, 5.02 mV
     - 2.4e-867
     - 126 mV
     - 7.6e-93
   * - ff
     - 273.5, 6.99 mV
     - 52.2, 4.42 mV
     - 4.9e-335
     - 135 mV
     - 2.0e-309
   * - sf
     - 287.5, 6.36 mV
     - 34.9, 6.99 mV
     - 1.4e-446
     - 197 mV
     - 5.0e-92
   * - fs
     - 273.7, 7.95 mV
     - 38.0, 6.38 mV
     - 8.2e-260
     - 185 mV
     - 1.4e-214

The retention failure probability meets the stretch goal of 1e-6 a bit by a wide margin at every
corner, because the 0.7 V retention supply leaves 34 to 63 sigma of hold SNM. The probabilities
lie below the range of a double, so the bench computes them from their logarithm and prints both.
The largest term is the write at four corners, 20 to 32 sigma from failing, and read SNM at ff.
The write term is now the worse of the write of a 1 and of a 0, which moved the bit failure at
every corner. Such
figures only say that the margins hold with a wide gap, because no Gaussian fit holds that far into
the tail. The supply at which retention reaches 1e-6 is the more useful figure: at sf the array
keeps its data down to about 0.2 V.

.. figure:: model_failure.png

   Bit-failure probability of each margin against supply at the five corners, from ``make model``,
   with the floor of the plot at 1e-40. The dots mark the VDDA at which the retention failure
   reaches 1e-6 (dashed line).

Self-test controller
--------------------

``rtl/coorbit_bist.sv`` runs March C- over the 16 words: up(w0); up(r0, w1); up(r1, w0);
down(r0, w1); down(r1, w0); up(r0). A 0 of the algorithm is a background word and a 1 its
inverse, and the five backgrounds 0x0000, 0x5555, 0x3333, 0x0F0F and 0x00FF find coupling between
bits of one word. A run takes 802 cycles (16.04 us at 50 MHz): 160 operations for each background,
one idle cycle after start and one final compare. Every register is clocked on the falling edge of
clk, so the macro sees half a period of setup. The word read in one cycle is compared on the next
falling edge, 10 ns after the macro's rising edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - System clock, also the macro's CLK. Asynchronous reset, active low.
   * - start
     - input
     - Starts a run when the controller is not busy.
   * - a[3:0], din[15:0], we
     - output
     - To the macro's A, DIN and WE, launched on the falling edge of clk.
   * - dout[15:0]
     - input
     - From the macro's DOUT, compared on the falling edge after the read's rising edge.
   * - busy, done, pass
     - output
     - Run state and result. pass is valid while done is high.
   * - fail_addr[3:0]
     - output
     - The first failing address, held until the next start.

The parameter BACKGROUNDS (5 by default) sets how many of the backgrounds a run uses.

Verification
~~~~~~~~~~~~

The ``bist`` bench (``python3 -m coorbit.bist_bench bench``, Icarus) runs the controller against a
behavioural model of the macro (``benches/bist/coorbit_macro_model.sv``) with the macro's pins and
read timing. DOUT turns unknown just after a read's rising edge, bits that stay 1 drop low for
0.7 ns, and the word settles at t_acc. The model flags a change of A, DIN or WE within 1 ns before
or 0.5 ns after a rising edge. The bench injects each fault of ``tests/cases/bist/march_faults.txt``
and compares pass and fail_addr with a plain March C- written out in the bench over its own copy of
the faulty memory. Every case runs at t_acc of 1.7 ns and of 6 ns.

The behavioural macro also logs every access: the clock edge, A, WE, DIN and the DOUT that the
read returns. The bench compares each run's log, in order, with the list of operations that March
C- and the five backgrounds define, so an element run in the wrong order or direction, a wrong
background or a missing or extra access fails the run even where pass and fail_addr come out right.
A log alone cannot see reads that are issued but never compared, so at 6 ns the bench also runs
one case for each of the 400 reads of a run, in which the macro inverts one DOUT bit (the read's
number modulo 16) on that read only. Each such case must fail with that read's address.

.. list-table::
   :header-rows: 1

   * - Fault class
     - Cases
   * - None (fault-free macro)
     - 1
   * - Stuck-at 0 and 1
     - 8
   * - Transition, cannot rise or cannot fall
     - 8
   * - Address decoder: an address reaching another word, no word, or two words
     - 15
   * - Inversion, idempotent and state coupling between words, aggressor below and above
     - 24
   * - Inversion, idempotent and state coupling between bits of one word
     - 20
   * - A start during a run, and a second run after done
     - 1
   * - Listed misses: data retention and read-disturb faults
     - 4

The bench ran 562 cases: the 81 fault cases at each access time and the 400 read injections at
6 ns. 554 passed, 0 failed and 8 are listed misses (the same four at each access time), and the
operation logs of all 564 runs matched March C-. The listed misses are run and reported but not counted, because March C- cannot find
them: a cell that loses a stored 1
after 1,000 cycles is never left that long between a write and a read, and a read that flips the
cell after returning the right value is always followed by a write. The ``bist_reset`` test drives
every input at X or random values through reset and finds no unknown or floating output over 392
samples after reset.

Three one-line slips of the controller are kept as deliberate test bugs in ``tests/faults/``, and
``tests/test_bist.py`` applies each to a copy and runs the bench there, which must fail:

.. list-table::
   :header-rows: 1

   * - Slip
     - Seen by
   * - The reads of the last up(r0) are never compared (``bist_slip_last_read.patch``)
     - The read injections: exactly the 16 reads of up(r0) in each background fail. The log
       and the fault cases do not change.
   * - down(r1,w0) runs upward (``bist_slip_down_order.patch``)
     - The operation log of every run
   * - 0x3333 and 0x0F0F are both 0x5555 (``bist_slip_backgrounds.patch``)
     - The operation log of every run

None of the three is a listed miss. Before the log and the injections, each of them passed the
bench's 162 cases with 0 failures.

Implementation
~~~~~~~~~~~~~~

``python3 flow/bist_flow.py`` runs the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
ihp-sg13g2, seed 1) on the controller at 50 MHz and times the routed design at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, one at a time, with a 5% derate on
cell and net delays and the routed parasitics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die, core
     - 140.64 um by 144.90 um, core 100.32 um by 102.06 um
   * - Standard cells
     - 479 (62 flip-flops), 6,949 um2
   * - Worst setup slack, slow and fast
     - +2.168 ns and +3.142 ns
   * - Worst hold slack, slow and fast
     - +0.370 ns and +0.128 ns
   * - Routing and DRC violations, antenna nets
     - 0
   * - Flow time
     - 87 s on 2 cores

The constraints take the macro's setup and hold on A, DIN and WE as 1 ns each, which covers the
measured figures in the Timing table, DOUT valid at most 6 ns after the rising edge, and a fifth
of the period for the chip's logic on start, rst_n and the result outputs. The flow writes one
parasitic extraction, so both corners are timed on the same wire loads.

Controller against the transistor macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make cosim`` runs the controller in Icarus inside ngspice (the XSPICE d_cosim model) against the
whole transistor macro, with the extracted array, at tt, 1.2 V, 27 C, for the background 0x0000
(``BACKGROUNDS = 1``). Bridges with 100 ps of delay stand for the chip's logic: the clock reaches
the controller through an ADC bridge, and a, din and we leave it through DAC bridges with 200 ps
edges, then 1 kOhm and 10 fF to the macro's pins. Each DOUT carries 20 fF and returns through an
ADC bridge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Result
     - pass, done, fail_addr 0, no status bit away from its rails
   * - Run length
     - 161 cycles from start to done (3.27 us)
   * - Pins launched after the falling edge
     - 0.31 ns, leaving 9.69 ns of setup
   * - DOUT bits checked at the compare edges
     - 2,400, none away from its rails
   * - Slowest DOUT bit on the first read of ones
     - 1.03 ns after the rising edge, 8.97 ns before the compare edge
   * - Wall time
     - 112 minutes, one ngspice thread, with other runs on the machine

The figures come from one run of ``signoff sim signoff/coorbit.toml bist_cosim --corner tt`` and
``benches/cosim/check_cosim.py`` on its log, which passes only if every figure is printed once
with its expected value. The run predates the periphery's estimated wire and the seven-device
access timer, and was not repeated for them.

Bitcell sizing
--------------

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
       that a 0.15 um tail saves would widen the power row's 1.6 uW of margin (58.4 uW against
       60 uW with the periphery wire), but the wider tail is kept for its mismatch margin, and the
       power row is held by smaller periphery drivers instead (Design notes, Estimated periphery
       wire).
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
     - 14.5 fF (16.0 fF on WBLB1 to WBLB15)
     - 8 fF
   * - RWL0 and RWL15
     - 20.0 fF (22.5 fF on RWL1 to RWL14, beside the mirrored row's RWL)
     - 6 fF
   * - WWL0 to WWL15
     - 19.8 fF
     - 6 fF

With these loads the array read, from RWL at 50% to RBL at the sense switching point with the
column's own precharge device and sense stage as the load, takes 0.262 ns at tt, 0.421 ns at ss and
0.183 ns at ff against the 0.6 ns budget (``array_read`` in ``signoff run
signoff/coorbit_array.toml``, extracted array).

Views and area
--------------

These views are delivered:

.. list-table::
   :header-rows: 1

   * - View
     - Source
   * - SPICE netlists of every block
     - ``cells/``, one hand-written subcircuit a file, with ``coorbit_array.sp`` and
       ``coorbit_macro.sp`` typed out by ``cells/gen_netlists.py``
   * - GDS of the cell and the 16 x 16 array
     - ``make layout`` draws them into ``build/gds/`` with ``layout/coorbit_array.py``
   * - Capacitance-only extraction of the cell and the array
     - ``signoff extract signoff/coorbit_array.toml coorbit_array``

These are not delivered yet: the periphery's layout, the macro's area and outline, LEF, Liberty
and a Verilog model. Until the periphery is drawn, the macro netlist carries estimated wire on
every periphery net that crosses the macro, each value from a floorplan length at the extracted
array's capacitance per um (``cells/gen_netlists.py`` lists each net with its start, end and
length). The floorplan places the wordline drivers left of the array, the column slices (with each
column's DIN latch) below it, and the control block and predecoders in the corner between them.

The input capacitance of each pin, as charge over swing for a ramp from 0 to VDD with the clock
stopped and every other input low, is given below (``signoff sim signoff/coorbit.toml pin_cap
--corner tt``, extracted array and schematic periphery). It leaves out the wiring to the pin, for
which the benches add 10 fF.

.. list-table::
   :header-rows: 1

   * - Pin
     - Input capacitance
   * - CLK
     - 2.64 fF
   * - RET
     - 2.31 fF
   * - WE
     - 1.70 fF
   * - A0 to A3
     - 0.83 fF each
   * - DIN0 to DIN15
     - 0.81 to 0.82 fF (with the DIN latches open)

The checkerboard run simulates this retention entry and exit at every corner:

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - RET rises, while CLK is low
     - at the falling edge after the read of word 15 (350 ns)
   * - VDDA falls from VDD to 0.7 V
     - over 20 ns, one cycle after RET rises (370 to 390 ns)
   * - Clock running with RET high
     - four cycles, two of them at 0.7 V, with a write and a read attempted
   * - Clock stopped low, VDDA at 0.7 V
     - from 430 ns until the clock restarts, 215 us in all
   * - VDDA rises back to VDD
     - over 20 ns, 215.35 to 215.37 us
   * - RET falls
     - 100 ns after VDDA is back, and 0.3 ns before the next rising edge of CLK

Periphery
---------

.. list-table::
   :header-rows: 1

   * - Block
     - Transistors
     - Circuit
   * - ``coorbit_ctrl``
     - 294
     - Clock pair, 21 ``coorbit_latch`` input latches (the DIN latches open only before writes,
       and the floorplan places each in its column slice), the access timer with its seven 1 um
       discharge devices, and the LAT, RDEN, PRE_B and WREN enables.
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

The macro holds 3,918 transistors, 2,816 of them in the array. The array's schematic carries no
wire capacitors, because the extraction gives the wire. The periphery carries estimated wire on
every net that crosses the macro (Views and area).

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
     - 3.33 ns
     - 4.29 ns
     - under 5 ns
     - ``ctrl_block``
   * - CLK to RDEN
     - 0.31 ns
     - 0.46 ns
     - 0.5 ns
     - ``ctrl_block``
   * - Gap from LAT fall to RDEN fall
     - 228 ps
     - 368 ps
     - more than 0
     - ``ctrl_block``
   * - Gap from RDEN fall to PRE_B fall
     - 521 ps
     - 869 ps
     - more than 0
     - ``ctrl_block``
   * - RDEN to RWL at 50%
     - 0.26 ns
     - 0.41 ns
     - 0.5 ns
     - ``decoder_block``
   * - RWL to DOUT, read of a 1
     - 0.73 ns
     - 1.24 ns
     - 1.2 ns
     - ``column_block``, extracted cells
   * - Precharge recovery to 99% of VDD
     - 0.98 ns
     - 1.42 ns
     - within the idle time
     - ``column_block``, extracted cells

Each figure comes from ``signoff sim signoff/coorbit.toml BENCH --corner tt`` (or ``ss``). The
column bench simulates 16 extracted cells, and the control and decoder benches are schematic. The
block benches drive their inputs from sources through 1 kOhm, with capacitors for the loads of the
other 15 columns or rows: the gate charge that each neighbour block draws plus the extracted or
floorplan wire. The decoder bench loads each RWL with 49 fF of read-stack gates plus its wire, more
than the 37 to 39 fF that the extracted array takes in all, so its RDEN to RWL figure is
pessimistic. RWL to DOUT at ss now exceeds its 1.2 ns budget by 0.04 ns, because the extracted
read bitline and the wire on LAT slow it, and the read access still has 4 ns of margin.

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
     - 4.29 ns
     - 5.04 ns
     - 3.78 ns
     - 2.48 ns
   * - ``ctrl_block`` CLK to RDEN
     - 0.462 ns
     - 0.460 ns
     - 0.303 ns
     - 0.217 ns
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
     - 0.415 ns
     - 0.418 ns
     - 0.256 ns
     - 0.173 ns
   * - ``column_block`` RWL to DOUT, read of a 1, read errors
     - 1.24 ns, 0
     - 1.21 ns, 0
     - 0.74 ns, 0
     - 0.50 ns, 0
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
   * - ``write_ability``, worse of both writes, worst of 100 samples (limit 930 mV at 1.08 V)
     - 854.3 mV
     - 801.6 mV
     - 696.1 mV
     - 807.0 mV (at 1.32 V)

At ss and 70 C the access pulse reached 5.04 ns and WREN 5.23 ns in the control block's own
bench, and PRE_B fell 6.85 ns after the rising edge. The first access after an idle clock is
longer (5.62 ns in ``ctrl_timing``), which sets the minimum clock high time of 7.44 ns in the
Timing table. At 50 MHz the high time is 10 ns. The block and write-ability rows were run again
for the periphery with its estimated wire and the resized drivers and timer. The SNM rows come
from the first crossing runs, since the cell has not changed.

Clock held high
---------------

A read of word 0 (0x5555) is followed by CLK held high for 5 us at ff, 1.32 V, 70 C
(``signoff sim signoff/coorbit.toml clock_high --corner ff``). The access pulse closes the output
latch and restores the precharge whatever CLK does, so DOUT held 0x5555 at every sample (0 held
errors, sampled every 1 us) and the lowest level of any RBL after the access was 1,320 mV, the full
supply. The run used the extracted array, and an earlier one on the schematic array gave the same
figures. Both predate the periphery's estimated wire and the seven-device access timer, and the
run was not repeated for them.

Planted faults
--------------

Each planted fault is a patch in ``tests/faults/`` that ``signoff run`` applies to a copy of the
project, rebuilding what it changes, and then reruns the row that must fail. Every patch begins
by saying that it is a deliberate test bug. The figures come from the fault runs of the
eight-core clean-clone CI run of this revision (Simulation time), and every fault was caught.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row that must fail
     - What the run showed
   * - ``fault_circuit_model`` (``read_stack_narrow.patch``)
     - The read stack drawn and netlisted at 0.15 um in place of 0.50 um, in the cell's schematic
       and the layout script alike. ``make layout`` remakes the GDS, and LVS still matches.
     - ``read_current``, on the ``cell_read`` bench, which runs the model bench's own
       read-current decks alone
     - I_read 17.98 uA at ss against 20 uA (20.98 at sf, 25.84 at fs, 33.13 at tt and 47.22 at
       ff). The whole model bench at ss on the patched copy, outside CI: model access 1.717 to
       1.919 ns, transistors 1.818 to 2.005 ns, 4.3% apart (Model).
   * - ``decoder_shared_row`` (``decoder_shared_row.patch``)
     - Row 5's select on the wrong predecode line, so two addresses share a row.
     - ``decoder_select``
     - 4 select errors at each of the five corners.
   * - ``layout_ties`` (``layout_ties.patch``, in ``signoff/coorbit_array.toml``)
     - The array steps a copy of the cell without its ptap1 in columns 8 to 15.
     - ``latchup_tie_distance``
     - The largest distance from N+ to a tie grows from 3.256 um to 34.974 um (LU.b asks 20 um).
   * - ``fault_logic`` (``bist_wrong_polarity.patch``)
     - The reads of up(r1, w0) expect the background instead of its inverse.
     - ``bist_bench``
     - 460 failures of 562 cases: 50 of the 81 fault cases at each access time, the fault-free
       macro among them, because the controller then fails a good macro at address 0, and 360 of
       the 400 read injections.

Simulation time
---------------

Every run uses one ngspice thread, Gear integration with a relative tolerance of 2e-4, an absolute
voltage tolerance of 10 uV and KLU, in both configurations. ``array_read`` tightens the
truncation tolerance for its one read (Design notes, Array read with the step set by the
truncation error). ``make signoff`` runs the two configurations side by side, and the sign-off
tool starts the runs in the order of the rows, the locked rows first.

About 90% of a whole-macro run is spent evaluating the 3,918 PSP transistors, at about four
Newton iterations a time point, and the kit's compiled models have no bypass, so every device is
evaluated in every iteration. A cycle costs about the same whatever its length, because most time
points fall after the clock edges. Every whole-macro run takes a 1 us maximum step, so quiet
phases and the stopped clock of the retention stay cost few points. On the checkerboard run at
ss, 1.08 V, 0 C, Gear at 2e-4 took 63,450 Newton iterations against 78,322 at 1e-4, 19.0% fewer
(Design notes, Solver setting for the whole run). Looser settings, a relative tolerance of 3e-4
or 4e-4 or a truncation error factor of 14, stopped the checkerboard run at ff or fs after the
stay, so they are not used (Design notes, Looser tolerances stop after the stay).

Each whole-macro run starts from an operating point with every cell set by a pull on its Q that
lets go after 100 ps, and goes straight to gmin stepping: about 5 s against about 55 s with an
``.ic`` on every Q and plain Newton tried first (Design notes, Operating point without ``.ic``).
The ``access`` bench presets the two words that only its reads need and the model's macro read
both of its words, and ``array_read`` and the model bench's small runs no longer sweep or parse
the drawn array where they do not use it (Design notes, Words set at the operating point, and
Two smaller runs beside the macro).

The table gives each bench's active cycles (clock cycles with the macro switching) and runs, and
its core-minutes in clean-clone runs of the revision before this one (``086d847``) and of this
one, on eight cores and pinned to two (``taskset -c 0,1 bash .ci/run``, nothing else on the
machine), from the start and end times of each run's log. The model bench runs its macro read
beside its small runs as a second process, so its figure is the time from its start to its end.
The eight-core figures of this revision come from commit ``7b67ef1``, whose runs in CI are the
same as this revision's: the later commits add the timer check and the interface timing, which CI
does not run, their unit tests, and a model deck typed from a template with the same lines.

.. list-table::
   :header-rows: 1

   * - Bench
     - Active cycles a run, before and after
     - Runs, before and after
     - Core-minutes before, 8 cores
     - Core-minutes before, 2 cores
     - Core-minutes after, 8 cores
     - Core-minutes after, 2 cores
   * - ``checkerboard``, with the retention stay, standby windows and power
     - 69, 69
     - 5, 5
     - 147.2
     - 147.0
     - 171.9
     - 139.8
   * - ``function``
     - 32, 32
     - 1, 1
     - 13.8
     - 13.5
     - 16.6
     - 14.8
   * - ``model``
     - 3 and 159 DC runs, then 3 and 168 runs: 159 DC, and at 1.08, 1.2 and 1.32 V a row
       transient of one read, a sense-output ramp and a wordline sweep
     - 5, 5
     - 11.6
     - 16.2
     - 11.3
     - 15.0
   * - ``access``
     - 6, 6
     - 2, 2
     - 6.3
     - 7.3
     - 8.7
     - 6.0
   * - ``decoder_block``, and its fault
     - 32, block alone
     - 5 and 1, 5 and 1
     - 11.3
     - 8.3
     - 12.5
     - 9.6
   * - ``array_read`` (``signoff/coorbit_array.toml``)
     - one read
     - 3, 3
     - 3.0
     - 5.3
     - 4.5
     - 5.5
   * - ``write_margin`` and ``write_ability``
     - DC
     - 800, 800
     - 8.8
     - 7.3
     - 9.9
     - 8.2
   * - ``read_snm`` and ``hold_snm``
     - DC
     - 1,005, 1,005
     - 8.7
     - 9.0
     - 9.9
     - 7.7
   * - ``bist_flow``, ``bist``, ``bist_reset`` and the logic fault; ``bist`` now runs 562 cases
       against 162
     - logic
     - 4, 4
     - 3.0
     - 3.2
     - 3.5
     - 3.9
   * - ``cell_read`` and the circuit fault
     - DC
     - 10, 10
     - 0.2
     - 0.1
     - 0.2
     - 0.2
   * - Sum of the rows
     -
     -
     - 214
     - 217
     - 249
     - 211

Benches outside CI, run while designing:

.. list-table::
   :header-rows: 1

   * - Bench
     - Active cycles a run
     - Runs
     - Time
   * - ``nqs_check`` (``make nqs``)
     - 16, the control block's own stimulus, under three cards
     - 2 corners
     - 30 to 52 s of ngspice a card, about 65 s a corner on two threads
   * - ``ctrl_timing``
     - a bisection of 8 steps an edge, 139 runs a corner
     - 4 corners
     - 12 to 13 minutes a corner on two threads
   * - The model bench's row and sense-output runs (inside ``model``)
     - 1 read, and one ramp
     - 3 each a corner
     - 5 to 7 s and under 1 s

Before and after, each run is counted from its log, and the decoder, logic and circuit faults
from their own runs inside the fault stage, so the columns before differ by up to 2 core-minutes a
row from the table of the revision before, which counted the faults' whole stage. The
``array_read`` row belongs to ``signoff/coorbit_array.toml``, which runs beside the other
configuration for its first minutes.

The eight-core run of ``7b67ef1`` took 38 minutes 27 s (2,307 s) from the start of ``.ci/run`` to
its end and ended SIGNOFF PASS on both configurations. The two-core run of this revision
(``taskset -c 0,1 bash .ci/run`` in a clean clone with an empty HOME, nothing else on the machine)
took 105 minutes 39 s (6,339 s) and ended SIGNOFF PASS on both: 6,191 s for the spec check of
``signoff/coorbit.toml`` and 101 s for its planted faults. It ends inside the 110 minutes that keep a slower two-core
machine within CI's limit of 120, by 4 minutes 21 s, against 108 minutes 46 s for the revision
before. Both aims are still missed,
100 minutes on two cores and 30 minutes on eight, so ``ci_time`` stays in ``signoff/pending``
with these figures.

The checkerboard runs did not change in this revision, and their eight-core figure moves with the
machine: 147.2 core-minutes in the eight-core run of ``086d847``, 164.5 in that of ``0dbf3ca``
and 171.9 here. The model bench's bitline run now integrates its charge on a meter and lets the
truncation error set its step (11.6 s against 57 s at ss, Design notes, Access model from block
runs), which pays for its nine new block runs, and the self-test bench's 400 read injections add
about 10 s of Icarus a run.

The five checkerboard runs take 139.8 of the 211 core-minutes of the two-core run, about 25 s a
cycle, two at a time for most of the run. The looser tolerances that would cut their points stop
them after the stay (Design notes, Looser tolerances stop after the stay), and an input stage that
holds AQ and DQ until the rising edge, which would move the low phase's switching into the access,
was not tried.
