Coorbit pin capacitance testbench

.include $ROOT/cells/coorbit_ctrl.sp
.include $ROOT/cells/coorbit_decoder.sp
.include $ROOT/cells/coorbit_array.sp
.include $ROOT/cells/coorbit_macro.sp
.csparam supply={vdd}

* supplies
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdd}

* Drive each input straight from its own source, with no resistance or pin wiring, so that
* the source carries the pin's charge alone. CLK stays low, so the input latches are open,
* and every other input rests at VSS. One pin at a time rises in 0.2 ns, every 4 ns, and
* falls 2 ns later. WE stays high once it has risen, so the DIN pins are measured with their
* latches open. CLK comes last, and its edge starts a write.
VA0 a0 0 pwl(0 0 3.9n 0 4.1n {vdd} 5.9n {vdd} 6.1n 0)
VA1 a1 0 pwl(0 0 7.9n 0 8.1n {vdd} 9.9n {vdd} 10.1n 0)
VA2 a2 0 pwl(0 0 11.9n 0 12.1n {vdd} 13.9n {vdd} 14.1n 0)
VA3 a3 0 pwl(0 0 15.9n 0 16.1n {vdd} 17.9n {vdd} 18.1n 0)
VRET ret 0 pwl(0 0 19.9n 0 20.1n {vdd} 21.9n {vdd} 22.1n 0)
VWE we 0 pwl(0 0 23.9n 0 24.1n {vdd})
VDIN0 din0 0 pwl(0 0 27.9n 0 28.1n {vdd} 29.9n {vdd} 30.1n 0)
VDIN1 din1 0 pwl(0 0 31.9n 0 32.1n {vdd} 33.9n {vdd} 34.1n 0)
VDIN2 din2 0 pwl(0 0 35.9n 0 36.1n {vdd} 37.9n {vdd} 38.1n 0)
VDIN3 din3 0 pwl(0 0 39.9n 0 40.1n {vdd} 41.9n {vdd} 42.1n 0)
VDIN4 din4 0 pwl(0 0 43.9n 0 44.1n {vdd} 45.9n {vdd} 46.1n 0)
VDIN5 din5 0 pwl(0 0 47.9n 0 48.1n {vdd} 49.9n {vdd} 50.1n 0)
VDIN6 din6 0 pwl(0 0 51.9n 0 52.1n {vdd} 53.9n {vdd} 54.1n 0)
VDIN7 din7 0 pwl(0 0 55.9n 0 56.1n {vdd} 57.9n {vdd} 58.1n 0)
VDIN8 din8 0 pwl(0 0 59.9n 0 60.1n {vdd} 61.9n {vdd} 62.1n 0)
VDIN9 din9 0 pwl(0 0 63.9n 0 64.1n {vdd} 65.9n {vdd} 66.1n 0)
VDIN10 din10 0 pwl(0 0 67.9n 0 68.1n {vdd} 69.9n {vdd} 70.1n 0)
VDIN11 din11 0 pwl(0 0 71.9n 0 72.1n {vdd} 73.9n {vdd} 74.1n 0)
VDIN12 din12 0 pwl(0 0 75.9n 0 76.1n {vdd} 77.9n {vdd} 78.1n 0)
VDIN13 din13 0 pwl(0 0 79.9n 0 80.1n {vdd} 81.9n {vdd} 82.1n 0)
VDIN14 din14 0 pwl(0 0 83.9n 0 84.1n {vdd} 85.9n {vdd} 86.1n 0)
VDIN15 din15 0 pwl(0 0 87.9n 0 88.1n {vdd} 89.9n {vdd} 90.1n 0)
VCLK clk 0 pwl(0 0 91.9n 0 92.1n {vdd})

XDUT clk a0 a1 a2 a3 we ret din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10
+ dout11 dout12 dout13 dout14 dout15 vdd vdda 0 coorbit_macro

* datasheet output load
CDOUT0 dout0 0 20f
CDOUT1 dout1 0 20f
CDOUT2 dout2 0 20f
CDOUT3 dout3 0 20f
CDOUT4 dout4 0 20f
CDOUT5 dout5 0 20f
CDOUT6 dout6 0 20f
CDOUT7 dout7 0 20f
CDOUT8 dout8 0 20f
CDOUT9 dout9 0 20f
CDOUT10 dout10 0 20f
CDOUT11 dout11 0 20f
CDOUT12 dout12 0 20f
CDOUT13 dout13 0 20f
CDOUT14 dout14 0 20f
CDOUT15 dout15 0 20f

.save i(va0) i(va1) i(va2) i(va3) i(vret) i(vwe) i(vdin0) i(vdin1) i(vdin2) i(vdin3) i(vdin4) i(vdin5) i(vdin6) i(vdin7) i(vdin8) i(vdin9) i(vdin10) i(vdin11) i(vdin12) i(vdin13) i(vdin14) i(vdin15) i(vclk)
.tran 10p 94n 0 100p

.control
run

