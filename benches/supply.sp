supply bench: supply rejection at SH and supply steps at zero charge
.include netlist/tulip_pixel.spice
.include benches/fixture.spice
.option gmin=1e-15
.param vdd=1.8 step=20m tstep=60u

* Test-pulse low level at rest
Vinjl vinjl_src 0 dc {vinjh}

* Supply with its disturbance in series, through its source impedance
Vsupply supply_src 0 dc {vdd}
Vripple supply supply_src dc 0 ac 0 pwl(0 0 {tstep} 0 {tstep + 100n} {step}
+ {tstep + 40u} {step} {tstep + 40.1u} 0 {tstep + 80u} 0 {tstep + 80.1u} {-step}
+ {tstep + 120u} {-step} {tstep + 120.1u} 0)
Rsupply supply vdd 10
Cdecouple vdd 0 100p

* Logic inputs at mid code, reset released
Vrst rst_src 0 0
Rrst rst_src rst_in 1k
Vt3 t3_src 0 {vdd}
Rt3 t3_src t3_in 1k
Vt2 t2_src 0 0
Rt2 t2_src t2_in 1k
Vt1 t1_src 0 0
Rt1 t1_src t1_in 1k
Vt0 t0_src 0 0
Rt0 t0_src t0_in 1k
Vinj inj_src 0 0
Rinj inj_src inj_in 1k

.control
set noaskquit
setplot const

* Take the charge gain from a sensor pulse of 830 e
alterparam qsig = 830
alterparam tsig = 5u
reset
save v(xchan.sh) v(xchan.vbl)
tran 10n 25u 0 20n
set pulseplot = $curplot
let w = v(xchan.sh) - v(xchan.vbl)
let base = -1
let top = -1
meas tran base find w at=4.9u
meas tran top max w from=5u to=25u
setplot const
let gain = ({$pulseplot}.top - {$pulseplot}.base) / 830
let gain_uv = 1e6 * gain
echo "gain from the sensor pulse: $&gain_uv uV/e"
destroy $pulseplot

* Sweep the supply and divide by the charge gain
alterparam qsig = 0
reset
alter vripple acmag = 1
ac dec 20 10k 10meg
set acplot = $curplot
alter vripple acmag = 0
let rejection = mag(v(xchan.sh) - v(xchan.vbl))
let worst = vecmax(rejection)
setplot const
let worst = {$acplot}.worst
let e_per_mv = 1m * worst / gain
echo "worst gain from VDD to SH - VBL: $&worst V/V"

* Step the supply up and down with zero charge
save v(xchan.sh) v(xchan.vbl) v(disc) v(vdd)
tran 20n 200u 0 50n
set stepplot = $curplot
let half = v(vdd)[length(v(vdd)) - 1] / 2
let level = -1
let low = 1
let high = -1
let w = v(xchan.sh) - v(xchan.vbl)
meas tran level max v(disc) from=10u to=200u
meas tran low min w from=10u to=200u
meas tran high max w from=10u to=200u
let finish = time[length(time) - 1]
let fired = level gt half
let low_mv = 1000 * low
let high_mv = 1000 * high
echo "supply steps: SH - VBL from $&low_mv to $&high_mv mV, DISC up to $&level V"
setplot const
let false_pct = 100 * {$stepplot}.fired
let finish = {$stepplot}.finish
if finish lt 199u
  echo "miss: the step transient stopped early"
  let false_pct = 100
end
if gain le 0
  echo "miss: no pulse gain"
  let e_per_mv = 999
end
echo "e_per_mv = $&e_per_mv"
echo "false_pct = $&false_pct"
quit 0
.endc
.end
