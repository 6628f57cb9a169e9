* Coorbit March C- self-test on the transistor macro

.include $ROOT/cells/coorbit_ctrl.sp
.include $ROOT/cells/coorbit_decoder.sp
.include $ROOT/cells/coorbit_array.sp
.include $ROOT/cells/coorbit_macro.sp

* One background takes 161 cycles from the start edge to done, so 170 cycles cover reset,
* start and the whole run. A shorter run is asked for with --at cycles=N.
.param cycles=170
.csparam tstop={cycles*20n}
.csparam vhalf={vdd/2}
.csparam vhigh={0.9*vdd}
.csparam vlow={0.1*vdd}

* supplies
VVDD vdd 0 {vdd}
VVDDA vdda 0 {vdd}

* clock, 50 MHz, 1 kOhm source impedance and pin wiring
VCLK clk_src 0 pulse(0 {vdd} 19.9n 0.2n 0.2n 9.8n 20n)
RCLK clk_src clk 1k
CPINCLK clk 0 10f

* reset pulse, and start held over the falling edge at 50 ns only
VRST rst_src 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 25n 0 25.2n {vdd})
VSTART start_src 0 pwl(0 0 40n 0 40.2n {vdd} 60n {vdd} 60.2n 0)

* retention off
VRET ret_src 0 0
RRET ret_src ret 1k
CPINRET ret 0 10f

