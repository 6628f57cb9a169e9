Bitcell sizing sweeps
=====================

The 11-transistor cell (``coorbit_cell``) has five device groups whose sizes were first chosen
with the stability benches alone. The sweeps vary one group at a time around the drawn cell,
against supply from 0.7 to 1.32 V, and judge every size by the limits of the specification and by
30 fixed-seed mismatch samples at the corner that is worst for that size. The picks are then
combined into one candidate cell, which is run beside the drawn cell. Every figure comes from the
schematic, and the drawn cell is not changed by the sweeps.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Drawn W/L (um)
     - Swept
     - Figures that it sets
   * - Pull-downs
     - MNL, MNR
     - 0.30/0.13
     - W from 0.15 to 0.60 um (cell ratio 1 to 4)
     - Hold SNM, write-ability, leakage
   * - Pull-ups
     - MPL, MPR
     - 0.15/0.30
     - L from 0.13 to 0.40 um (pull-up ratio 1 to 0.325)
     - Hold SNM, write-ability, leakage
   * - Tails
     - MTL, MTR
     - 0.30/0.13
     - W from 0.15 to 0.50 um
     - Write-ability, write-bitline load
   * - Read stack
     - MRA, MRD, MRF
     - 0.50/0.13
     - W from 0.15 to 0.80 um, all three together
     - Read current, read-bitline and read-wordline load

The access devices MAL and MAR stay at 0.15/0.13 um, so the cell ratio is the pull-down W/L over
0.15/0.13 and the pull-up ratio is the pull-up W/L over the same. Every NMOS keeps L = 0.13 um.
Wider pull-ups were not swept, because the 0.15/0.13 um pull-up already leaves the cell unwritable
at 1.08 V.

Running the sweeps
------------------

Run ``make sweeps`` from the project's root, which calls ``python3 -m coorbit.sweeps``. The run is
not part of CI. It takes about 35 core-minutes on two ngspice processes of one thread each, prints
each run as it ends, then prints the tables and the picks.

.. list-table::
   :header-rows: 1

   * - Output
     - Contents
   * - ``build/sweeps/results.csv``
     - One row per figure of every run (deck, sizes, corner, seed, supply, figure, value)
   * - ``build/sweeps/tables.rst``
     - The tables of this document
   * - ``build/sweeps/DECK/VARIANT/CORNER_SAMPLE/``
     - Each run's cell, deck, ``.spiceinit``, log and curves
   * - ``doc/sweeps.png``
     - The figure below

The script exits with status 1 when any run fails (an ngspice error or a missing or unreadable
result), after it has written ``results.csv``. Use ``--quick`` for a smoke test of about a minute
on the drawn cell and the smallest size of each sweep, in ``build/sweeps/quick``. Use ``--reuse``
to keep the results of runs whose cell and deck text are unchanged, for example after a change to
the tables alone.

The runner loads the kit's models itself (``cornerMOSlv.lib``, section ``mos_PROCESS``, or
``mos_PROCESS_mismatch`` with ``.option seed=N`` for sample N from 1 to 30), and copies the kit's
``.spiceinit`` into every run folder with ``num_threads=1`` added. That file loads the OSDI models
from ``$PDK_ROOT/$PDK``, so the runner sets ``PDK`` to ``ihp-sg13g2`` for ngspice whatever the
calling shell holds.

Testbenches
-----------

The decks are in ``benches/sweeps``. Each variant cell is the text of ``cells/coorbit_cell.sp``
with W and L replaced by device name, so every sweep starts from the real cell. A deck reloads
itself for each supply (``alterparam`` and ``reset``), so one run covers every supply at one
corner. A mismatch run covers one supply.

