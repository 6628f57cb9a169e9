# Coorbit

Coorbit is a 16-word by 16-bit synchronous SRAM macro on IHP SG13G2, built from sg13_lv devices,
for the sample buffer of a wearable ECG and motion chip. Its 11-transistor cell is written
differentially through access devices whose tails are gated by the write bitlines, and it is read
through a decoupled single-ended stack that the storage node only gates. A read therefore cannot
disturb the cell, and read SNM equals hold SNM. A retention pin holds every wordline off and parks
the write bitlines at ground, so the array supply can be lowered to 0.7 V while the data is kept.

```
 CLK A[3:0] WE RET                DIN[15:0]
   |                                  |
 +-v----------------+   DQ[15:0]  +---v-----------+ WBL/WBLB[15:0]
 | coorbit_ctrl     |------------>| coorbit_wdrv  |---------------+
 | input latches    |--WREN------>| (16 columns)  |               |
 | access pulse     |             +---------------+               v
 | enables          | AQ[3:0] RDEN WREN +------------------+ +-----------+
 |                  |------------------>| coorbit_decoder  |>| coorbit_  |
 |                  |                   | NAND-NOR, drivers| | array     |
 |                  |--PRE_B--+         +------------------+ | 16 x 16   |
 |                  |--LAT-+  |   RWL[15:0] WWL[15:0] ------>| 11T cells |
 +------------------+      |  v                              +-----------+
                           | coorbit_precharge (16) --- RBL[15:0] ---|
                           v                                         |
                     coorbit_sense (16) <-------- RBL[15:0] ---------+
                           |
                       DOUT[15:0]
```

## Results

The cell and the 16 x 16 array are drawn and extracted for capacitance. Every macro figure below
comes from the extracted array with the schematic periphery around it, every cell figure from the
extracted cell, and the last column names the run. Rows marked pending are listed in
`signoff/pending`.

| Row | Limit | Typical (tt) | Worst at the row's corners | Netlist | Status |
|---|---|---|---|---|---|
| Function, words read back wrong (whole macro) | 0 | 0 | 0 (tt only) | extracted array | met |
| Checkerboard and inverse, bits read back wrong, 50 MHz | 0 | 0 | 0 (all five corners) | extracted array | met |
| Read access, clock to DOUT, 20 fF | at most 6 ns | 1.101 ns (1.2 V, 27 C) | 1.806 ns (ss, 1.08 V, 0 C) | extracted array | met |
| Read access, stretch | at most 4 ns | 1.101 ns (1.2 V, 27 C) | 1.806 ns (ss, 1.08 V, 0 C) | extracted array | met (stretch) |
| Read SNM at 1.08 V, worst of 100 samples | at least 120 mV | 441.6 mV (nominal) | 351.9 mV (ff) | extracted cell | met |
| Hold SNM at 1.08 V, nominal devices (project row) | at least 120 mV | 441.6 mV | 395.0 mV (ff) | extracted cell | met |
| Hold SNM at 0.7 V in retention, worst of 100 samples | at least 50 mV | 305.3 mV (nominal) | 243.1 mV (fs) | extracted cell | met |
| Write margin at 1.08 V, worse of both writes, worst of 100 samples | at least 150 mV | 719.3 mV (nominal) | 676.1 mV (ss, 70 C) | extracted cell | met |
| Write margin at sf, worse of both writes, worst of 100 samples (project row) | at least 150 mV | | 678.2 mV (sf, 70 C) | extracted cell | met |
| Write-ability at 1.08 V, worse of both writes, worst of 100 samples (project row) | at most 930 mV | 714.0 mV (nominal) | 854.3 mV (ss, 0 C) | extracted cell | met |
| Standby leakage per bit at 0.7 V, 200 us into the checkerboard run's stay in retention | at most 1 nA | 0.0071 nA (27 C) | 0.408 nA (ff, 70 C) | extracted array | met |
| Average power, reads and writes alternating in the checkerboard run, 50 MHz | at most 60 uW | 58.73 uW | 58.73 uW (tt only) | extracted array | met |
| Retention stay in the checkerboard run, words lost or DOUT changed (project row) | 0 | 0 | 0 (all five corners) | extracted array | met |
| Decoder select errors, 16 addresses read and written (project row) | 0 | 0 | 0 (all five corners) | schematic decoder | met |
| Decoder select errors at tt alone, the decoder fault's row (project row) | 0 | 0 | 0 (tt only) | schematic decoder | met |
| Array read, RWL to the sense switching point (project row) | at most 0.6 ns | 0.261 ns | 0.420 ns (ss) | extracted array | met |
| LU.b, largest distance from N+ to a substrate tie (project row) | at most 20 um | 3.256 um | | drawn array | met |
| Wide-line spacing violations, Metal1 to TopMetal2 (project row) | 0 | 0 | | drawn array | met |
| Model read access against the transistors, every term from a block run, nothing fitted | within 15% | 4.6% | 5.5% (ss) | model against extracted array | met |
| Read current of one cell over the sense swing (project row) | at least 20 uA | 66.3 uA | 36.8 uA (ss) | extracted cell | met |
| Retention bit-failure probability at 0.7 V, stretch | below 1e-6 a bit | 1.3e-689 | 8.2e-260 (fs) | model | met (stretch) |
| March C- bench, failed cases: pass or fail_addr wrong, operation log unlike March C-, or a read injection not caught | 0 | 0 of 562 (554 passed, 8 listed misses) | | RTL against the macro's behavioural model | met |
| March C- reset test, unknown outputs after reset | 0 | 0 | | RTL in Icarus | met |
| Controller setup slack at 50 MHz, slow and fast, 5% derate | at least 0 ns | | +2.168 ns (slow) | routed controller | met |
| Controller hold slack, slow and fast, 5% derate | at least 0 ns | | +0.128 ns (fast) | routed controller | met |
| Controller routing and DRC violations | 0 | 0 | | routed controller | met |