* stop if the transient ended before the last window, since a cut window integrates short
let t_end = time[length(time) - 1]
if t_end lt 93.99n
  echo "Error: the transient stopped at $&t_end s, before the last pin"
  quit 1
end

* Integrate each source's current from 0.5 ns before its rising edge to 1.7 ns after it, and
* take off the steady current at each end (gate leakage) on its side of the edge.
meas tran q_a0 integ i(va0) from=3.5n to=5.7n
meas tran i0_a0 find i(va0) at=3.5n
meas tran i1_a0 find i(va0) at=5.7n
let cin_a0_ff = -(q_a0 - i0_a0*0.5n - i1_a0*1.7n)/$&supply*1e15
meas tran q_a1 integ i(va1) from=7.5n to=9.7n
meas tran i0_a1 find i(va1) at=7.5n
meas tran i1_a1 find i(va1) at=9.7n
let cin_a1_ff = -(q_a1 - i0_a1*0.5n - i1_a1*1.7n)/$&supply*1e15
meas tran q_a2 integ i(va2) from=11.5n to=13.7n
meas tran i0_a2 find i(va2) at=11.5n
meas tran i1_a2 find i(va2) at=13.7n
let cin_a2_ff = -(q_a2 - i0_a2*0.5n - i1_a2*1.7n)/$&supply*1e15
meas tran q_a3 integ i(va3) from=15.5n to=17.7n
meas tran i0_a3 find i(va3) at=15.5n
meas tran i1_a3 find i(va3) at=17.7n
let cin_a3_ff = -(q_a3 - i0_a3*0.5n - i1_a3*1.7n)/$&supply*1e15
meas tran q_ret integ i(vret) from=19.5n to=21.7n
meas tran i0_ret find i(vret) at=19.5n
meas tran i1_ret find i(vret) at=21.7n
let cin_ret_ff = -(q_ret - i0_ret*0.5n - i1_ret*1.7n)/$&supply*1e15
meas tran q_we integ i(vwe) from=23.5n to=25.7n
meas tran i0_we find i(vwe) at=23.5n
meas tran i1_we find i(vwe) at=25.7n
let cin_we_ff = -(q_we - i0_we*0.5n - i1_we*1.7n)/$&supply*1e15
meas tran q_din0 integ i(vdin0) from=27.5n to=29.7n
meas tran i0_din0 find i(vdin0) at=27.5n
meas tran i1_din0 find i(vdin0) at=29.7n
let cin_din0_ff = -(q_din0 - i0_din0*0.5n - i1_din0*1.7n)/$&supply*1e15
meas tran q_din1 integ i(vdin1) from=31.5n to=33.7n
meas tran i0_din1 find i(vdin1) at=31.5n
meas tran i1_din1 find i(vdin1) at=33.7n
let cin_din1_ff = -(q_din1 - i0_din1*0.5n - i1_din1*1.7n)/$&supply*1e15
meas tran q_din2 integ i(vdin2) from=35.5n to=37.7n
meas tran i0_din2 find i(vdin2) at=35.5n
meas tran i1_din2 find i(vdin2) at=37.7n
let cin_din2_ff = -(q_din2 - i0_din2*0.5n - i1_din2*1.7n)/$&supply*1e15
meas tran q_din3 integ i(vdin3) from=39.5n to=41.7n
meas tran i0_din3 find i(vdin3) at=39.5n
meas tran i1_din3 find i(vdin3) at=41.7n
let cin_din3_ff = -(q_din3 - i0_din3*0.5n - i1_din3*1.7n)/$&supply*1e15
meas tran q_din4 integ i(vdin4) from=43.5n to=45.7n
meas tran i0_din4 find i(vdin4) at=43.5n
meas tran i1_din4 find i(vdin4) at=45.7n
let cin_din4_ff = -(q_din4 - i0_din4*0.5n - i1_din4*1.7n)/$&supply*1e15
meas tran q_din5 integ i(vdin5) from=47.5n to=49.7n
meas tran i0_din5 find i(vdin5) at=47.5n
meas tran i1_din5 find i(vdin5) at=49.7n
let cin_din5_ff = -(q_din5 - i0_din5*0.5n - i1_din5*1.7n)/$&supply*1e15
meas tran q_din6 integ i(vdin6) from=51.5n to=53.7n
meas tran i0_din6 find i(vdin6) at=51.5n
meas tran i1_din6 find i(vdin6) at=53.7n
let cin_din6_ff = -(q_din6 - i0_din6*0.5n - i1_din6*1.7n)/$&supply*1e15
meas tran q_din7 integ i(vdin7) from=55.5n to=57.7n
meas tran i0_din7 find i(vdin7) at=55.5n
meas tran i1_din7 find i(vdin7) at=57.7n
let cin_din7_ff = -(q_din7 - i0_din7*0.5n - i1_din7*1.7n)/$&supply*1e15
meas tran q_din8 integ i(vdin8) from=59.5n to=61.7n
meas tran i0_din8 find i(vdin8) at=59.5n
meas tran i1_din8 find i(vdin8) at=61.7n
let cin_din8_ff = -(q_din8 - i0_din8*0.5n - i1_din8*1.7n)/$&supply*1e15
meas tran q_din9 integ i(vdin9) from=63.5n to=65.7n
meas tran i0_din9 find i(vdin9) at=63.5n
meas tran i1_din9 find i(vdin9) at=65.7n
let cin_din9_ff = -(q_din9 - i0_din9*0.5n - i1_din9*1.7n)/$&supply*1e15
meas tran q_din10 integ i(vdin10) from=67.5n to=69.7n
meas tran i0_din10 find i(vdin10) at=67.5n
meas tran i1_din10 find i(vdin10) at=69.7n
let cin_din10_ff = -(q_din10 - i0_din10*0.5n - i1_din10*1.7n)/$&supply*1e15
meas tran q_din11 integ i(vdin11) from=71.5n to=73.7n
meas tran i0_din11 find i(vdin11) at=71.5n
meas tran i1_din11 find i(vdin11) at=73.7n
let cin_din11_ff = -(q_din11 - i0_din11*0.5n - i1_din11*1.7n)/$&supply*1e15
meas tran q_din12 integ i(vdin12) from=75.5n to=77.7n
meas tran i0_din12 find i(vdin12) at=75.5n
meas tran i1_din12 find i(vdin12) at=77.7n
let cin_din12_ff = -(q_din12 - i0_din12*0.5n - i1_din12*1.7n)/$&supply*1e15
meas tran q_din13 integ i(vdin13) from=79.5n to=81.7n
meas tran i0_din13 find i(vdin13) at=79.5n
meas tran i1_din13 find i(vdin13) at=81.7n
let cin_din13_ff = -(q_din13 - i0_din13*0.5n - i1_din13*1.7n)/$&supply*1e15
meas tran q_din14 integ i(vdin14) from=83.5n to=85.7n
meas tran i0_din14 find i(vdin14) at=83.5n
meas tran i1_din14 find i(vdin14) at=85.7n
let cin_din14_ff = -(q_din14 - i0_din14*0.5n - i1_din14*1.7n)/$&supply*1e15
meas tran q_din15 integ i(vdin15) from=87.5n to=89.7n
meas tran i0_din15 find i(vdin15) at=87.5n
meas tran i1_din15 find i(vdin15) at=89.7n
let cin_din15_ff = -(q_din15 - i0_din15*0.5n - i1_din15*1.7n)/$&supply*1e15
meas tran q_clk integ i(vclk) from=91.5n to=93.7n
meas tran i0_clk find i(vclk) at=91.5n
meas tran i1_clk find i(vclk) at=93.7n
let cin_clk_ff = -(q_clk - i0_clk*0.5n - i1_clk*1.7n)/$&supply*1e15