.. list-table::
   :header-rows: 1

   * - Deck
     - Condition
     - Figure
   * - ``hold.sp``
     - Wordlines off, write bitlines at VSS, RBL at VDD, each storage node swept in turn
     - Hold SNM by the butterfly method, measured with the functions of ``coorbit.snm``. Read
       SNM equals hold SNM in this cell, so the hold SNM at 1.08 V stands for it.
   * - ``write.sp``
     - Q held by a source, WWL at VDD, 12 bisection steps of static sweeps, as in the write
       benches
     - Write-ability (lowest WBL that writes a 1) and write margin (highest WBLB that still lets
       WBL at VDD write it)
   * - ``read.sp``
     - Q held at VDD, RWL and RBL at VDD, then RWL at VSS with Q at VDD and at VSS
     - Read current into RBL, and RBL leakage of an unselected cell
   * - ``leakage.sp``
     - One cell storing 1 and one storing 0, VDDA at 0.7 V, RBL at 1.32 V, ff, 70 C
     - VDDA current averaged from 50 to 100 ns of a transient, mean of the two states
   * - ``load.sp``
     - WBL, RWL or RBL stepped from VSS to VDD in 0.1 ns, tt, 27 C
     - Charge drawn over the step divided by VDD, for a selected cell (written by the step) and
       an unselected one

A write bitline carries one selected and 15 unselected tails. Its power is taken as one bitline of
each of the 16 pairs charged on every write, with writes alternating with reads at 50 MHz (16 x C
x VDD\ :sup:`2` x 25 MHz). This is the rate behind the 11.5 uW that the Budgets section of the
Coorbit architecture gives for 20 fF a bitline. The tail-gate power in the tables counts the tail
gates alone, without wire or driver.

Corners and samples
-------------------

Nominal runs use these corners. The process corners are those of the sign-off configuration, and
each is run at both temperature ends where the figure calls for it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corners, nominal devices
     - Mismatch samples, 30 at each size
   * - Hold SNM
     - tt 27 C, and ss, ff, sf and fs at 0 and 70 C
     - 0.7 V, at the size's worst corner of the nine
   * - Write-ability and write margin
     - tt 27 C, ss 0 C, sf 0 C (all nine for the drawn cell)
     - 1.08 V, at the worse of ss 0 C and sf 0 C
   * - Read current and RBL leakage
     - tt 27 C, ss 0 C, ss 70 C, ff 70 C
     - 1.08 V, at the worse of ss 0 C and ss 70 C
   * - Leakage
     - ff 70 C, 0.7 V
     - none
   * - Loads
     - tt 27 C
     - none

For the drawn cell, hold SNM at 0.7 V is lowest at fs 70 C (280.5 mV, against 282.1 mV at ff 70
C), write-ability is highest at ss 0 C (784.7 mV, against 782.8 mV at sf 0 C) and about 50 mV
easier at 70 C, and the read current is lowest at ss 70 C. The samples of a size use the seeds 1
to 30, the same at every size, so that sizes are compared on the same draws.

How a size is picked
--------------------

A size is eligible when it meets every limit below. Where a limit counts the worst of 100 samples,
the worst of the 30 is used here.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
   * - Hold SNM, 0.7 V, worst sample
     - at least 50 mV
   * - Hold SNM, 1.08 V, worst corner, nominal (for the read SNM)
     - at least 120 mV
   * - Write-ability, 1.08 V, worst sample
     - at most 930 mV
   * - Write margin, 1.08 V, worst sample
     - at least 150 mV
   * - Read current, ss, 1.08 V, worst sample
     - at least 20 uA
   * - Leakage, ff 70 C, 0.7 V
     - at most 1 nA

The sigma distance of a figure is the distance from its sample mean to its limit, in sample
sigmas, positive when the mean meets the limit. A size with a sample that cannot be written has a
distance of minus infinity.

- For the cell ratio and the pull-up ratio, the pick is the eligible size whose smaller
  distance, of hold SNM and write-ability, is largest. The drawn size is kept when its smaller
  distance is within 15 % of the best, because 30 samples give sigma only to about 13 %.
- For the tail and the read stack, the pick is the narrowest eligible size whose distance
  (write-ability, read current) is at least 3.2, the margin that the stability targets of the
  Coorbit architecture allow (Budgets). A wider tail costs write-bitline power, and a wider read
  stack loads RWL and RBL.

Results
-------

