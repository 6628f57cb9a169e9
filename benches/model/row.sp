Coorbit row read testbench

.include $ROOT/cells/coorbit_ctrl.sp
.include $ROOT/cells/coorbit_decoder.sp
.csparam half={vdd/2}

* supply
VVDD vdd 0 {vdd}

* clock with the macro benches' pin wiring, one rising edge at 5 ns
VCLK clk_src 0 pulse(0 {vdd} 4.9n 0.2n 0.2n 9.8n 20n)
RCLK clk_src clk 1k
CPINCLK clk 0 10f

* inputs held for a read of word 1
VHIGH high 0 {vdd}
VLOW low 0 0
RA0 high a0 1k
RA1 low a1 1k
RA2 low a2 1k
RA3 low a3 1k
RWE low we 1k
RRET low ret 1k
RD0 low din0 1k
RD1 low din1 1k
RD2 low din2 1k
RD3 low din3 1k
RD4 low din4 1k
RD5 low din5 1k
RD6 low din6 1k
RD7 low din7 1k
RD8 low din8 1k
RD9 low din9 1k
RD10 low din10 1k
RD11 low din11 1k
RD12 low din12 1k
RD13 low din13 1k
RD14 low din14 1k
RD15 low din15 1k

XCTRL clk a0 a1 a2 a3 we ret din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ rden wren pre_b lat vdd 0 coorbit_ctrl
+ wire_ck=9.84f wire_ckb=9.84f wire_den=19.99f wire_denb=19.99f

XDEC aq0 aq1 aq2 aq3 rden wren
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd 0 coorbit_decoder
+ wire_p0_0=12.38f wire_p0_1=13.30f wire_p0_2=14.23f wire_p0_3=15.15f wire_p1_0=4.07f wire_p1_1=7.76f wire_p1_2=11.46f wire_p1_3=15.15f

* Row 1 is loaded by its 16 cells, each storing 1 with its read bitline precharged, as in a
* read of 0xFFFF. The stacks' gate charge depends on their drains and sources, and a lumped
* 49 fF for the 32 gates slowed the wordline's rise by about 40%. The extracted cells carry
* 20.2 fF of the row's wire and the drawn array 22.5 fF, so 2.3 fF is added.
VRBL rbl 0 {vdd}
XCELL0 low rwl1 low low rbl vdd 0 coorbit_cell
XCELL1 low rwl1 low low rbl vdd 0 coorbit_cell
XCELL2 low rwl1 low low rbl vdd 0 coorbit_cell
XCELL3 low rwl1 low low rbl vdd 0 coorbit_cell
XCELL4 low rwl1 low low rbl vdd 0 coorbit_cell
XCELL5 low rwl1 low low rbl vdd 0 coorbit_cell
XCELL6 low rwl1 low low rbl vdd 0 coorbit_cell
XCELL7 low rwl1 low low rbl vdd 0 coorbit_cell
XCELL8 low rwl1 low low rbl vdd 0 coorbit_cell
XCELL9 low rwl1 low low rbl vdd 0 coorbit_cell
XCELL10 low rwl1 low low rbl vdd 0 coorbit_cell
XCELL11 low rwl1 low low rbl vdd 0 coorbit_cell
XCELL12 low rwl1 low low rbl vdd 0 coorbit_cell
XCELL13 low rwl1 low low rbl vdd 0 coorbit_cell
XCELL14 low rwl1 low low rbl vdd 0 coorbit_cell
XCELL15 low rwl1 low low rbl vdd 0 coorbit_cell
BPRESET0_Q xcell0.q 0 I = 1m * (v(xcell0.q) - {vdd}) * max(0, 1 - time / 100p)
BPRESET0_QB xcell0.qb 0 I = 1m * v(xcell0.qb) * max(0, 1 - time / 100p)
BPRESET1_Q xcell1.q 0 I = 1m * (v(xcell1.q) - {vdd}) * max(0, 1 - time / 100p)
BPRESET1_QB xcell1.qb 0 I = 1m * v(xcell1.qb) * max(0, 1 - time / 100p)
BPRESET2_Q xcell2.q 0 I = 1m * (v(xcell2.q) - {vdd}) * max(0, 1 - time / 100p)
BPRESET2_QB xcell2.qb 0 I = 1m * v(xcell2.qb) * max(0, 1 - time / 100p)
BPRESET3_Q xcell3.q 0 I = 1m * (v(xcell3.q) - {vdd}) * max(0, 1 - time / 100p)
BPRESET3_QB xcell3.qb 0 I = 1m * v(xcell3.qb) * max(0, 1 - time / 100p)
BPRESET4_Q xcell4.q 0 I = 1m * (v(xcell4.q) - {vdd}) * max(0, 1 - time / 100p)
BPRESET4_QB xcell4.qb 0 I = 1m * v(xcell4.qb) * max(0, 1 - time / 100p)
BPRESET5_Q xcell5.q 0 I = 1m * (v(xcell5.q) - {vdd}) * max(0, 1 - time / 100p)
BPRESET5_QB xcell5.qb 0 I = 1m * v(xcell5.qb) * max(0, 1 - time / 100p)
BPRESET6_Q xcell6.q 0 I = 1m * (v(xcell6.q) - {vdd}) * max(0, 1 - time / 100p)
BPRESET6_QB xcell6.qb 0 I = 1m * v(xcell6.qb) * max(0, 1 - time / 100p)
BPRESET7_Q xcell7.q 0 I = 1m * (v(xcell7.q) - {vdd}) * max(0, 1 - time / 100p)
BPRESET7_QB xcell7.qb 0 I = 1m * v(xcell7.qb) * max(0, 1 - time / 100p)
BPRESET8_Q xcell8.q 0 I = 1m * (v(xcell8.q) - {vdd}) * max(0, 1 - time / 100p)
BPRESET8_QB xcell8.qb 0 I = 1m * v(xcell8.qb) * max(0, 1 - time / 100p)
BPRESET9_Q xcell9.q 0 I = 1m * (v(xcell9.q) - {vdd}) * max(0, 1 - time / 100p)
BPRESET9_QB xcell9.qb 0 I = 1m * v(xcell9.qb) * max(0, 1 - time / 100p)
BPRESET10_Q xcell10.q 0 I = 1m * (v(xcell10.q) - {vdd}) * max(0, 1 - time / 100p)
BPRESET10_QB xcell10.qb 0 I = 1m * v(xcell10.qb) * max(0, 1 - time / 100p)
BPRESET11_Q xcell11.q 0 I = 1m * (v(xcell11.q) - {vdd}) * max(0, 1 - time / 100p)
BPRESET11_QB xcell11.qb 0 I = 1m * v(xcell11.qb) * max(0, 1 - time / 100p)
BPRESET12_Q xcell12.q 0 I = 1m * (v(xcell12.q) - {vdd}) * max(0, 1 - time / 100p)
BPRESET12_QB xcell12.qb 0 I = 1m * v(xcell12.qb) * max(0, 1 - time / 100p)
BPRESET13_Q xcell13.q 0 I = 1m * (v(xcell13.q) - {vdd}) * max(0, 1 - time / 100p)
BPRESET13_QB xcell13.qb 0 I = 1m * v(xcell13.qb) * max(0, 1 - time / 100p)
BPRESET14_Q xcell14.q 0 I = 1m * (v(xcell14.q) - {vdd}) * max(0, 1 - time / 100p)
BPRESET14_QB xcell14.qb 0 I = 1m * v(xcell14.qb) * max(0, 1 - time / 100p)
BPRESET15_Q xcell15.q 0 I = 1m * (v(xcell15.q) - {vdd}) * max(0, 1 - time / 100p)
BPRESET15_QB xcell15.qb 0 I = 1m * v(xcell15.qb) * max(0, 1 - time / 100p)
CRWL1 rwl1 0 2.3f

