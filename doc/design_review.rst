Design review
=============

The plan was reviewed twice by reading and hand calculation, before any circuit was simulated.
Each finding below is a case that fails on the plan as first written. The table gives its fix and
the bench or row that now covers it. Rows that name a bench refer to ``signoff/coorbit.toml``.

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
     - The model row at every corner. The model is not built yet and is listed in
       ``signoff/pending``.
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
     - ``power`` at tt. The tail-width sweep is not built yet and is listed in ``signoff/pending``.
   * - The CI time left out the fault reruns, the model's own samples and the wait for extraction.
     - serious
     - Budget with those items; faults aimed at short benches; whole-macro transient timed first.
     - Bench run times in the datasheet.
   * - Clock held high after a read. RBL floats with the latch open and leakage turns a 0 into a 1
       after about 2.7 us at ff.
     - minor
     - The access pulse closes the latch and restores the precharge whatever CLK does.
     - Not run yet: a recorded run with CLK held high for 5 us at ff, 70 C is listed in
       ``signoff/pending``.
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
     - ``write_ability``. The sweep of tail width and pull-up ratio against it and power is not
       built yet and is listed in ``signoff/pending``.