The results below come from one full run of 1,482 ngspice runs (228 nominal and 1,080 sampled for
the sweeps, then 24 nominal and 150 sampled for the candidate). It took 35 core-minutes and 18
minutes of wall time, and no run failed.

.. figure:: sweeps.png

   Sweeps against supply at each size's worst corner, nominal devices (top row and bottom left),
   and the sampled write-ability at 1.08 V against pull-up L and tail W (bottom middle and
   right), schematic. A size missing from a curve cannot be written at that supply.

Drawn cell at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table:: Drawn cell at every corner, nominal devices
   :header: "Corner", "Hold SNM 0.7 V (mV)", "Hold SNM 1.08 V (mV)", "Write-ability 1.08 V (mV)", "Write margin 1.08 V (mV)"

   "tt 27 C", "305.3", "441.6", "714.0", "719.8"
   "ss 0 C", "314.4", "478.2", "784.7", "789.2"
   "ss 70 C", "305.4", "454.0", "734.9", "740.1"
   "ff 0 C", "301.2", "423.6", "680.5", "687.7"
   "ff 70 C", "282.1", "395.0", "630.4", "637.0"
   "sf 0 C", "296.9", "459.5", "782.8", "793.1"
   "sf 70 C", "291.3", "437.4", "732.2", "742.5"
   "fs 0 C", "294.4", "434.9", "686.1", "689.2"
   "fs 70 C", "280.5", "405.5", "633.6", "637.0"

Cell ratio
~~~~~~~~~~

.. csv-table:: Hold SNM (mV) against supply, pull-down W/L, worst of 9 corners
   :header: "Pull-down W/L (um)", "0.70 V", "0.80 V", "0.90 V", "1.00 V", "1.08 V", "1.20 V", "1.32 V"

   "0.15/0.13", "281.6", "314.8", "343.9", "370.1", "389.5", "416.5", "441.5"
   "0.20/0.13", "284.2", "318.5", "349.3", "377.4", "398.3", "427.5", "454.4"
   "0.30/0.13", "280.5", "315.9", "346.4", "374.2", "395.0", "424.0", "450.9"
   "0.40/0.13", "275.4", "312.1", "341.4", "368.2", "388.1", "416.0", "441.9"
   "0.50/0.13", "270.8", "308.1", "336.5", "362.1", "381.2", "407.9", "432.6"
   "0.60/0.13", "266.7", "303.4", "331.8", "356.5", "374.8", "400.4", "424.1"

.. csv-table:: Write-ability (mV) against supply, pull-down W/L, worse of ss 0 C and sf 0 C
   :header: "Pull-down W/L (um)", "0.70 V", "0.80 V", "0.90 V", "1.00 V", "1.08 V", "1.20 V", "1.32 V"

   "0.15/0.13", "677.3", "701.0", "730.4", "760.0", "784.4", "821.2", "855.9"
   "0.20/0.13", "676.6", "700.2", "729.7", "759.0", "783.9", "820.6", "855.0"
   "0.30/0.13", "677.4", "701.0", "730.6", "760.0", "784.7", "821.5", "856.6"
   "0.40/0.13", "678.5", "701.8", "731.5", "761.2", "785.2", "822.7", "857.9"
   "0.50/0.13", "679.5", "702.5", "732.1", "762.2", "785.7", "823.5", "859.2"
   "0.60/0.13", "680.3", "703.1", "732.8", "762.9", "786.5", "824.1", "860.1"