* bridges into the controller
* Every bridge and the controller's outputs are given 100 ps in place of the 1 ns default, so the
* pins change about 0.3 ns after the falling edge and the macro keeps nearly all of its half
* period of setup.
AIN [clk rst_src start_src dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+ [clk_d rst_n_d start_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* controller in Icarus, ports in the order of bist_cosim_top
ABIST [clk_d rst_n_d start_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [a3_d a2_d a1_d a0_d din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d we_d busy_d done_d pass_d fail_addr3_d fail_addr2_d fail_addr1_d fail_addr0_d] bist
.model bist d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bist_cosim"] delay=100p

* controller driving the macro's pins through 1 kOhm and pin wiring
AOUT [a3_d a2_d a1_d a0_d we_d din15_d din14_d din13_d din12_d din11_d din10_d din9_d din8_d din7_d din6_d din5_d din4_d din3_d din2_d din1_d din0_d]
+ [a3_drv a2_drv a1_drv a0_drv we_drv din15_drv din14_drv din13_drv din12_drv din11_drv din10_drv din9_drv din8_drv din7_drv din6_drv din5_drv din4_drv din3_drv din2_drv din1_drv din0_drv] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
RA0 a0_drv a0 1k
CPINA0 a0 0 10f
RA1 a1_drv a1 1k
CPINA1 a1 0 10f
RA2 a2_drv a2 1k
CPINA2 a2 0 10f
RA3 a3_drv a3 1k
CPINA3 a3 0 10f
RWE we_drv we 1k
CPINWE we 0 10f
RDIN0 din0_drv din0 1k
CPINDIN0 din0 0 10f
RDIN1 din1_drv din1 1k
CPINDIN1 din1 0 10f
RDIN2 din2_drv din2 1k
CPINDIN2 din2 0 10f
RDIN3 din3_drv din3 1k
CPINDIN3 din3 0 10f
RDIN4 din4_drv din4 1k
CPINDIN4 din4 0 10f
RDIN5 din5_drv din5 1k
CPINDIN5 din5 0 10f
RDIN6 din6_drv din6 1k
CPINDIN6 din6 0 10f
RDIN7 din7_drv din7 1k
CPINDIN7 din7 0 10f
RDIN8 din8_drv din8 1k
CPINDIN8 din8 0 10f
RDIN9 din9_drv din9 1k
CPINDIN9 din9 0 10f
RDIN10 din10_drv din10 1k
CPINDIN10 din10 0 10f
RDIN11 din11_drv din11 1k
CPINDIN11 din11 0 10f
RDIN12 din12_drv din12 1k
CPINDIN12 din12 0 10f
RDIN13 din13_drv din13 1k
CPINDIN13 din13 0 10f
RDIN14 din14_drv din14 1k
CPINDIN14 din14 0 10f
RDIN15 din15_drv din15 1k
CPINDIN15 din15 0 10f

* controller status as voltages
ASTATUS [busy_d done_d pass_d fail_addr3_d fail_addr2_d fail_addr1_d fail_addr0_d]
+ [busy done pass fail_addr3 fail_addr2 fail_addr1 fail_addr0] logic_out

* macro with its output loads
XDUT clk a0 a1 a2 a3 we ret din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vdda 0 coorbit_macro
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

* run
.tran 1n {cycles*20n}
.save v(clk) v(a0) v(we) v(din0)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(busy) v(done) v(pass) v(fail_addr0) v(fail_addr1) v(fail_addr2) v(fail_addr3)
+ v(xdut.lat) v(xdut.rwl0) v(xdut.wwl0)

.control
run

* read the status at the end of the run, each bit within 10% of its rail
let last = length(time) - 1
let status_unknown = 0
let bist_busy = v(busy)[last] gt vhalf
let bist_done = v(done)[last] gt vhalf
let bist_pass = v(pass)[last] gt vhalf
foreach node busy done pass fail_addr0 fail_addr1 fail_addr2 fail_addr3
  let level = v($node)[last]
  let status_unknown = status_unknown + (level gt vlow and level lt vhigh)
end
let fail_addr = (v(fail_addr0)[last] gt vhalf) + 2 * (v(fail_addr1)[last] gt vhalf)
let fail_addr = fail_addr + 4 * (v(fail_addr2)[last] gt vhalf) + 8 * (v(fail_addr3)[last] gt vhalf)

* time the first rise of A0 at its pin against the edges around it
meas tran a0_rise when v(a0)=vhalf rise=1 > /dev/null
meas tran launch_edge when v(clk)=vhalf fall=last to=$&a0_rise > /dev/null
meas tran capture_edge when v(clk)=vhalf rise=1 from=$&a0_rise > /dev/null
let pin_launch_ns = (a0_rise - launch_edge) * 1e9
let pin_setup_ns = (capture_edge - a0_rise) * 1e9

* count DOUT bits away from their rails at each compare edge from the first read on
let dout_samples = 0
let dout_marginal = 0
let sample = 409.9n
while sample lt tstop
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(dout$bit) at=$&sample > /dev/null
    let dout_samples = dout_samples + 1
    let dout_marginal = dout_marginal + (level gt vlow and level lt vhigh)
  end
  let sample = sample + 20n
end

print bist_pass bist_done bist_busy fail_addr status_unknown
print pin_launch_ns pin_setup_ns dout_samples dout_marginal

* The first read of ones is op 48, captured at 1040 ns and compared at 1050 ns. Its slowest
* bit gives the access time and the margin to the compare edge.
if bist_done
  meas tran busy_rise when v(busy)=vhalf rise=1 > /dev/null
  meas tran done_rise when v(done)=vhalf rise=1 > /dev/null
  let bist_cycles = (done_rise - busy_rise) / 20n
  meas tran read_edge when v(clk)=vhalf rise=1 from=1035n > /dev/null
  meas tran compare_edge when v(clk)=vhalf fall=1 from=1045n > /dev/null
  let dout_latest = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran dout_rise when v(dout$bit)=vhalf rise=1 from=1035n > /dev/null
    let dout_latest = dout_latest + (dout_rise - dout_latest) * (dout_rise gt dout_latest)
  end
  let dout_access_ns = (dout_latest - read_edge) * 1e9
  let dout_margin_ns = (compare_edge - dout_latest) * 1e9
  print bist_cycles dout_access_ns dout_margin_ns
end

* waveforms at the pins
wrdata waves.txt v(clk) v(a0) v(we) v(din0) v(dout0) v(xdut.rwl0) v(xdut.wwl0) v(xdut.lat) v(busy) v(done)
.endc
.end
