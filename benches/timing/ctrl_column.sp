* Coorbit control timing circuit

* supplies
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdd}

* control block and decoder
XDUT clk a0 a1 a2 a3 we ret din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13
+ din14 din15 aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ rden wren pre_b lat vdd 0 coorbit_ctrl
+ wire_ck=9.84f wire_ckb=9.84f wire_den=19.99f wire_denb=19.99f
XDEC aq0 aq1 aq2 aq3 rden wren rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12
+ rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14
+ wwl15 vdd 0 coorbit_decoder
+ wire_p0_0=12.38f wire_p0_1=13.30f wire_p0_2=14.23f wire_p0_3=15.15f wire_p1_0=4.07f wire_p1_1=7.76f wire_p1_2=11.46f wire_p1_3=15.15f

* column 0 on transistors
XC0 wwl0 rwl0 wbl wblb rbl vdda 0 coorbit_cell
XC1 wwl1 rwl1 wbl wblb rbl vdda 0 coorbit_cell
XC2 wwl2 rwl2 wbl wblb rbl vdda 0 coorbit_cell
XC3 wwl3 rwl3 wbl wblb rbl vdda 0 coorbit_cell
XC4 wwl4 rwl4 wbl wblb rbl vdda 0 coorbit_cell
XC5 wwl5 rwl5 wbl wblb rbl vdda 0 coorbit_cell
XC6 wwl6 rwl6 wbl wblb rbl vdda 0 coorbit_cell
XC7 wwl7 rwl7 wbl wblb rbl vdda 0 coorbit_cell
XC8 wwl8 rwl8 wbl wblb rbl vdda 0 coorbit_cell
XC9 wwl9 rwl9 wbl wblb rbl vdda 0 coorbit_cell
XC10 wwl10 rwl10 wbl wblb rbl vdda 0 coorbit_cell
XC11 wwl11 rwl11 wbl wblb rbl vdda 0 coorbit_cell
XC12 wwl12 rwl12 wbl wblb rbl vdda 0 coorbit_cell
XC13 wwl13 rwl13 wbl wblb rbl vdda 0 coorbit_cell
XC14 wwl14 rwl14 wbl wblb rbl vdda 0 coorbit_cell
XC15 wwl15 rwl15 wbl wblb rbl vdda 0 coorbit_cell
XWDRV dq0 wren wbl wblb vdd 0 coorbit_wdrv
XPRE pre_b rbl vdd coorbit_precharge
XSENSE rbl lat dout vdd 0 coorbit_sense
CDOUT dout 0 20f

* Bitline wire of column 0 of the extracted array, less the share that the 16 cells carry:
* cell_rbl, cell_wbl and cell_wblb are a cell's own capacitance on each line, none for the
* schematic cell and about a sixteenth of the column's wire for the extracted one. The 1 aF
* floor keeps a capacitor where the cells carry all of the wire.
CRBL rbl 0 {max(14.8e-15 - 16*cell_rbl, 1e-18)}
CWBL wbl 0 {max(12.3e-15 - 16*cell_wbl, 1e-18)}
CWBLB wblb 0 {max(14.5e-15 - 16*cell_wblb, 1e-18)}

* The other 15 columns are capacitors, by the input charges that column_block prints at tt
* (0.89 fF of write driver on WREN, 0.92 fF of precharge on PRE_B, 1.03 fF of sense stage on
* LAT, 2.09 fF of write driver on DQ), and every line carries the wire of the macro netlist.
CRDEN rden 0 15.15f
CWREN wren 0 48.49f
CPREB pre_b 0 33.79f
CLAT lat 0 35.44f