.. csv-table:: Pull-down W/L, 30 mismatch samples
   :header: "Pull-down W/L (um)", "Ratio", "Hold corner", "Hold SNM 0.7 V mean / sigma / worst (mV)", "Sigmas above 50 mV", "Write corner", "Write-ability 1.08 V mean / sigma / worst (mV)", "Sigmas below 930 mV", "Write margin, worst sample (mV)", "Hold SNM 1.08 V, worst corner, nominal (mV)", "Leakage ff 70 C (nA)"

   "0.15/0.13", "1.00", "fs 70 C", "269.5 / 9.7 / 250.5", "22.6", "ss 0 C", "781.3 / 23.2 / 828.2", "6.4", "750.1", "389.5", "0.418"
   "0.20/0.13", "1.33", "ff 70 C", "273.4 / 7.7 / 258.5", "28.9", "ss 0 C", "781.0 / 23.2 / 827.9", "6.4", "750.1", "398.3", "0.373"
   "0.30/0.13", "2.00", "fs 70 C", "272.3 / 6.6 / 261.0", "33.7", "ss 0 C", "781.6 / 23.3 / 828.5", "6.4", "750.1", "395.0", "0.408"
   "0.40/0.13", "2.67", "fs 70 C", "268.1 / 6.0 / 258.4", "36.6", "ss 0 C", "782.2 / 23.3 / 829.2", "6.3", "750.1", "388.1", "0.466"
   "0.50/0.13", "3.33", "fs 70 C", "264.1 / 5.5 / 255.4", "38.7", "ss 0 C", "782.8 / 23.3 / 829.8", "6.3", "750.1", "381.2", "0.530"
   "0.60/0.13", "4.00", "fs 70 C", "260.5 / 5.2 / 252.6", "40.3", "sf 0 C", "783.6 / 23.0 / 829.5", "6.4", "754.4", "374.8", "0.599"

The sweep supports the drawn cell ratio of 2 (pull-downs 0.30/0.13 um). The pull-down barely moves
the write, because the write fights the pull-up with the access device and tail in series, and the
pull-down only sets where the other inverter trips. From a cell ratio of 1 to 4, write-ability
moves by less than 6 mV at every supply, so its distance of 6.4 sigma is the smaller one at every
size and the pick keeps the drawn size. Hold SNM at 0.7 V peaks at 0.20 and 0.30 um, and its sigma
falls from 9.7 to 5.2 mV as the pull-down widens. Leakage is lowest at 0.20 um (0.373 nA), 9 %
below the drawn cell, and rises to 0.599 nA at 0.60 um. A 0.20 um pull-down is therefore a fair
alternative, but it gains nothing that a limit needs.

Note that a 0.15 um pull-down leaks more than a 0.20 um one. In these models an sg13_lv NMOS at
the minimum width of 0.15 um conducts more per um than at 0.20 um (see the read stack below), so
0.20 um is the weakest width between 0.15 and 0.30 um.

Pull-up ratio
~~~~~~~~~~~~~

.. csv-table:: Hold SNM (mV) against supply, pull-up W/L, worst of 9 corners
   :header: "Pull-up W/L (um)", "0.70 V", "0.80 V", "0.90 V", "1.00 V", "1.08 V", "1.20 V", "1.32 V"

   "0.15/0.13", "275.2", "319.8", "354.0", "385.6", "409.5", "443.4", "475.0"
   "0.15/0.16", "279.6", "320.8", "354.0", "384.8", "408.0", "440.8", "471.3"
   "0.15/0.20", "281.1", "319.6", "351.9", "381.7", "404.1", "435.6", "464.8"
   "0.15/0.25", "281.2", "317.8", "349.1", "377.8", "399.3", "429.4", "457.3"
   "0.15/0.30", "280.5", "315.9", "346.4", "374.2", "395.0", "424.0", "450.9"
   "0.15/0.35", "279.7", "314.2", "343.9", "371.0", "391.2", "419.3", "445.3"
   "0.15/0.40", "278.7", "312.6", "341.7", "368.2", "387.8", "415.1", "440.4"

.. csv-table:: Write-ability (mV) against supply, pull-up W/L, worse of ss 0 C and sf 0 C
   :header: "Pull-up W/L (um)", "0.70 V", "0.80 V", "0.90 V", "1.00 V", "1.08 V", "1.20 V", "1.32 V"

   "0.15/0.13", "fails", "fails", "fails", "fails", "fails", "1108.3", "1144.0"
   "0.15/0.16", "fails", "fails", "869.0", "896.5", "921.8", "962.1", "1003.5"
   "0.15/0.20", "fails", "768.4", "796.1", "828.1", "854.0", "893.3", "931.7"
   "0.15/0.25", "fails", "725.4", "755.2", "786.4", "810.8", "848.4", "886.6"
   "0.15/0.30", "677.4", "701.0", "730.6", "760.0", "784.7", "821.5", "856.6"
   "0.15/0.35", "659.0", "684.2", "712.8", "742.2", "766.8", "801.0", "833.4"
   "0.15/0.40", "645.5", "671.1", "699.0", "729.0", "752.3", "784.6", "815.0"

