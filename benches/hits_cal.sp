hits_cal bench: calibration by tulip_cal from a supply ramp, then hits with its code
.include netlist/tulip_pixel.spice
.include benches/fixture.spice
.option gmin=1e-15
.param vdd=1.8 tdone=222u period=36u

* Supply ramp from 0 V through its source impedance
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Cdecouple vdd 0 100p

* Controller in Icarus, clocked on the digital side
* Icarus cannot step back. Its outputs reach the circuit 100 ns late, more than seven 10 ns steps,
* so a time step that ngspice rejects and cuts by eight after a controller edge still ends past
* the time that Icarus has reached.
acal [disc_d] [t3_d t2_d t1_d t0_d cal_inj_d rst_d done_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tulip_cal_cosim.vvp"] delay=100n

* Test injections after calibration, on the same INJ line
* Calibration ends near 272 us. Tests start at 277 us, one every 36 us: 1620 e twice, zero
* charge twice, one step above 830 e and two steps below, each read for 4 us like the controller.
Vtest test_src 0 pwl(0 0 277u 0 277.002u {vdd} 281u {vdd} 281.002u 0
+ 313u 0 313.002u {vdd} 317u {vdd} 317.002u 0 349u 0 349.002u {vdd} 353u {vdd} 353.002u 0
+ 385u 0 385.002u {vdd} 389u {vdd} 389.002u 0 421u 0 421.002u {vdd} 425u {vdd} 425.002u 0
+ 457u 0 457.002u {vdd} 461u {vdd} 461.002u 0)
atest [test_src] [test_d] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
ajoin [cal_inj_d test_d] inj_d joined
.model joined d_or rise_delay=1n fall_delay=1n

* Logic levels with real edges and source impedance
adrive [t3_d t2_d t1_d t0_d inj_d rst_d done_d] [t3_s t2_s t1_s t0_s inj_s rst_s done_s] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=1.5n t_fall=1.5n
Rt3 t3_s t3_in 1k
Rt2 t2_s t2_in 1k
Rt1 t1_s t1_in 1k
Rt0 t0_s t0_in 1k
Rinj inj_s inj_in 1k
Rrst rst_s rst_in 1k
Rdone done_s done_load 1k
Cdone done_load 0 5f

* Discriminator back into the controller
adisc [disc] [disc_d] discriminate
.model discriminate adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* Settled sensor node after reset
* The controller waits 2**20 cycles in the product for SENSE to leave its reset level at high
* leakage. Here that wait is 3072 cycles, so at the hot corner a bench switch holds SENSE at the
* level of a copy of the sensor bias diode carrying the same leakage, which stands in for the long
* wait. The switch closes while RST still ties AMP to G and overrides the reset's pull to VDD, and it
* opens 2 us after RST falls, so the step on SENSE never reaches the amplifier as signal.
XMcopy sense_dc sense_dc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Dcopy 0 sense_dc sensorleak
Ecopy sense_level 0 sense_dc 0 1
Vhold hold_src 0 pwl(0 0 40u 0 40.01u 1 53.46u 1 53.47u 0)
Bhold hold 0 V = temper > 50 ? v(hold_src) : 0
Shold sense sense_level hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e15

* Copy of C_inj for its value at this corner
* A 1 V step on a copy of C_inj (same W and L as in the charge amplifier) leaves its charge on a
* 1 fF integrator, so the node copy_q reads C_inj in fF. The co-simulated controller can run only
* one analysis, so this is done in the transient itself.
Vcopy copy_src 0 pwl(0 0 0.5u 0 1.5u 1)
Vmeter copy_src copy_top 0
XCcopy copy_top 0 sky130_fd_pr__cap_mim_m3_1 W=1.45 L=1.45 MF=1
Fcopy 0 copy_q Vmeter 1
Ccopy copy_q 0 1f
Rcopy copy_q 0 1e18

* Test-pulse low level in real electrons, as kilo-electrons on sched: 830 e during calibration
Vsched sched 0 pwl(0 0.83 275u 0.83 275.001u 1.62 347u 1.62 347.001u 0 419u 0 419.001u 0.92
+ 455u 0.92 455.001u 0.65)
Binjl vinjl_src 0 V = 1.2 - v(sched) * 1000 * 1.602e-19 / (max(v(copy_q), 0.1) * 1e-15)

.control
set noaskquit

* Start from every node at 0 V, as the supply ramp does
save v(xchan.sh) v(xchan.vbl) v(vdd) v(disc) v(t3_s) v(t2_s) v(t1_s) v(t0_s) v(done_s) v(copy_q) v(vinjl)
tran 10n 470u 0 10n uic
set tranplot = $curplot
let half = v(vdd)[length(v(vdd)) - 1] / 2
let cinj_ff = v(copy_q)[length(v(copy_q)) - 1]
echo "cinj_ff = $&cinj_ff"

* Read the code at the end of calibration
let done_at = -1
meas tran done_at when v(done_s)=half rise=1
let b3 = -1
let b2 = -1
let b1 = -1
let b0 = -1
meas tran b3 find v(t3_s) at=274u
meas tran b2 find v(t2_s) at=274u
meas tran b1 find v(t1_s) at=274u
meas tran b0 find v(t0_s) at=274u
let code = 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
let done_us = 1e6 * done_at
echo "calibration done at $&done_us us"

let w = v(xchan.sh) - v(xchan.vbl)

* Judge each test injection by DISC during its read window
let starts = vector(6) * 36u + 277u
let outcome = vector(6)
let k = 0
while k lt 6
  let level = -1
  let start = starts[k]
  let stop = start + 4u
  let top = -1
  meas tran level max v(disc) from=$&start to=$&stop
  meas tran top max w from=$&start to=$&stop+6u
  let outcome[k] = level gt half
  let top_mv = 1000 * top
  let shot = k + 1
  echo "test $&shot: SH peak $&top_mv mV, DISC $&level V"
  let k = k + 1
end
echo "tests 1620 1620 0 0 above below: $&outcome"
setplot const
let done_at = {$tranplot}.done_at
let code = {$tranplot}.code
let outcome = {$tranplot}.outcome

* Print the figures
let hit_pct = 50 * (outcome[0] + outcome[1])
let false_pct = 50 * (outcome[2] + outcome[3])
let above_pct = 100 * outcome[4]
let below_pct = 100 * outcome[5]
if done_at lt 0
  echo "miss: the controller never finished"
  let code = -1
  let hit_pct = 0
  let false_pct = 100
  let above_pct = 0
  let below_pct = 100
end
echo "code = $&code"
echo "hit_pct = $&hit_pct"
echo "false_pct = $&false_pct"
echo "above_pct = $&above_pct"
echo "below_pct = $&below_pct"
quit 0
.endc
.end
