* Coorbit control timing circuit

* supplies
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdd}

* control block and decoder
XDUT clk a0 a1 a2 a3 we ret din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13
+ din14 din15 aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ rden wren pre_b lat vdd 0 coorbit_ctrl
XDEC aq0 aq1 aq2 aq3 rden wren rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12
+ rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14
+ wwl15 vdd 0 coorbit_decoder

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

* bitline wire, as in the column bench
CRBL rbl 0 8f
CWBL wbl 0 8f
CWBLB wblb 0 8f

* The other 15 columns and the wire are capacitors, sized so that each line carries the
* total of the control block bench: RDEN 40 fF, WREN 46 fF, PRE_B 30 fF and LAT 50 fF, less
* the decoder and column modelled here, and 55 fF on each RWL and 22 fF on each WWL.
CRDEN rden 0 3f
CWREN wren 0 24f
CPREB pre_b 0 29f
CLAT lat 0 47f
CRWL0 rwl0 0 53f
CRWL1 rwl1 0 53f
CRWL2 rwl2 0 53f
CRWL3 rwl3 0 53f
CRWL4 rwl4 0 53f
CRWL5 rwl5 0 53f
CRWL6 rwl6 0 53f
CRWL7 rwl7 0 53f
CRWL8 rwl8 0 53f
CRWL9 rwl9 0 53f
CRWL10 rwl10 0 53f
CRWL11 rwl11 0 53f
CRWL12 rwl12 0 53f
CRWL13 rwl13 0 53f
CRWL14 rwl14 0 53f
CRWL15 rwl15 0 53f
CWWL0 wwl0 0 21f
CWWL1 wwl1 0 21f
CWWL2 wwl2 0 21f
CWWL3 wwl3 0 21f
CWWL4 wwl4 0 21f
CWWL5 wwl5 0 21f
CWWL6 wwl6 0 21f
CWWL7 wwl7 0 21f
CWWL8 wwl8 0 21f
CWWL9 wwl9 0 21f
CWWL10 wwl10 0 21f
CWWL11 wwl11 0 21f
CWWL12 wwl12 0 21f
CWWL13 wwl13 0 21f
CWWL14 wwl14 0 21f
CWWL15 wwl15 0 21f

* address wire, and the write drivers of the other data bits
CAQ0 aq0 0 1f
CAQ1 aq1 0 1f
CAQ2 aq2 0 1f
CAQ3 aq3 0 1f
CDQ0 dq0 0 3f
CDQ1 dq1 0 6f
CDQ2 dq2 0 6f
CDQ3 dq3 0 6f
CDQ4 dq4 0 6f
CDQ5 dq5 0 6f
CDQ6 dq6 0 6f
CDQ7 dq7 0 6f
CDQ8 dq8 0 6f
CDQ9 dq9 0 6f
CDQ10 dq10 0 6f
CDQ11 dq11 0 6f
CDQ12 dq12 0 6f
CDQ13 dq13 0 6f
CDQ14 dq14 0 6f
CDQ15 dq15 0 6f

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