.. csv-table:: Pull-up W/L, 30 mismatch samples
   :header: "Pull-up W/L (um)", "Ratio", "Hold corner", "Hold SNM 0.7 V mean / sigma / worst (mV)", "Sigmas above 50 mV", "Write corner", "Write-ability 1.08 V mean / sigma / worst (mV)", "Sigmas below 930 mV", "Write margin, worst sample (mV)", "Hold SNM 1.08 V, worst corner, nominal (mV)", "Leakage ff 70 C (nA)"

   "0.15/0.13", "1.00", "fs 70 C", "266.6 / 6.9 / 253.3", "31.4", "sf 0 C", "fails in 17 of 30", "fails", "fails", "409.5", "0.526"
   "0.15/0.16", "0.81", "fs 70 C", "271.1 / 6.6 / 260.1", "33.4", "sf 0 C", "918.9 / 33.0 / 997.7", "0.3", "845.1", "408.0", "0.543"
   "0.15/0.20", "0.65", "fs 70 C", "272.8 / 6.6 / 263.2", "33.9", "sf 0 C", "851.0 / 25.4 / 903.6", "3.1", "834.8", "404.1", "0.499"
   "0.15/0.25", "0.52", "fs 70 C", "272.9 / 6.6 / 262.9", "34.0", "sf 0 C", "807.7 / 23.5 / 855.6", "5.2", "789.7", "399.3", "0.445"
   "0.15/0.30", "0.43", "fs 70 C", "272.3 / 6.6 / 261.0", "33.7", "ss 0 C", "781.6 / 23.3 / 828.5", "6.4", "750.1", "395.0", "0.408"
   "0.15/0.35", "0.37", "fs 70 C", "271.5 / 6.7 / 259.1", "33.1", "ss 0 C", "763.7 / 22.9 / 809.2", "7.3", "729.1", "391.2", "0.383"
   "0.15/0.40", "0.32", "fs 70 C", "270.5 / 6.7 / 257.4", "32.7", "ss 0 C", "749.3 / 22.7 / 793.7", "8.0", "712.7", "387.8", "0.366"

The pull-up length sets the write. At 0.15/0.13 um the cell cannot be written below 1.2 V (17 of
30 samples fail at 1.08 V), at 0.16 um the mean sits at the limit, and at 0.20 um the distance is
3.1 sigma with the worst sample at 903.6 mV. From 0.25 um on every size meets every limit. Hold
SNM at 0.7 V hardly moves (267 to 273 mV mean at fs 70 C), hold SNM at 1.08 V falls by about 0.8
mV for each 10 nm of length, and leakage falls from 0.543 nA at 0.16 um to 0.366 nA at 0.40 um.

The drawn 0.15/0.30 um meets every limit with 6.4 sigma of write-ability. The pick is 0.15/0.40
um, the longest swept, with 8.0 sigma and 10 % less leakage, at a cost of 7 mV of hold SNM at 1.08
V and 0.1 um of pull-up length in the layout. The pick lies at the end of the swept range because
only the write-ability distance moves, so it marks a trend rather than an optimum.

Tail width
~~~~~~~~~~