* other wordlines: 32 read-stack gates (49 fF) or 32 access gates (16 fF), and the extracted wire,
* RWL 20.0 fF on the edge rows and 22.5 fF on the inner rows, WWL 19.8 fF
CRWL0 rwl0 0 69.0f
CRWL2 rwl2 0 71.5f
CRWL3 rwl3 0 71.5f
CRWL4 rwl4 0 71.5f
CRWL5 rwl5 0 71.5f
CRWL6 rwl6 0 71.5f
CRWL7 rwl7 0 71.5f
CRWL8 rwl8 0 71.5f
CRWL9 rwl9 0 71.5f
CRWL10 rwl10 0 71.5f
CRWL11 rwl11 0 71.5f
CRWL12 rwl12 0 71.5f
CRWL13 rwl13 0 71.5f
CRWL14 rwl14 0 71.5f
CRWL15 rwl15 0 69.0f
CWWL0 wwl0 0 35.8f
CWWL1 wwl1 0 35.8f
CWWL2 wwl2 0 35.8f
CWWL3 wwl3 0 35.8f
CWWL4 wwl4 0 35.8f
CWWL5 wwl5 0 35.8f
CWWL6 wwl6 0 35.8f
CWWL7 wwl7 0 35.8f
CWWL8 wwl8 0 35.8f
CWWL9 wwl9 0 35.8f
CWWL10 wwl10 0 35.8f
CWWL11 wwl11 0 35.8f
CWWL12 wwl12 0 35.8f
CWWL13 wwl13 0 35.8f
CWWL14 wwl14 0 35.8f
CWWL15 wwl15 0 35.8f

* rest of each enable's load: the 16 columns' gates and the wire of the macro netlist
CRDEN rden 0 15.15f
CWREN wren 0 49.38f
CPREB pre_b 0 34.71f
CLAT lat 0 36.47f
CAQ0 aq0 0 7.92f
CAQ1 aq1 0 6.51f
CAQ2 aq2 0 5.11f
CAQ3 aq3 0 3.70f
CDQ0 dq0 0 3.34f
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

.save v(clk) v(rwl1) v(rwl0) v(rden)
.tran 10p 9n 0 1u

.control
run

* clock edge to the selected wordline at half supply
let t_clk = -1
let t_rwl = -1
let other_max = 1
meas tran t_clk when v(clk)=$&half rise=1
meas tran t_rwl when v(rwl1)=$&half rise=1
meas tran other_max max v(rwl0) from=4n to=9n
let row_ns = (t_rwl - t_clk)*1e9
let other_rwl_mv = other_max*1000
echo "row_ns = $&row_ns"
echo "other_rwl_mv = $&other_rwl_mv"

* selected wordline from the clock edge on, for the wordline's rise term
set wr_singlescale
set wr_vecnames
wrdata row.dat v(clk) v(rwl1)
.endc

.end
