Design review
=============

The plan was reviewed twice by reading and hand calculation, before any circuit was simulated, the
first circuit was reviewed once it was built, and the signed-off macro and its revision with
periphery wire were reviewed with runs of their own.
Each finding below is a case that fails on the plan as first written. The table gives its fix and
the bench or row that now covers it. Rows that name a bench refer to ``signoff/coorbit.toml``.
The ``power``, ``leakage`` and ``retention`` benches and ``leakage_split`` named in earlier rows
are now phases of the checkerboard run and the ``split`` bench (Review of the run with periphery
wire), which cover those rows at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Read of 0xAAAA at ss. The falling edge restarts the precharge before a chain-timed output
       latch closes, so DOUT turns to 0x0000 and holds it.
     - serious
     - A self-timed access pulse (ACC) whose end runs in a fixed order: LAT falls, then RWL, then
       PRE_B.
     - ``function`` samples every read just before the next read's edge, so DOUT must hold through
       the following write cycle.
   * - Write 0x5555 to word 4, then 0xAAAA to word 5, inputs changing at the falling edge. The
       input latches open while WWL4 is still high and word 4 takes bits of the next word.
     - serious
     - Every access ends inside ACC, well before the falling edge.
     - ``function`` writes inverse data to adjacent words and reads each word after a write;
       ``checkerboard`` at every corner.
   * - A model with a fixed sense-enable chain cannot follow read current or bitline capacitance,
       and misses the transistors by 16 to 34% away from tt.
     - serious
     - DOUT follows the cell through a transparent latch, so
       t_acc = t_p + C_RBL dV / I_read.
     - ``model_access_agreement`` at every corner, within 15% at all five (largest error 11.4% at
       sf in the model bench's run).
   * - The specification's write margin raises the low-side write bitline, which is a tail gate here.
       At 150 mV that tail is still off, so the figure cannot show a weak write.
     - serious
     - The row stays as specified. A project row bounds write-ability (the lowest high-side write
       bitline that flips the cell) and write margin is also run at sf.
     - ``write_ability`` (ss and sf, at most 930 mV) and ``write_margin_sf``.
   * - The power budget left out device capacitance (tail gates on the write bitlines, access
       drains on the read bitlines, read-stack gates on RWL), about 61 uW against 60 uW.
     - serious
     - Budget with device loads (54 uW). DIN latches are clocked only before writes, and the
       end-of-access order removes the crowbar.
     - ``power`` at tt, and the tail-width sweep against write-ability and write-bitline load in
       the document Sizing sweeps.
   * - The CI time left out the fault reruns, the model's own samples and the wait for extraction.
     - serious
     - Budget with those items; faults aimed at short benches; whole-macro transient timed first.
     - Bench run times in the datasheet.
   * - Clock held high after a read. RBL floats with the latch open and leakage turns a 0 into a 1
       after about 2.7 us at ff.
     - minor
     - The access pulse closes the latch and restores the precharge whatever CLK does.
     - The recorded ``clock_high`` run at ff, 70 C on the extracted array: DOUT held for 5 us
       and no RBL fell below the supply (datasheet, Clock held high).
   * - The precharge overlapped the read wordline at the falling edge, about 5 uW.
     - minor
     - The end-of-access order.
     - ``power``.
   * - The worst of 100 samples lies beyond 2.5 sigma about half the time, so 2.5 sigma targets
       leave no margin.
     - minor
     - Targets at 3.2 sigma.
     - ``read_snm`` and ``hold_snm`` with 100 samples at five corners.
   * - A decoder or latch netlist with AQ[1] stuck at 0 aliases words 2 and 3 onto rows 0 and 1.
       Even words hold 0x5555 and odd ones 0xAAAA, so every bench reads back right. Crossed data
       bits of equal parity pass too.
     - serious
     - The function bench writes a one-hot word (bit i in word i) to all 16 words and reads all
       16 back.
     - ``function``.
   * - No bench takes the macro through retention. A missing RET gate on WREN lets a running clock
       overwrite words, and a missing one on LAT turns DOUT to 0.
     - serious
     - A whole-macro retention bench: write, raise RET, lower VDDA to 0.7 V, clock with writes and
       reads, restore, release, read back. DOUT must hold throughout.
     - ``retention_function`` at every corner.
   * - The only measure of a weak write had no limit, so the tail-width sweep favoured the
       narrowest tail.
     - serious
     - Write-ability is bounded at 930 mV for a 1.08 V supply, worst of 100 samples.
     - ``write_ability``, and the sweeps of tail width and pull-up ratio against it and power in
       the document Sizing sweeps.

Review of the first circuit
---------------------------

The first circuit was read in full (every subcircuit, the generated array and macro, each bench,
the open items and the documents), one leakage run at ff, 70 C was repeated with the periphery's
supply split by block, and the plan's new sections on layout, model, self-test and planted faults
were read against the built circuit and the sign-off tool's rules.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Retention at ff, 70 C, VDD 1.32 V, clock stopped. The periphery, which stays at VDD, draws
       several times the array's current, and no row covers it because the specification counts
       VDDA only.
     - serious
     - The leakage bench also prints the periphery's VDD current a bit and the total retention
       power. Cutting the periphery's share is left until the specification's rows are closed.
     - ``leakage`` at ff, 70 C, and the split by block from ``leakage_split`` in the datasheet.
   * - The model bench has no samples, so its 30 margin runs would all be the nominal cell, sigma
       would be 0 and the retention failure row would pass falsely.
     - serious
     - The model bench loads the mismatch section itself, seeds each run and fails on a sigma of 0.
     - ``tests/test_model.py`` (30 equal samples fail), and the model bench at every corner: hold
       SNM sigma at 0.7 V of 4.85 mV at ss and 4.85 to 7.95 mV over the five corners, below the
       plan's estimate of 15 to 20 mV and within 1.4 mV of the 100 samples of ``make stability``.
   * - A planted cell fault written in the schematic alone never reaches a simulation of the
       drawn cell, and one in the layout alone is an LVS error, not a circuit slip.
     - serious
     - A circuit fault in a drawn block changes the schematic and the layout script alike and
       its build remakes the GDS. The cell fault that moves the model (read stack at 0.15 um)
       comes with the model.
     - ``fault_circuit_model``: the read stack at 0.15 um in the schematic and the layout script,
       rebuilt by ``make layout``. LVS still matches in the copy, and I_read falls to 18.0 uA at ss
       against the 20 uA of ``read_current``. The decoder fault (``decoder_shared_row``) is in a
       block that stays schematic.
   * - The leakage bench stored its checkerboard with ``.ic`` on inner nodes of the array, which
       do not exist in the flat extracted array.
     - serious
     - The checkerboard is written through the pins in 16 cycles before RET rises.
     - ``leakage`` on the extracted array.
   * - A whole-macro run stops after 30 minutes unless its bench sets a longer limit, and the
       checkerboard took up to 1,775 s on the schematic.
     - serious
     - ``minutes = 60`` on every whole-macro bench. The run time is recorded, and the 30-minute
       aim of CI is written down as unmet while it is.
     - The whole run's times in the datasheet.
   * - A command bench's netlist holds only the cells that it lists, so a model bench that lists
       only the cell and the array cannot run a macro read.
     - minor
     - The model bench lists every leaf cell.
     - The model bench's macro read at all five corners.
   * - DOUT pulses low for about 0.7 ns when a 1 is read after a 1, so a user must know when
       DOUT stops being valid.
     - minor
     - The datasheet gives the output hold time beside the access time.
     - ``ctrl_timing`` at ff: 0.37 ns from the clock edge to the first DOUT change, in the
       datasheet's Timing table.
   * - Setup and hold of A, DIN, WE and RET are not measured.
     - minor
     - A control-block bench measures them at ss and ff for the datasheet.
     - ``ctrl_timing`` at ss, 0 and 70 C, and at ff. The longest setup is WE's, 0.34 ns at ss, and
       RET must be held until the access ends (6.62 ns at ss, 70 C).

Review of the signed-off macro
------------------------------

The signed-off macro was read in full and run: a clean clone's CI, the access bench with its inner
nodes written out, the control block at four corners with the timer's long device split into
short ones, the solver settings under ngspice's rusage, and the controller against one-line slips.
The rows below are fixed. The findings on the model's fitted periphery delay, the self-test
bench's judgement of pass and fail_addr alone and the access timer's long device are fixed in
Review of the model, the access timer and the self-test bench, below. The periphery's share of
the retention power is not fixed yet.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - The whole sign-off needs about 280 core-minutes, so a two-core machine cannot finish it
       within CI's 120 minutes, and eight cores take 33 to 61 minutes against the 30-minute aim.
     - serious
     - Solver settings measured one by one, shorter benches where a figure does not need the
       length, the circuit fault aimed at a short bench, and the two configurations side by side.
       No row, corner, sample or cycle of a specified pattern is dropped.
     - The run-time table in the datasheet, with the eight-core and two-core runs, and the
       attempts in the design notes. The aim is still missed and stays in ``signoff/pending``.
   * - The schematic periphery carries no wire, and the enables' drivers were sized for wire
       that no netlist carried, so power may be low.
     - serious
     - ``cells/gen_netlists.py`` puts floorplan wire on every net that crosses the macro, each
       value with its length. The DIN latches are placed in their column slices, and the write
       driver's pull-ups and the DOUT driver were made smaller to keep the power row.
     - ``power`` and ``access`` rerun, and the design note Estimated periphery wire. The block
       benches take the extracted loads.
   * - The write benches search only the write of a 1, so half of the cell's write paths are
       never sampled.
     - serious
     - Each sample searches both writes and prints the worse.
     - ``write_margin``, ``write_margin_sf`` and ``write_ability`` on 100 samples, and
       ``tests/test_write_benches.py`` with a stand-in cell whose two writes differ in both orders.
   * - The power and leakage benches print their figures whether or not the macro worked.
     - serious
     - The leakage bench read the checkerboard back after RET fell with VDDA back at the
       supply, and both benches' read errors became rows. Both runs are now phases of the
       checkerboard run, whose row counts every read of the run.
     - ``checkerboard`` at every corner, with the power and standby leakage rows on the same
       run.
   * - The hold SNM bench drives RBL at the array's 0.7 V in retention, not at the powered
       periphery's supply.
     - minor
     - RBL is driven at 1.32 V, the highest periphery supply, in both hold SNM rows.
     - ``hold_snm_retention`` and ``hold_snm_active``.
   * - The decoder select row runs at tt only, and the checkerboard cannot see two rows of the
       same parity sharing a line.
     - minor
     - ``decoder_select`` at every corner.
     - The row, and ``decoder_shared_row`` failing it at every corner.
   * - On a fresh clone ``make macro`` has no layout and ``make test`` lacks the Python packages,
       PDK_ROOT and FLOW_HOME default to this machine's paths, and three runners bound their runs
       in seconds.
     - minor
     - ``make requirements unit`` and ``make requirements macro`` work on a fresh clone with an
       empty HOME. A missing PDK_ROOT or FLOW_HOME stops with a message that names it. The
       Icarus benches stop at a watchdog on clock cycles and the interface timing runs at a
       time-point count, and signoff's minutes are the only clock.
     - Both commands tried on a fresh clone with an empty HOME, and the tests of the watchdogs,
       the time-point limit and the missing variables.
   * - Stale documents: a fault patch says the read current falls to a third, the review table
       says the model is not built, the power headroom is given as 10 uW, the function plot
       predates the layout, and the design notes say every figure is from the schematic.
     - minor
     - Each corrected, and the function plot made again from the extracted array.
     - The documents, and ``make macro``.
   * - Counted by active cycles, solver settings win 21 to 31% at most, which leaves the run
       far above 200 core-minutes.
     - serious
     - A table of each bench's active cycles and cost, kept in the run-time table, and fewer
       active cycles where a figure does not need them: the retention bench holds VDDA at
       0.7 V for 40 ns with 10 clocked cycles in retention, and the read current row runs on its
       own short bench, which the circuit fault reruns.
     - The run-time table in the datasheet.

Review of the run with periphery wire
-------------------------------------

The revision with the periphery wire was read and run again: a clean clone's CI, a fresh clone
tried as a new user would, the access bench under four solver settings and with its inner nodes
written out, and held-out random traffic at two new corner points. The plan's shared checkerboard
run was then checked by hand against the specification, the locked rows and the generator. Every
row below is fixed, apart from the two-core run time of the first, which is inside CI's limit
with the 110 minutes that a slower machine needs but still over its aim of 100.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - The run with the periphery wire needs about 330 core-minutes, so a machine with two cores
       stops at CI's 120 minutes with 215 core-minutes done.
     - serious
     - One checkerboard run a corner carries the retention stay, the standby leakage and the
       average power, and the retention, leakage and power benches are gone. The function bench
       keeps its 16 writes and 16 reads, the access bench keeps the six cycles that set up its
       slowest read, the decoder fault runs a typical-corner row, ``array_read`` lets the
       truncation error set its step, and Gear at a relative tolerance of 2e-4 was chosen on the
       whole checkerboard run. A second pass set the cells at the operating point without
       ``.ic``, preset the words that only reads need and cut the sweeps and parsing that the
       array read and the model bench's small runs did not use.
     - The run-time table in the datasheet, with the eight-core and the pinned two-core runs of a
       clean clone. The two-core run ended SIGNOFF PASS in 117 minutes 56 s after the first pass
       and in 108 minutes 46 s after the second, inside the 110 that a slower machine needs; the
       aims of 100 minutes on two cores and 30 on eight are missed, so the CI time stays in
       ``signoff/pending``.
   * - "Timestep too small" on the clock pin recurs under small changes and stops both split
       benches, and every whole-macro run starts with all 256 cells metastable.
     - serious
     - Every cell is set at the operating point: first by an ``.ic`` on its labelled Q, now by
       a pull on Q that lets go after 100 ps (Design notes, Operating point without ``.ic``).
       The split stall came from the zero-volt sources that ngspice's terminal probe floats
       between VDD and each block, under KLU (Design notes, Stalled split benches), so the split
       bench gives each block group a grounded source of its own.
     - ``split`` at tt and at ff, 70 C, run to its end, and every whole-macro deck of the
       sign-off at its corners under the chosen setting.
   * - ``array_read`` forces 1,400 time points for one read, and its 1 mV sweep for the sense
       stage's switching point solves the whole array at each of 1,201 points.
     - minor
     - A 1 ns maximum step with a truncation tolerance of 1, so the truncation error sets the
       step, and a 20 mV sweep that brackets the switching point before a 1 mV sweep over 80 mV
       (Design notes, Two smaller runs beside the macro).
     - ``array_read`` at tt, ss and ff, within 0.5% of the run with forced 10 ps steps (Design
       notes, Array read with the step set by the truncation error).
   * - The first budget for the shared run took its cost a cycle from the access bench before the
       wire, and came out at 208 to 265 core-minutes against about 200.
     - serious
     - The budget is rebuilt from the whole checkerboard run with the wire, and the solver setting
       is held to a measured cut on that run (19.0% fewer Newton iterations at ss).
     - The run-time table on both machines, and the design note Solver setting for the whole
       run.
   * - Windows placed from the plain edge times land in the stopped clock after the stay, where a
       power near 0.03 uW passes a row with only a maximum.
     - serious
     - Every window and every energy integral is placed from the edge times that count the
       pauses. Inside the power window the run counts the rising clock edges (exactly 32) and the
       lowest VDDA (at least 0.95 VDD), and inside each standby window the VDDA level and a
       stopped clock. A failed check is added to the run's errors.
     - ``tests/test_benches.py``: a pause before a window moves it, the power window holds 32
       edges of the generated clock, and a stand-in macro gives known power, energy and standby
       currents, fails windows that disagree by more than 5%, and counts DOUT changed in
       retention and words lost.

Review of the model, the access timer and the self-test bench
-------------------------------------------------------------

Four findings of the review of the signed-off macro, and one correction to its timer test, were
fixed with runs of their own: the model bench at every corner and on a copy with the read-stack
fault, the control block under the kit's card and under a non-quasi-static reference card at two
corners, the interface timing rerun on the extracted cell, and the self-test bench against three
one-line slips of the controller.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - The self-test bench judges only pass and fail_addr, so three one-line slips of the
       controller (the last up(r0)'s reads never compared, down(r1,w0) run upward, 0x3333 and
       0x0F0F both 0x5555) each give 0 failures over 81 cases at both access times.
     - serious
     - The behavioural macro logs every access (edge, A, WE, DIN and the DOUT returned), and the
       bench compares each run's log in order with the operations that March C- and its
       backgrounds define. A difference fails the run.
     - ``bist``, and ``tests/test_bist.py``, which applies each slip (``tests/faults/bist_slip_*``)
       to a copy and runs the bench there: the order and background slips fail every run's log.
   * - A log cannot see reads that are issued but never compared: with the last up(r0)'s reads
       unchecked, the log, pass and fail_addr all stay right.
     - serious
     - One case for each of the 400 reads of a run at 6 ns, in which the macro inverts one DOUT
       bit on that read alone. Each must fail with that read's address.
     - ``bist`` (400 of 400 caught on the controller), and the last-read slip, which fails
       exactly the 16 reads of up(r0) in each background.
   * - The model types in its typical periphery delay (0.864 ns) and read current from an
       earlier run and scales the delay by the cell's read current, so tt is off by 5.8%, sf by
       11.4%, and with the read stack narrowed at ss the model moves 1.67 ns where the
       transistors move 0.21 ns.
     - serious
     - t_acc = t_row + C_RBL ΔV / I_read + t_out, with t_row from a row bench of the control
       block and the decoder (clock to RWL at half supply, and a rise term from RWL's waveform and
       the cell's current against RWL) and t_out from the sense stage driven at I_read / C_RBL,
       each at the corner's own supply in the same run. The module holds no figure of its own.
     - ``model_access_agreement``: 3.5 to 5.5% at the five corners (Datasheet, Model), and
       ``tests/test_model.py``. With the read-stack fault at ss the model moved 0.202 ns and the
       transistors 0.187 ns, 4.3% apart.
   * - The timer's single 7 um discharge device is a charge-partition artefact of the
       quasi-static model (TX up to 0.56 V above VDD), and the split test that was asked for (N
       against 2N segments within 3%) cannot pass, because each segment adds the halo implants of
       its own two ends.
     - serious
     - The drawn chain of seven 1 um devices is the design. The check runs it under the kit's
       card and under a reference card: the kit's lv NMOS card at rfmode = 0 on the kit's NQS
       build of the same model with swnqs = 5, typed out at run time from the kit into the run
       folder (``coorbit/nqs_check.py``).
     - ``make nqs`` at ss, 1.08 V, 70 C and ff, 1.32 V, 0 C: ACC 5.037 against 5.034 ns (0.08%)
       and 2.477 against 2.464 ns (0.50%), TX at most 26 and 32 mV above VDD under either card.
       The interface timing was run again on the extracted cell at ss, 0 and 70 C and ff, 0 and
       70 C: minimum clock high 6.55 and 7.44 ns at ss, highest frequency 101 MHz at ss, 70 C.