.. csv-table:: Write-ability (mV) against supply, tail W, worse of ss 0 C and sf 0 C
   :header: "Tail W/L (um)", "0.70 V", "0.80 V", "0.90 V", "1.00 V", "1.08 V", "1.20 V", "1.32 V"

   "0.15/0.13", "684.1", "709.2", "741.4", "777.3", "806.6", "849.0", "890.4"
   "0.20/0.13", "fails", "731.1", "763.1", "795.9", "823.2", "865.1", "905.2"
   "0.25/0.13", "694.4", "718.2", "749.0", "780.3", "805.5", "845.2", "882.7"
   "0.30/0.13", "677.4", "701.0", "730.6", "760.0", "784.7", "821.5", "856.6"
   "0.40/0.13", "647.4", "670.1", "697.4", "724.4", "748.0", "780.8", "811.5"
   "0.50/0.13", "624.3", "646.3", "671.7", "698.5", "719.8", "749.7", "777.6"

.. csv-table:: Tail W, 30 mismatch samples and write-bitline load
   :header: "Tail W/L (um)", "Write corner", "Write-ability 1.08 V mean / sigma / worst (mV)", "Sigmas below 930 mV", "Write margin, worst sample (mV)", "Tail gates a bitline, tt 1.2 V (fF)", "Their power (uW)", "Change (uW)", "Leakage ff 70 C (nA)"

   "0.15/0.13", "ss 0 C", "801.2 / 35.0 / 868.3", "3.7", "734.1", "4.31", "2.48", "+0.00", "0.421"
   "0.20/0.13", "ss 0 C", "819.0 / 28.6 / 876.2", "3.9", "777.3", "5.69", "3.28", "+0.79", "0.405"
   "0.25/0.13", "ss 0 C", "802.2 / 25.5 / 853.5", "5.0", "767.3", "7.05", "4.06", "+1.58", "0.405"
   "0.30/0.13", "ss 0 C", "781.6 / 23.3 / 828.5", "6.4", "750.1", "8.42", "4.85", "+2.37", "0.408"
   "0.40/0.13", "ss 0 C", "745.5 / 20.2 / 786.3", "9.1", "718.0", "11.15", "6.42", "+3.94", "0.417"
   "0.50/0.13", "ss 0 C", "717.8 / 18.1 / 754.4", "11.7", "692.7", "13.88", "7.99", "+5.51", "0.425"

The narrowest tail, 0.15 um, meets every limit with 3.7 sigma of write-ability (worst sample 868.3
mV) and halves the tail-gate load on each write bitline (4.31 fF against 8.42 fF), which saves
2.37 uW at tt, 1.2 V. The 0.15 um tail that missed the limit (Design notes, Write-ability with
minimum tails) had 0.20 um pull-ups. Its cost is now its mismatch, with a write-ability sigma of
35.0 mV against 23.3 mV at 0.30 um. Avoid 0.20 um. It is weaker than 0.15 um at every supply, and
at sf, 0 C and 0.7 V it cannot write the cell even with WBL at VDD. The pick is 0.15 um by the
rule, but its 3.7 sigma leaves little in reserve, so 0.25 um (5.0 sigma, 1.58 uW more) is the
safer step down from the drawn 0.30 um when the pull-ups stay at 0.30 um.

Read-stack width
~~~~~~~~~~~~~~~~

.. csv-table:: Read current (uA) against supply, read stack W, worse of ss 0 C and ss 70 C
   :header: "Read stack W/L (um)", "0.70 V", "0.80 V", "0.90 V", "1.00 V", "1.08 V", "1.20 V", "1.32 V"

   "0.15/0.13", "1.4", "3.9", "7.9", "13.3", "18.0", "25.7", "34.1"
   "0.20/0.13", "1.2", "3.4", "6.9", "11.9", "16.7", "24.5", "33.3"
   "0.30/0.13", "1.7", "4.5", "9.1", "15.6", "22.0", "32.4", "44.3"
   "0.40/0.13", "2.3", "6.1", "12.3", "20.9", "29.3", "43.1", "58.7"
   "0.50/0.13", "3.1", "7.9", "15.8", "26.8", "37.4", "54.7", "74.4"
   "0.60/0.13", "3.8", "9.9", "19.6", "33.0", "45.9", "67.0", "90.8"
   "0.80/0.13", "5.5", "14.0", "27.5", "46.2", "63.7", "92.5", "125.0"