* print each pin and the largest
echo "cin_a0_ff = $&cin_a0_ff"
echo "cin_a1_ff = $&cin_a1_ff"
echo "cin_a2_ff = $&cin_a2_ff"
echo "cin_a3_ff = $&cin_a3_ff"
echo "cin_ret_ff = $&cin_ret_ff"
echo "cin_we_ff = $&cin_we_ff"
echo "cin_din0_ff = $&cin_din0_ff"
echo "cin_din1_ff = $&cin_din1_ff"
echo "cin_din2_ff = $&cin_din2_ff"
echo "cin_din3_ff = $&cin_din3_ff"
echo "cin_din4_ff = $&cin_din4_ff"
echo "cin_din5_ff = $&cin_din5_ff"
echo "cin_din6_ff = $&cin_din6_ff"
echo "cin_din7_ff = $&cin_din7_ff"
echo "cin_din8_ff = $&cin_din8_ff"
echo "cin_din9_ff = $&cin_din9_ff"
echo "cin_din10_ff = $&cin_din10_ff"
echo "cin_din11_ff = $&cin_din11_ff"
echo "cin_din12_ff = $&cin_din12_ff"
echo "cin_din13_ff = $&cin_din13_ff"
echo "cin_din14_ff = $&cin_din14_ff"
echo "cin_din15_ff = $&cin_din15_ff"
echo "cin_clk_ff = $&cin_clk_ff"
compose cin values $&cin_a0_ff $&cin_a1_ff $&cin_a2_ff $&cin_a3_ff $&cin_ret_ff $&cin_we_ff $&cin_din0_ff $&cin_din1_ff $&cin_din2_ff $&cin_din3_ff $&cin_din4_ff $&cin_din5_ff $&cin_din6_ff $&cin_din7_ff $&cin_din8_ff $&cin_din9_ff $&cin_din10_ff $&cin_din11_ff $&cin_din12_ff $&cin_din13_ff $&cin_din14_ff $&cin_din15_ff $&cin_clk_ff
let cin_max_ff = vecmax(cin)
echo "cin_max_ff = $&cin_max_ff"
.endc

.end
