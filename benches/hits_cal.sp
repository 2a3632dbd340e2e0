hits_cal bench: calibration by tulip_cal from a supply ramp, then hits with its code
.include netlist/tulip_pixel.spice
.include benches/fixture.spice
.option gmin=1e-15
.param vdd=1.8 period=36u

* Calibration length in cycles of 25 ns, for the product's own SETTLE of 2**21
* Reset and synchroniser, 2048 of RST, SETTLE, then four bits of 80 + 1 + 160 + 1200.
.param settle=2097152
.param tcal={(4 + 2 + 2048 + settle + 4 * 1441 + 2) * 25n + 20n}
.param tfirst={tcal + 5u}
.csparam tfirst={tfirst}

* Supply ramp from 0 V through its source impedance
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply vdd 10
Cdecouple vdd 0 100p

* Controller in Icarus, clocked on the digital side
* Icarus cannot step back. Its outputs reach the circuit 1 us late, so a step of about 1 us that
* ngspice rejects and cuts by eight still ends past the time that Icarus has reached. The late
* outputs shorten the 4 us read window by 1 us, which makes the test harder.
acal [disc_d] [t3_d t2_d t1_d t0_d cal_inj_d rst_d done_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tulip_cal_cosim.vvp"] delay=1u

* Step control
* A 5 us sine on a node of its own holds the steps under 1 us through power-up, reset release and
* the channel's start-up, and again from 10 us before the search to the end. Between them, in the
* quiet part of the settle wait, the steps grow to 10 us. Its gates switch at zero crossings, and
* their PWL corners are breakpoints, so no long step runs into the paced part and is rejected there.
* A rejected step longer than 8/7 us makes the Icarus shim print a time reversal, which voids the run.
.param tbusy={(4 + 2 + 2048 + settle) * 25n - 10u}
Vpaceon paceon 0 pwl(0 1 400u 1 400.001u 0)
Vpaceback paceback 0 pwl(0 0 {tbusy} 0 {tbusy + 1n} 1)
Bpace pace 0 V = 0.1 * (v(paceon) * sin(2 * pi * time / 5u) + v(paceback) * sin(2 * pi * (time - tbusy) / 5u))
Cpace pace 0 1p

* Test injections after calibration, on the same INJ line
* The tests start 5 us after calibration ends, one every 36 us: 1620 e twice, zero charge twice,
* one step above 830 e (900 e) and two steps below (690 e), with the trim step of about 70 e, each
* read for 4 us like the controller.
Vtest test_src 0 pwl(0 0 {tfirst} 0 {tfirst + 2n} {vdd} {tfirst + 4u} {vdd} {tfirst + 4.002u} 0
+ {tfirst + 36u} 0 {tfirst + 36.002u} {vdd} {tfirst + 40u} {vdd} {tfirst + 40.002u} 0
+ {tfirst + 72u} 0 {tfirst + 72.002u} {vdd} {tfirst + 76u} {vdd} {tfirst + 76.002u} 0
+ {tfirst + 108u} 0 {tfirst + 108.002u} {vdd} {tfirst + 112u} {vdd} {tfirst + 112.002u} 0
+ {tfirst + 144u} 0 {tfirst + 144.002u} {vdd} {tfirst + 148u} {vdd} {tfirst + 148.002u} 0
+ {tfirst + 180u} 0 {tfirst + 180.002u} {vdd} {tfirst + 184u} {vdd} {tfirst + 184.002u} 0)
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
Vsched sched 0 pwl(0 0.83 {tfirst - 2u} 0.83 {tfirst - 1.999u} 1.62 {tfirst + 70u} 1.62
+ {tfirst + 70.001u} 0 {tfirst + 142u} 0 {tfirst + 142.001u} 0.90 {tfirst + 178u} 0.90
+ {tfirst + 178.001u} 0.69)
Binjl vinjl_src 0 V = 1.2 - v(sched) * 1000 * 1.602e-19 / (max(v(copy_q), 0.1) * 1e-15)

.control
set noaskquit

* Start from every node at 0 V, as the supply ramp does
save v(xchan.sh) v(xchan.vbl) v(vdd) v(disc) v(t3_s) v(t2_s) v(t1_s) v(t0_s) v(done_s) v(copy_q) v(vinjl)
let tend = tfirst + 200u
let tread = tfirst - 1u
tran 10n $&tend 0 10u uic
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
meas tran b3 find v(t3_s) at=$&tread
meas tran b2 find v(t2_s) at=$&tread
meas tran b1 find v(t1_s) at=$&tread
meas tran b0 find v(t0_s) at=$&tread
let code = 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
let done_us = 1e6 * done_at
echo "calibration done at $&done_us us"

let w = v(xchan.sh) - v(xchan.vbl)

* Judge each test injection by DISC during its read window
let starts = vector(6) * 36u + tfirst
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
let late = done_at gt tfirst - 2u
if done_at lt 0 | late
  echo "miss: the controller did not finish before the tests"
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
