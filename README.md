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
| Read access, clock to DOUT, 20 fF | at most 6 ns | 1.32 ns (1.08 V, 0 C) | 1.68 ns (ss, 1.08 V, 0 C) | extracted array | met |
| Read access, stretch | at most 4 ns | 1.32 ns (1.08 V, 0 C) | 1.68 ns (ss, 1.08 V, 0 C) | extracted array | met (stretch) |
| Read SNM at 1.08 V, worst of 100 samples | at least 120 mV | 441.6 mV (nominal) | 351.9 mV (ff) | extracted cell | met |
| Hold SNM at 1.08 V, nominal devices (project row) | at least 120 mV | 441.6 mV | 395.0 mV (ff) | extracted cell | met |
| Hold SNM at 0.7 V in retention, worst of 100 samples | at least 50 mV | 305.3 mV (nominal) | 243.1 mV (fs) | extracted cell | met |
| Write margin at 1.08 V, worst of 100 samples | at least 150 mV | 719.8 mV (nominal) | 687.1 mV (ss, 70 C) | extracted cell | met |
| Write margin at sf, worst of 100 samples (project row) | at least 150 mV | | 689.0 mV (sf, 70 C) | extracted cell | met |
| Write-ability at 1.08 V, worst of 100 samples (project row) | at most 930 mV | 714.0 mV (nominal) | 832.4 mV (ss, 0 C) | extracted cell | met |
| Standby leakage per bit at 0.7 V | at most 1 nA | 0.077 nA (70 C) | 0.443 nA (ff, 70 C) | extracted array | met |
| Average power, reads and writes alternating, 50 MHz | at most 60 uW | 52.7 uW | 52.7 uW (tt only) | extracted array | met |
| Retention with the clock running, errors (project row) | 0 | 0 | 0 (all five corners) | extracted array | met |
| Decoder select errors, 16 addresses read and written (project row) | 0 | 0 | 0 (tt only) | schematic decoder | met |
| Array read, RWL to the sense switching point (project row) | at most 0.6 ns | 0.262 ns | 0.421 ns (ss) | extracted array | met |
| LU.b, largest distance from N+ to a substrate tie (project row) | at most 20 um | 3.256 um | | drawn array | met |
| Wide-line spacing violations, Metal1 to TopMetal2 (project row) | 0 | 0 | | drawn array | met |
| Model read access against the transistors | within 15% | | | | pending, model not built |
| Retention bit-failure probability, stretch | below 1e-6 | | | | pending, model not built |
| March C- bench, reset test, setup and hold slack, routing | | | | | pending, controller not built |

The worst figures come from a clean-clone run of `.ci/run`, which runs `signoff run` on
`signoff/coorbit.toml` (SIGNOFF OPEN, every failing item pending) and on `signoff/coorbit_array.toml`
(SIGNOFF PASS, with zero DRC errors and an LVS match for the cell and the array). The typical
figures come from `signoff sim signoff/coorbit.toml BENCH --corner tt`, at the row's supply and
with `--samples 0` for the cell benches. Read SNM equals hold SNM at the same supply, because the
read stack never touches the storage node. The planted decoder and layout faults each fail their
row in those runs.

## Using the macro

| Pin | Direction | Function |
|---|---|---|
| CLK | input | The rising edge starts a self-timed access of about 3 ns at tt. The access ends with the precharge restarting up to 6.5 ns after the edge (ss, 70 C), and the high time must exceed that. |
| A[3:0] | input | Word address, captured at the rising edge. |
| DIN[15:0] | input | Write data, captured at the rising edge. |
| WE | input | 1 writes, 0 reads, captured at the rising edge. |
| RET | input | 1 holds every wordline low and both write bitlines of every column at VSS, whatever CLK does. Change it only while CLK is low. |
| DOUT[15:0] | output | Read data for a 20 fF load. Valid t_acc after the rising edge of a read and held until the next read. A bit that stays 1 may pulse low before t_acc. |
| VDD | supply | Periphery, 1.08 to 1.32 V. |
| VDDA | supply | Array, equal to VDD in operation and 0.7 V in retention. |
| VSS | ground | |

Change the inputs at the falling edge of CLK. For retention, raise RET while CLK is low, lower
VDDA no earlier than one cycle later, and release RET at least 100 ns after VDDA is back at VDD.
The datasheet (`doc/datasheet.rst`) gives the circuits, the layout, the sizing choices, the range
crossings, the retention power and the bench run times.

## Building and testing

The project needs `signoff`, the sign-off tool, installed on the machine, with ngspice, KLayout,
Magic, Netgen and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. Until
every item of `signoff/pending` is closed, `signoff run` ends in SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make test` | Unit tests, the netlist generators, the layout, `signoff run` on every configuration in `signoff/`, and the list of open items. This is the CI command. |
| `make layout` | Draws the cell and the 16 x 16 array into `build/gds/` with KLayout and the kit's PCells. |
| `make sweeps` | Runs the cell sizing sweeps against supply (about 35 core-minutes, outside CI) and records them in `build/sweeps/` and `doc/sweeps.png`. |
| `make macro` | Runs the whole macro at the typical corner and plots CLK, RWL0, RBL0, LAT and DOUT0 to `doc/function_tt.png`. |
| `signoff sim signoff/coorbit.toml BENCH --corner tt` | Runs one bench at one corner while designing. |

The Python parts need pytest, NumPy, Matplotlib and the KLayout module from PyPI, which `.ci/run`
installs.

| Folder | Contents |
|---|---|
| `cells/` | One hand-written subcircuit a file. `coorbit_array.sp` and `coorbit_macro.sp` are typed out by `cells/gen_netlists.py`. |
| `layout/` | The layout script of the cell and the array, and the project's own LU.b and wide-line spacing check. |
| `benches/` | ngspice benches. The whole-macro benches are typed out by `benches/gen_benches.py`. The cell benches, `array_read.sp`, `benches/blocks/` and the sweep decks in `benches/sweeps/` are hand-written. |
| `coorbit/` | The butterfly SNM measurement, the sizing sweeps and the datasheet plot. |
| `signoff/` | The configuration, the locked limits and the open items. |
| `tests/` | Unit tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/`. |
| `doc/` | Datasheet, sizing sweeps, design review, design notes and the plots. |