* The other 15 cells of each row: RWL 47 fF and WWL 15 fF of gates, with the extracted wire
* (RWL 20.0 fF on the edge rows and 22.5 fF on the inner rows, WWL 19.8 fF), less the share
* of it that the cell of column 0 carries (cell_rwl, cell_wwl).
CRWL0 rwl0 0 {67.0e-15 - cell_rwl}
CRWL1 rwl1 0 {69.5e-15 - cell_rwl}
CRWL2 rwl2 0 {69.5e-15 - cell_rwl}
CRWL3 rwl3 0 {69.5e-15 - cell_rwl}
CRWL4 rwl4 0 {69.5e-15 - cell_rwl}
CRWL5 rwl5 0 {69.5e-15 - cell_rwl}
CRWL6 rwl6 0 {69.5e-15 - cell_rwl}
CRWL7 rwl7 0 {69.5e-15 - cell_rwl}
CRWL8 rwl8 0 {69.5e-15 - cell_rwl}
CRWL9 rwl9 0 {69.5e-15 - cell_rwl}
CRWL10 rwl10 0 {69.5e-15 - cell_rwl}
CRWL11 rwl11 0 {69.5e-15 - cell_rwl}
CRWL12 rwl12 0 {69.5e-15 - cell_rwl}
CRWL13 rwl13 0 {69.5e-15 - cell_rwl}
CRWL14 rwl14 0 {69.5e-15 - cell_rwl}
CRWL15 rwl15 0 {67.0e-15 - cell_rwl}
CWWL0 wwl0 0 {34.8e-15 - cell_wwl}
CWWL1 wwl1 0 {34.8e-15 - cell_wwl}
CWWL2 wwl2 0 {34.8e-15 - cell_wwl}
CWWL3 wwl3 0 {34.8e-15 - cell_wwl}
CWWL4 wwl4 0 {34.8e-15 - cell_wwl}
CWWL5 wwl5 0 {34.8e-15 - cell_wwl}
CWWL6 wwl6 0 {34.8e-15 - cell_wwl}
CWWL7 wwl7 0 {34.8e-15 - cell_wwl}
CWWL8 wwl8 0 {34.8e-15 - cell_wwl}
CWWL9 wwl9 0 {34.8e-15 - cell_wwl}
CWWL10 wwl10 0 {34.8e-15 - cell_wwl}
CWWL11 wwl11 0 {34.8e-15 - cell_wwl}
CWWL12 wwl12 0 {34.8e-15 - cell_wwl}
CWWL13 wwl13 0 {34.8e-15 - cell_wwl}
CWWL14 wwl14 0 {34.8e-15 - cell_wwl}
CWWL15 wwl15 0 {34.8e-15 - cell_wwl}

* address wire, and the write drivers of the other data bits
CAQ0 aq0 0 7.92f
CAQ1 aq1 0 6.51f
CAQ2 aq2 0 5.11f
CAQ3 aq3 0 3.70f
CDQ0 dq0 0 1.25f
CDQ1 dq1 0 3.34f
CDQ2 dq2 0 3.34f
CDQ3 dq3 0 3.34f
CDQ4 dq4 0 3.34f
CDQ5 dq5 0 3.34f
CDQ6 dq6 0 3.34f
CDQ7 dq7 0 3.34f
CDQ8 dq8 0 3.34f
CDQ9 dq9 0 3.34f
CDQ10 dq10 0 3.34f
CDQ11 dq11 0 3.34f
CDQ12 dq12 0 3.34f
CDQ13 dq13 0 3.34f
CDQ14 dq14 0 3.34f
CDQ15 dq15 0 3.34f

* pin wiring
CPINCLK clk 0 10f
CPINA0 a0 0 10f
CPINA1 a1 0 10f
CPINA2 a2 0 10f
CPINA3 a3 0 10f
CPINWE we 0 10f
CPINRET ret 0 10f
CPINDIN0 din0 0 10f
CPINDIN1 din1 0 10f
CPINDIN2 din2 0 10f
CPINDIN3 din3 0 10f
CPINDIN4 din4 0 10f
CPINDIN5 din5 0 10f
CPINDIN6 din6 0 10f
CPINDIN7 din7 0 10f
CPINDIN8 din8 0 10f
CPINDIN9 din9 0 10f
CPINDIN10 din10 0 10f
CPINDIN11 din11 0 10f
CPINDIN12 din12 0 10f
CPINDIN13 din13 0 10f
CPINDIN14 din14 0 10f
CPINDIN15 din15 0 10f
