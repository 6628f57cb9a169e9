Coorbit row decoder testbench

.include $ROOT/cells/coorbit_ctrl.sp
.include $ROOT/cells/coorbit_decoder.sp
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam low={0.1*vdd}

* supplies, the decoder on its own
VVDD vdd 0 {vdd}
VDEC vdec 0 {vdd}

* clock, 50 MHz, rising edges at 20 ns + k x 20 ns
VCLK clk_src 0 pulse(0 {vdd} 19.9n 0.2n 0.2n 9.8n 20n)
RCLK clk_src clk 1k

* Cycles: W0 R15 W14 R1 W2 R13 W12 R3 W4 R11 W10 R5 W6 R9 W8 R7, then the same rows with
* reads and writes swapped, so every wordline rises once. Inputs change at the falling edge.
VA0 a0_src 0 pwl(0 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd} 90n {vdd} 90.2n 0 110n 0
+ 110.2n {vdd} 130n {vdd} 130.2n 0 150n 0 150.2n {vdd} 170n {vdd} 170.2n 0 190n 0 190.2n {vdd}
+ 210n {vdd} 210.2n 0 230n 0 230.2n {vdd} 250n {vdd} 250.2n 0 270n 0 270.2n {vdd} 290n {vdd}
+ 290.2n 0 310n 0 310.2n {vdd} 330n {vdd} 330.2n 0 350n 0 350.2n {vdd} 370n {vdd} 370.2n 0
+ 390n 0 390.2n {vdd} 410n {vdd} 410.2n 0 430n 0 430.2n {vdd} 450n {vdd} 450.2n 0 470n 0
+ 470.2n {vdd} 490n {vdd} 490.2n 0 510n 0 510.2n {vdd} 530n {vdd} 530.2n 0 550n 0 550.2n {vdd}
+ 570n {vdd} 570.2n 0 590n 0 590.2n {vdd} 610n {vdd} 610.2n 0 630n 0 630.2n {vdd})
VA1 a1_src 0 pwl(0 0 30n 0 30.2n {vdd} 70n {vdd} 70.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0 150n 0
+ 150.2n {vdd} 170n {vdd} 170.2n 0 190n 0 190.2n {vdd} 230n {vdd} 230.2n 0 250n 0 250.2n {vdd}
+ 270n {vdd} 270.2n 0 310n 0 310.2n {vdd} 330n {vdd} 330.2n 0 350n 0 350.2n {vdd} 390n {vdd}
+ 390.2n 0 410n 0 410.2n {vdd} 430n {vdd} 430.2n 0 470n 0 470.2n {vdd} 490n {vdd} 490.2n 0
+ 510n 0 510.2n {vdd} 550n {vdd} 550.2n 0 570n 0 570.2n {vdd} 590n {vdd} 590.2n 0 630n 0
+ 630.2n {vdd})
VA2 a2_src 0 pwl(0 0 30n 0 30.2n {vdd} 70n {vdd} 70.2n 0 110n 0 110.2n {vdd} 150n {vdd} 150.2n 0 170n 0
+ 170.2n {vdd} 190n {vdd} 190.2n 0 230n 0 230.2n {vdd} 270n {vdd} 270.2n 0 310n 0 310.2n {vdd}
+ 330n {vdd} 330.2n 0 350n 0 350.2n {vdd} 390n {vdd} 390.2n 0 430n 0 430.2n {vdd} 470n {vdd}
+ 470.2n 0 490n 0 490.2n {vdd} 510n {vdd} 510.2n 0 550n 0 550.2n {vdd} 590n {vdd} 590.2n 0
+ 630n 0 630.2n {vdd})
VA3 a3_src 0 pwl(0 0 30n 0 30.2n {vdd} 70n {vdd} 70.2n 0 110n 0 110.2n {vdd} 150n {vdd} 150.2n 0 190n 0
+ 190.2n {vdd} 230n {vdd} 230.2n 0 270n 0 270.2n {vdd} 310n {vdd} 310.2n 0 350n 0 350.2n {vdd}
+ 390n {vdd} 390.2n 0 430n 0 430.2n {vdd} 470n {vdd} 470.2n 0 510n 0 510.2n {vdd} 550n {vdd}
+ 550.2n 0 590n 0 590.2n {vdd} 630n {vdd} 630.2n 0)
VWE we_src 0 pwl(0 {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 90n 0 90.2n {vdd} 110n {vdd}
+ 110.2n 0 130n 0 130.2n {vdd} 150n {vdd} 150.2n 0 170n 0 170.2n {vdd} 190n {vdd} 190.2n 0
+ 210n 0 210.2n {vdd} 230n {vdd} 230.2n 0 250n 0 250.2n {vdd} 270n {vdd} 270.2n 0 290n 0
+ 290.2n {vdd} 310n {vdd} 310.2n 0 350n 0 350.2n {vdd} 370n {vdd} 370.2n 0 390n 0 390.2n {vdd}
+ 410n {vdd} 410.2n 0 430n 0 430.2n {vdd} 450n {vdd} 450.2n 0 470n 0 470.2n {vdd} 490n {vdd}
+ 490.2n 0 510n 0 510.2n {vdd} 530n {vdd} 530.2n 0 550n 0 550.2n {vdd} 570n {vdd} 570.2n 0
+ 590n 0 590.2n {vdd} 610n {vdd} 610.2n 0 630n 0 630.2n {vdd})
VRET ret_src 0 0
VDIN din_src 0 0
RA0 a0_src a0 1k
RA1 a1_src a1 1k
RA2 a2_src a2 1k
RA3 a3_src a3 1k
RWE we_src we 1k
RRET ret_src ret 1k
RD0 din_src din0 1k
RD1 din_src din1 1k
RD2 din_src din2 1k
RD3 din_src din3 1k
RD4 din_src din4 1k
RD5 din_src din5 1k
RD6 din_src din6 1k
RD7 din_src din7 1k
RD8 din_src din8 1k
RD9 din_src din9 1k
RD10 din_src din10 1k
RD11 din_src din11 1k
RD12 din_src din12 1k
RD13 din_src din13 1k
RD14 din_src din14 1k
RD15 din_src din15 1k

XCTRL clk a0 a1 a2 a3 we ret din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ rden wren pre_b lat vdd 0 coorbit_ctrl
+ wire_ck=9.84f wire_ckb=9.84f wire_den=19.99f wire_denb=19.99f

* probes on the decoder's RDEN, WREN and AQ0 inputs
VRDENI rden rden_dec 0
VWRENI wren wren_dec 0
VAQ0I aq0 aq0_dec 0

XDUT aq0_dec aq1 aq2 aq3 rden_dec wren_dec
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdec 0 coorbit_decoder
+ wire_p0_0=12.38f wire_p0_1=13.30f wire_p0_2=14.23f wire_p0_3=15.15f wire_p1_0=4.07f wire_p1_1=7.76f wire_p1_2=11.46f wire_p1_3=15.15f

* wordlines: 32 read-stack gates (49 fF) or 32 access gates (16 fF), and the extracted wire,
* RWL 20.0 fF on the edge rows and 22.5 fF on the inner rows, WWL 19.8 fF
CRWL0 rwl0 0 69.0f
CRWL1 rwl1 0 71.5f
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

* Rest of each enable's load: the 16 columns' gates, by the input charges that column_block
* prints at tt (write driver WREN 0.89 fF and DQ 2.09 fF, precharge 0.92 fF, sense LAT 1.03 fF),
* and the wire of the macro netlist.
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

.save v(clk) v(rden) v(wren) v(pre_b) v(lat) i(vdec) i(vrdeni) i(vwreni) i(vaq0i)
.save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
.save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
.tran 50p 660n 0 500p

.control
run
compose op values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose row values 0 15 14 1 2 13 12 3 4 11 10 5 6 9 8 7 0 15 14 1 2 13 12 3 4 11 10 5 6 9 8 7

* Measure enable to wordline delays and the end-of-read order cycle by cycle, with RWL taken
* as off at 10% of the supply. A measure that finds no edge keeps its -1 and counts as missed.
let rwl_delay_max = 0
let wwl_delay_max = 0
let preb_after_rwl_min = 1
let rwl_after_lat_min = 1
let missed = 0
let k = 0
while k < 32
  let start = (20*(k+1) - 5)*1e-9
  let r = row[k]
  if op[k] eq 1
    let wwl_delay = -1
    meas tran wwl_delay trig v(wren) val=$&half rise=1 td=$&start targ v(wwl$&r) val=$&half rise=1 td=$&start
    if wwl_delay lt 0
      let missed = missed + 1
    end
    if wwl_delay gt wwl_delay_max
      let wwl_delay_max = wwl_delay
    end
  else
    let rwl_delay = -1
    let lat_fall = -1
    let rwl_fall = -1
    let preb_fall = -1
    meas tran rwl_delay trig v(rden) val=$&half rise=1 td=$&start targ v(rwl$&r) val=$&half rise=1 td=$&start
    meas tran lat_fall when v(lat)=$&half fall=1 td=$&start
    meas tran rwl_fall when v(rwl$&r)=$&low fall=1 td=$&start
    meas tran preb_fall when v(pre_b)=$&half fall=1 td=$&start
    if (rwl_delay lt 0) or (lat_fall lt 0) or (rwl_fall lt 0) or (preb_fall lt 0)
      let missed = missed + 1
    end
    if rwl_delay gt rwl_delay_max
      let rwl_delay_max = rwl_delay
    end
    if preb_fall - rwl_fall lt preb_after_rwl_min
      let preb_after_rwl_min = preb_fall - rwl_fall
    end
    if rwl_fall - lat_fall lt rwl_after_lat_min
      let rwl_after_lat_min = rwl_fall - lat_fall
    end
  end
  let k = k + 1
end
let rden_to_rwl_ns = rwl_delay_max*1e9
let wren_to_wwl_ns = wwl_delay_max*1e9
let preb_after_rwl_ps = preb_after_rwl_min*1e12
let rwl_after_lat_ps = rwl_after_lat_min*1e12
echo "missed_edges = $&missed"
echo "rden_to_rwl_ns = $&rden_to_rwl_ns"
echo "wren_to_wwl_ns = $&wren_to_wwl_ns"
echo "preb_after_rwl_ps = $&preb_after_rwl_ps"
echo "rwl_after_lat_ps = $&rwl_after_lat_ps"

* input charge on RDEN, WREN and AQ0 over one rising edge each, row 15 read, row 0 written
meas tran q_rden integ i(vrdeni) from=39.9n to=42n
meas tran q_wren integ i(vwreni) from=19.9n to=22n
meas tran q_aq0 integ i(vaq0i) from=29.9n to=33n
let rden_cap_ff = q_rden/$&supply*1e15
let wren_cap_ff = q_wren/$&supply*1e15
let aq_cap_ff = q_aq0/$&supply*1e15
echo "rden_cap_ff = $&rden_cap_ff"
echo "wren_cap_ff = $&wren_cap_ff"
echo "aq_cap_ff = $&aq_cap_ff"

* average the decoder power over the 32 cycles, wordline loads included
meas tran decoder_avg avg i(vdec) from=10n to=650n
let power_uw = -decoder_avg*$&supply*1e6
echo "power_uw = $&power_uw"

* Take the largest level of every wordline in each cycle, from falling edge to falling edge, on
* a uniform time grid. Only RWL of a read row and WWL of a write row may rise. A selected line
* that stays below half the supply, or any other line that passes it, is a select error.
linearize v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
compose op values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose row values 0 15 14 1 2 13 12 3 4 11 10 5 6 9 8 7 0 15 14 1 2 13 12 3 4 11 10 5 6 9 8 7
let glitch = 0
let errors = 0
let k = 0
while k < 32
  let first = floor((20*(k+1) - 10)/0.05 + 0.5)
  let last = floor((20*(k+1) + 10)/0.05 + 0.5)
  let w = 0
  while w < 16
    let read_level = vecmax(v(rwl$&w)[$&first,$&last])
    let write_level = vecmax(v(wwl$&w)[$&first,$&last])
    let read_selected = (op[k] eq 0) and (row[k] eq w)
    let write_selected = (op[k] eq 1) and (row[k] eq w)
    let errors = errors + (read_selected ne (read_level gt $&half))
    let errors = errors + (write_selected ne (write_level gt $&half))
    if (read_selected eq 0) and (read_level gt glitch)
      let glitch = read_level
    end
    if (write_selected eq 0) and (write_level gt glitch)
      let glitch = write_level
    end
    let w = w + 1
  end
  let k = k + 1
end
echo "errors = $&errors"
let glitch_mv = glitch*1000
echo "glitch_mv = $&glitch_mv"
.endc

.end