The worst figures come from a clean-clone run of `.ci/run` pinned to two cores, which runs
`signoff run` on `signoff/coorbit.toml` and on `signoff/coorbit_array.toml` (with zero DRC errors
and an LVS match for the cell and the array); both ended SIGNOFF PASS, as they did in an
eight-core run of the same revision, which printed the same figures. One checkerboard run at each corner
carries the retention stay, the standby currents and the average power, and every read of it is
checked. The typical access comes from `signoff sim signoff/coorbit.toml access --corner tt` at
1.2 V and 27 C, and the typical cell figures from `signoff sim ... --corner tt --samples 0` at the
row's supply; those cell runs predate this revision's solver setting, under which every worst cell
figure repeated to the digit. Read SNM equals hold SNM at the same supply, because the read stack
never touches the storage node. Each of the four planted faults fails its row in that run. The
open items in `signoff/pending` are the project's aims for the CI time (Simulation time in the
datasheet) and for the model's agreement (5%, missed at ss and sf), and the column block bench,
which counts the bitline wire twice on extracted cells.

## Using the macro

The datasheet (`doc/datasheet.rst`) is the integrator's document: pins, timing, power, stability,
the model, the self-test controller, the sizing choices, the layout and the planted faults, each
figure with the run that made it. In short:

| Pin | Direction | Function |
|---|---|---|
| CLK | input | The rising edge starts a self-timed access. The high time must be at least 7.4 ns (ss, 70 C), and the low time at least 2.4 ns (ss). |
| A[3:0] | input | Word address, captured at the rising edge. |
| DIN[15:0] | input | Write data, captured at the rising edge. |
| WE | input | 1 writes, 0 reads, captured at the rising edge. |
| RET | input | 1 holds every wordline low and both write bitlines of every column at VSS, whatever CLK does. Change it only while CLK is low. |
| DOUT[15:0] | output | Read data for a 20 fF load. Valid t_acc after the rising edge of a read and held until the next read. A bit that stays 1 may pulse low before t_acc. |
| VDD | supply | Periphery, 1.08 to 1.32 V. |
| VDDA | supply | Array, equal to VDD in operation and 0.7 V in retention. |
| VSS | ground | |

Change the inputs at the falling edge of CLK, at 50 MHz. For retention, raise RET while CLK is
low, lower VDDA no earlier than one cycle later, and release RET at least 100 ns after VDDA is back
at VDD and at least 0.3 ns before the next rising edge of CLK. The clock may run or stop in
retention.

## Building and testing

The project needs `signoff`, the sign-off tool, installed on the machine, with ngspice, KLayout,
Magic, Netgen, Icarus Verilog, Yosys and OpenROAD. Two variables must be set, because neither has
a default.

| Variable | Folder |
|---|---|
| `PDK_ROOT` | The folder that holds the IHP SG13G2 kit, `ihp-sg13g2` |
| `FLOW_HOME` | The `flow` folder of OpenROAD-flow-scripts, which holds its `Makefile` |