.. csv-table:: Read stack W, 30 mismatch samples
   :header: "Read stack W/L (um)", "tt 27 C 1.08 V (uA)", "Corner", "Read current 1.08 V mean / sigma / worst (uA)", "Sigmas above 20 uA", "RBL leakage of 15 cells, ff 70 C 1.32 V (nA)", "Cell drains on RBL, tt 1.2 V (fF)", "Cell gates on RWL, tt 1.2 V (fF)", "Leakage ff 70 C (nA)"

   "0.15/0.13", "24.5", "ss 70 C", "18.0 / 1.4 / 15.2", "-1.4", "1.264", "2.4", "7.1", "0.408"
   "0.20/0.13", "22.2", "ss 70 C", "16.7 / 1.0 / 14.7", "-3.2", "0.857", "3.1", "9.6", "0.408"
   "0.30/0.13", "28.4", "ss 70 C", "22.0 / 1.1 / 20.0", "1.8", "0.776", "4.6", "14.5", "0.408"
   "0.40/0.13", "37.2", "ss 70 C", "29.4 / 1.3 / 27.1", "7.4", "0.826", "6.0", "19.4", "0.408"
   "0.50/0.13", "47.1", "ss 70 C", "37.5 / 1.4 / 34.8", "12.3", "0.995", "7.4", "24.4", "0.408"
   "0.60/0.13", "57.4", "ss 70 C", "46.0 / 1.6 / 43.0", "16.4", "1.177", "8.9", "29.2", "0.408"
   "0.80/0.13", "79.1", "ss 70 C", "63.8 / 1.9 / 60.1", "23.1", "1.565", "11.7", "39.0", "0.409"

At 1.08 V the read current is lowest at ss 70 C at every width. The narrowest stack that reaches
20 uA with 3.2 sigma is 0.40 um (29.4 uA mean, worst sample 27.1 uA), which cuts the cell gates on
a read wordline from 24.4 to 19.4 fF and the cell drains on a read bitline from 7.4 to 6.0 fF. At
0.30 um the worst sample only just meets the limit (20.03 uA). The leakage of 15 unselected cells
into RBL is 0.8 to 1.6 nA at ff, 70 C, 1.32 V, which is small beside any read current, and the
stack's width does not move the VDDA leakage.

Note that the read-bitline stage budget of 0.5 ns for 27 fF assumes a 0.35 V fall, while the sense
stage switches 0.47 to 0.48 V below VDD (Design notes, Sense stage switching point). At the worst
sample and 0.48 V, 27 fF falls in 0.48 ns at 0.40 um and in 0.37 ns at 0.50 um. This uses the
current with RBL at VDD, so the 0.40 um stack leaves almost none of that stage's budget, while the
6 ns access limit is far away. The drawn 0.50 um is the better choice unless the read wordline
load matters more than that stage.

Candidate cell
~~~~~~~~~~~~~~

The candidate takes every pick together (pull-ups 0.15/0.40 um, tails 0.15 um, read stack 0.40 um,
the other groups as drawn). It was sampled at both ss 0 C and sf 0 C for the write, since the tail
and pull-up sizes move the worst corner.

.. csv-table:: Drawn cell against the candidate, 30 mismatch samples
   :header: "Figure", "Drawn (down0.30-up0.15x0.30-access0.15-tail0.30-read0.50)", "Candidate (down0.30-up0.15x0.40-access0.15-tail0.15-read0.40)", "Limit"

   "Hold SNM 0.7 V, worst corner, mean / sigma / worst (mV)", "fs 70 C: 272.3 / 6.6 / 261.0", "fs 70 C: 270.5 / 6.7 / 257.4", "at least 50"
   "Hold SNM 1.08 V, worst of 9 corners, nominal (mV)", "395.0", "387.8", "at least 120"
   "Write-ability 1.08 V, ss 0 C, mean / sigma / worst (mV)", "781.6 / 23.3 / 828.5, 6.4 sigma", "765.1 / 34.0 / 829.0, 4.9 sigma", "at most 930"
   "Write-ability 1.08 V, sf 0 C, mean / sigma / worst (mV)", "780.0 / 22.9 / 825.8, 6.5 sigma", "752.9 / 34.0 / 816.1, 5.2 sigma", "at most 930"
   "Write-ability 1.08 V, worse of ss 70 C and sf 70 C, nominal (mV)", "734.9", "720.4", "at most 930"
   "Write margin 1.08 V, worst sample of ss 0 C and sf 0 C (mV)", "750.1", "684.2", "at least 150"
   "Read current 1.08 V, worse ss corner, mean / sigma / worst (uA)", "ss 70 C: 37.5 / 1.4 / 34.8", "ss 70 C: 29.4 / 1.3 / 27.1", "at least 20"
   "Leakage ff 70 C 0.7 V, nominal (nA)", "0.408", "0.378", "at most 1"
   "Power of the tail gates, tt 1.2 V (uW)", "4.85", "2.48", ""
   "Cell drains on RBL, tt 1.2 V (fF)", "7.4", "6.0", ""
   "Cell gates on RWL, tt 1.2 V (fF)", "24.4", "19.4", ""

