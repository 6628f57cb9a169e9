Coorbit control block testbench

.include $ROOT/cells/coorbit_ctrl.sp
.csparam half={vdd/2}
.csparam supply={vdd}

* supply
VVDD vdd 0 {vdd}

* clock, 50 MHz, rising edges at 20 ns + k x 20 ns
VCLK clk_src 0 pulse(0 {vdd} 19.9n 0.2n 0.2n 9.8n 20n)
RCLK clk_src clk 1k

* Cycles: W5, R10, W3, R12, W6 and R9 under RET, W0, then R0 W1 R1 W2 R2 W3 R3 W4.
* A, WE and DIN also change at 65 ns, inside the high phase of the W3 cycle, to check the hold.
VA0 a0_src 0 pwl(0 {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 65n {vdd} 65.2n 0 110n 0 110.2n {vdd}
+ 130n {vdd} 130.2n 0 170n 0 170.2n {vdd} 210n {vdd} 210.2n 0 250n 0 250.2n {vdd} 290n {vdd} 290.2n 0)
VA1 a1_src 0 pwl(0 0 30n 0 30.2n {vdd} 65n {vdd} 65.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0
+ 210n 0 210.2n {vdd} 290n {vdd} 290.2n 0)
VA2 a2_src 0 pwl(0 {vdd} 30n {vdd} 30.2n 0 65n 0 65.2n {vdd} 110n {vdd} 110.2n 0 290n 0 290.2n {vdd})
VA3 a3_src 0 pwl(0 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0 65n 0 65.2n {vdd} 90n {vdd} 90.2n 0
+ 110n 0 110.2n {vdd} 130n {vdd} 130.2n 0)
VWE we_src 0 pwl(0 {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 65n {vdd} 65.2n 0 90n 0 90.2n {vdd}
+ 110n {vdd} 110.2n 0 130n 0 130.2n {vdd} 150n {vdd} 150.2n 0 170n 0 170.2n {vdd} 190n {vdd} 190.2n 0
+ 210n 0 210.2n {vdd} 230n {vdd} 230.2n 0 250n 0 250.2n {vdd} 270n {vdd} 270.2n 0 290n 0 290.2n {vdd}
+ 310n {vdd} 310.2n 0)
VRET ret_src 0 pwl(0 0 90n 0 90.2n {vdd} 130n {vdd} 130.2n 0)
RA0 a0_src a0 1k
RA1 a1_src a1 1k
RA2 a2_src a2 1k
RA3 a3_src a3 1k
RWE we_src we 1k
RRET ret_src ret 1k

* data, 0x5555 while din_even is high, 0xAAAA while it is low
VDE din_even 0 pwl(0 {vdd} 30n {vdd} 30.2n 0 65n 0 65.2n {vdd} 90n {vdd} 90.2n 0 130n 0 130.2n {vdd}
+ 170n {vdd} 170.2n 0 210n 0 210.2n {vdd} 250n {vdd} 250.2n 0 290n 0 290.2n {vdd})
VDO din_odd 0 pwl(0 0 30n 0 30.2n {vdd} 65n {vdd} 65.2n 0 90n 0 90.2n {vdd} 130n {vdd} 130.2n 0
+ 170n 0 170.2n {vdd} 210n {vdd} 210.2n 0 250n 0 250.2n {vdd} 290n {vdd} 290.2n 0)
RD0 din_even din0 1k
RD1 din_odd din1 1k
RD2 din_even din2 1k
RD3 din_odd din3 1k
RD4 din_even din4 1k
RD5 din_odd din5 1k
RD6 din_even din6 1k
RD7 din_odd din7 1k
RD8 din_even din8 1k
RD9 din_odd din9 1k
RD10 din_even din10 1k
RD11 din_odd din11 1k
RD12 din_even din12 1k
RD13 din_odd din13 1k
RD14 din_even din14 1k
RD15 din_odd din15 1k

XDUT clk a0 a1 a2 a3 we ret din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ rden wren pre_b lat vdd 0 coorbit_ctrl
+ wire_ck=9.84f wire_ckb=9.84f wire_den=19.99f wire_denb=19.99f

* Load each output with the gates it drives and the wire of the macro netlist. The gates are
* the input charges that decoder_block and column_block print at tt: RDEN 27.3 fF, WREN 15.2 fF
* and AQ 3.0 fF of decoder, and in each of the 16 columns 0.89 fF of write driver on WREN,
* 2.09 fF on DQ, 0.92 fF of precharge on PRE_B and 1.03 fF of sense stage on LAT.
CRDEN rden 0 42.46f
CWREN wren 0 64.62f
CPREB pre_b 0 34.71f
CLAT lat 0 36.47f
CAQ0 aq0 0 10.96f
CAQ1 aq1 0 9.55f
CAQ2 aq2 0 8.15f
CAQ3 aq3 0 6.74f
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

.save v(clk) v(rden) v(wren) v(pre_b) v(lat) v(xdut.acc) i(vvdd)
.save v(aq0) v(aq1) v(aq2) v(aq3) v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7)
.save v(dq8) v(dq9) v(dq10) v(dq11) v(dq12) v(dq13) v(dq14) v(dq15)
.save v(xdut.tx) v(xdut.tm)
.tran 50p 330n 0 500p

.control
run

* measure the access pulse and the read enables in the R10 cycle at 40 ns
meas tran t_clk when v(clk)=$&half rise=2
meas tran acc_rise when v(xdut.acc)=$&half rise=1 from=35n
meas tran acc_fall when v(xdut.acc)=$&half fall=1 from=35n
meas tran t_rden_rise when v(rden)=$&half rise=1 from=35n
meas tran t_preb_rise when v(pre_b)=$&half rise=1 from=35n
meas tran t_lat_fall when v(lat)=$&half fall=1 from=35n
meas tran t_rden_fall when v(rden)=$&half fall=1 from=35n
meas tran t_preb_fall when v(pre_b)=$&half fall=1 from=35n
let acc_width_ns = (acc_fall - acc_rise)*1e9
let clk_to_rden_ns = (t_rden_rise - t_clk)*1e9
let preb_ahead_ps = (t_rden_rise - t_preb_rise)*1e12
let lat_fall_ns = (t_lat_fall - t_clk)*1e9
let rden_fall_ns = (t_rden_fall - t_clk)*1e9
let preb_fall_ns = (t_preb_fall - t_clk)*1e9
let gap_lat_rden_ps = (t_rden_fall - t_lat_fall)*1e12
let gap_rden_preb_ps = (t_preb_fall - t_rden_fall)*1e12
let order_ok = (gap_lat_rden_ps gt 20) * (gap_rden_preb_ps gt 20) * (preb_ahead_ps ge 0)
echo "acc_width_ns = $&acc_width_ns"
echo "clk_to_rden_ns = $&clk_to_rden_ns"
echo "preb_ahead_ps = $&preb_ahead_ps"
echo "lat_fall_ns = $&lat_fall_ns"
echo "rden_fall_ns = $&rden_fall_ns"
echo "preb_fall_ns = $&preb_fall_ns"
echo "gap_lat_rden_ps = $&gap_lat_rden_ps"
echo "gap_rden_preb_ps = $&gap_rden_preb_ps"
echo "order_ok = $&order_ok"

* measure the W3 write pulse, whose WE input falls inside it
meas tran wren_rise when v(wren)=$&half rise=1 from=55n
meas tran wren_fall when v(wren)=$&half fall=1 from=55n
let wren_width_ns = (wren_fall - wren_rise)*1e9
echo "wren_width_ns = $&wren_width_ns"

* check the enables of the other operation: RDEN, PRE_B and LAT in W3, WREN in R10
meas tran write_rden max v(rden) from=50n to=70n
meas tran write_preb max v(pre_b) from=50n to=70n
meas tran write_lat max v(lat) from=50n to=70n
meas tran read_wren max v(wren) from=30n to=50n
let other_levels = vector(4)
let other_levels[0] = write_rden
let other_levels[1] = write_preb
let other_levels[2] = write_lat
let other_levels[3] = read_wren
let other_enable_mv = 1000*vecmax(other_levels)
echo "other_enable_mv = $&other_enable_mv"

* check that RET, high from 90 ns to 130 ns over a write and a read, holds the enables low
meas tran ret_rden max v(rden) from=90n to=130n
meas tran ret_wren max v(wren) from=90n to=130n
meas tran ret_lat max v(lat) from=90n to=130n
meas tran ret_preb max v(pre_b) from=90n to=130n
let ret_levels = vector(4)
let ret_levels[0] = ret_rden
let ret_levels[1] = ret_wren
let ret_levels[2] = ret_lat
let ret_levels[3] = ret_preb
let ret_max_mv = 1000*vecmax(ret_levels)
echo "ret_max_mv = $&ret_max_mv"

* timer nodes past their rails, over every cycle
meas tran tx_peak max v(xdut.tx) from=10n to=330n
meas tran tm_low min v(xdut.tm) from=10n to=330n
let tx_over_mv = 1000*(tx_peak - $&supply)
let tm_under_mv = -1000*tm_low
echo "tx_over_mv = $&tx_over_mv"
echo "tm_under_mv = $&tm_under_mv"

* average the power over four reads and four writes, loads included
meas tran supply_avg avg i(vvdd) from=149n to=309n
let power_uw = -supply_avg*$&supply*1e6
echo "power_uw = $&power_uw"

* check the latched data and address at five points (time, 0x5555 or 0xAAAA, address) on
* a uniform time grid, so that no measure is printed for each bit
linearize v(dq0) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7) v(dq8) v(dq9) v(dq10) v(dq11) v(dq12) v(dq13) v(dq14) v(dq15) v(aq0) v(aq1) v(aq2) v(aq3)
let check_time = vector(5)
let check_time[0] = 45e-9
let check_time[1] = 69.5e-9
let check_time[2] = 85e-9
let check_time[3] = 105e-9
let check_time[4] = 145e-9
let check_aaaa = vector(5)
let check_aaaa[0] = 0
let check_aaaa[1] = 1
let check_aaaa[2] = 1
let check_aaaa[3] = 1
let check_aaaa[4] = 0
let check_addr = vector(5)
let check_addr[0] = 10
let check_addr[1] = 3
let check_addr[2] = 12
let check_addr[3] = 6
let check_addr[4] = 0
let hold_errors = 0
let k = 0
while k < 5
  let idx = floor(check_time[k]/50e-12 + 0.5)
  let j = 0
  while j < 16
    let want = abs(1 - (j - 2*floor(j/2)) - check_aaaa[k])
    let got = v(dq$&j)[idx] gt $&half
    if got ne want
      echo "hold miss: DQ$&j at check $&k"
      let hold_errors = hold_errors + 1
    end
    let j = j + 1
  end
  let j = 0
  while j < 4
    let want = floor(check_addr[k]/(2^j)) - 2*floor(check_addr[k]/(2^(j+1)))
    let got = v(aq$&j)[idx] gt $&half
    if got ne want
      echo "hold miss: AQ$&j at check $&k"
      let hold_errors = hold_errors + 1
    end
    let j = j + 1
  end
  let k = k + 1
end
echo "hold_errors = $&hold_errors"
.endc

.end