A target that needs one of them stops with a message that names it. `make unit` runs without
them, but the tests that need the kit then fail.

The Python parts need pytest, NumPy, Matplotlib and the KLayout module from PyPI, listed in
`requirements.txt`. `make requirements` installs them with pip into the `python3` on your PATH,
and `.ci/run` installs the same list. On a fresh clone, run the unit tests with

```
make requirements unit
```

and the whole macro at the typical corner, with its netlists and layout built first, with

```
make requirements macro
```

The macro run takes about 16 minutes of one core. Only a run whose last line reads SIGNOFF PASS
is signed off. A run with an item of `signoff/pending` still failing ends in SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make test` | Unit tests, the netlist generators, the layout, `signoff run` on every configuration in `signoff/`, and the list of open items. This is the CI command. |
| `make unit` | Unit tests alone. |
| `make layout` | Draws the cell and the 16 x 16 array into `build/gds/` with KLayout and the kit's PCells. |
| `make sweeps` | Runs the cell sizing sweeps against supply (about 35 core-minutes, outside CI) and records them in `build/sweeps/` and `doc/sweeps.png`. |
| `make macro` | Builds the netlists and the layout, runs the whole macro at the typical corner and plots CLK, RWL0, RBL0, LAT and DOUT0 to `doc/function_tt.png`. |
| `make model` | Runs the model bench at the five corners at once (about 3 minutes) and draws `doc/model_access.png` and `doc/model_failure.png`. |
| `make stability` | Runs 100 mismatch samples of each margin at every corner and draws `doc/butterfly.png`. |
| `make nqs` | Runs the timer chain's NQS check: the `ctrl_block` stimulus with the seven chain devices on the kit's lv NMOS card, on the same card typed out at run time onto the kit's NQS build with swnqs = 5, and on that build with NQS off as a control, at ss, 1.08 V, 70 C and ff, 1.32 V, 0 C. It prints the ACC pulse and the TX peak above VDD under each card and PASS or FAIL for each bound (about 2 minutes). `python3 -m coorbit.nqs_check --segments 7,14,28` adds splits of the same total length. |
| `make cosim` | Runs the March C- controller in Icarus against the transistor macro in ngspice through d_cosim, for one background at tt (outside CI, more than an hour). |
| `signoff sim signoff/coorbit.toml ctrl_timing --corner ss` | Measures setup, hold, clock high and low times and the output hold for the datasheet on the extracted cell (about 13 minutes a corner; `--schematic` takes the schematic cell). |
| `signoff sim signoff/coorbit.toml split --corner tt,ff` | Runs the checkerboard run with each periphery block group on a supply of its own, for the power and standby splits of the datasheet (about 35 minutes a corner, outside CI). |
| `signoff sim signoff/coorbit.toml BENCH --corner tt` | Runs one bench at one corner while designing. |

The benches of `signoff/coorbit.toml` are bounded by counts, not by wall time. The controller's
Icarus benches stop at a watchdog on clock cycles, and ngspice stops each interface timing run at
20,000 time points. The minutes that the configuration gives each bench are the only clock.

| Folder | Contents |
|---|---|
| `cells/` | One hand-written subcircuit a file. `coorbit_array.sp` and `coorbit_macro.sp` are typed out by `cells/gen_netlists.py`. |
| `layout/` | The layout script of the cell and the array, and the project's own LU.b and wide-line spacing check. |
| `benches/` | ngspice benches. The whole-macro benches and the model's macro read are typed out by `benches/gen_benches.py`. The cell benches, `array_read.sp`, `benches/blocks/`, `benches/timing/` and the sweep decks in `benches/sweeps/` are hand-written, and `benches/model/` holds the decks of the model's row and sense-output runs. `benches/bist/` holds the controller's SystemVerilog benches and the macro's behavioural model, and `benches/cosim/` the co-simulation of the controller with the transistor macro. |
| `coorbit/` | The butterfly SNM measurement, the model and its bench, the controller's bench runner, the interface timing bench, the sizing sweeps, the stability table and the datasheet plots. |
| `rtl/` | The March C- self-test controller. |
| `flow/` | The OpenROAD flow script and settings of the controller. |
| `signoff/` | The configuration, the locked limits and the open items. |
| `tests/` | Unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/`. |
| `doc/` | Datasheet, sizing sweeps, design review, design notes and the plots. |