The candidate meets every limit. The longer pull-ups win back part of what the narrow tails lose,
so write-ability holds 4.9 sigma at ss 0 C against 6.4 sigma for the drawn cell, with the same
worst sample (829.0 mV). It saves 2.37 uW of write-bitline power, 5 fF of read-wordline load a row
and 7 % of the standby leakage, and gives up 7 mV of hold SNM at 1.08 V and 66 mV of write margin,
both far above their limits. The caveat on the read stack applies to it as well.

The drawn sizes are kept. They meet every limit with more write-ability margin than the
candidate, and the power row already has about 10 uW in hand. The reasons for each size are given
in the Coorbit datasheet, section Bitcell.

Failures
--------

No run failed. These sizes miss a figure, and the tables show ``fails`` where a write search found
no write:

.. list-table::
   :header-rows: 1

   * - Size
     - Figure missed
   * - Pull-ups 0.15/0.13 um
     - Not written below 1.2 V at sf 0 C, and 17 of 30 samples fail at 1.08 V
   * - Pull-ups 0.15/0.16 um
     - Write-ability at 1.08 V, worst sample 997.7 mV
   * - Pull-ups 0.15/0.20 um
     - Meets the limit, but only 3.1 sigma from it
   * - Pull-ups 0.15/0.13 to 0.15/0.25 um
     - Not written at 0.7 V at sf 0 C (no limit applies, since writes happen at the full
       supply only)
   * - Tails 0.20 um
     - Not written at 0.7 V at sf 0 C (no limit applies)
   * - Read stack 0.15 and 0.20 um
     - Read current at ss 70 C, 1.08 V below 20 uA (18.0 and 16.7 uA nominal)
   * - Read stack 0.30 um
     - Meets 20 uA at the worst sample, but only 1.8 sigma from it

Agreement with the sign-off benches
-----------------------------------

The sweep decks give the sign-off benches' figures for the drawn cell, from ``signoff sim
signoff/coorbit.toml BENCH --corner C --samples 0``. The tests in ``tests/test_sweeps.py`` check
the first two and the write rows, and that two seeds give different hold SNM.

.. list-table::
   :header-rows: 1

   * - Figure
     - Sign-off bench
     - Sweep
   * - Hold SNM, tt 27 C, 0.7 V (``--at vdd=0.7``)
     - 305.27 mV
     - 305.3 mV
   * - Hold SNM, tt 27 C, 1.08 V
     - 441.63 mV
     - 441.6 mV
   * - Hold SNM, ff 70 C, 0.7 V (``--at vdd=0.7``)
     - 282.06 mV
     - 282.1 mV
   * - Write-ability, sf 0 C, 1.08 V
     - 782.84 mV
     - 782.8 mV
   * - Write margin, sf 0 C, 1.08 V
     - 793.12 mV
     - 793.1 mV

The hold SNM sigma of 6.6 mV at fs 70 C and 0.7 V is well below the 15 to 20 mV that the stability
targets assumed, so the hold SNM target of 170 mV at 0.7 V is met with a wide margin at every
swept size.
