pulse bench: peaking time and peak against charge
.include netlist/tulip_pixel.spice
.include benches/fixture.spice
.option gmin=1e-15
.param vdd=1.8 tinj=5u window=20u

* Test-pulse low level, set from the measured C_inj
Vinjl vinjl_src 0 dc {vinjh} ac 0 pwl(0 {vinjh} 1 {vinjh})

* Supply and logic inputs at mid code, reset released
.include benches/steady.spice

* One injection with a real edge
Vinj inj_src 0 pulse(0 {vdd} {tinj} 2n 2n 8u 100u)
Rinj inj_src inj_in 1k

.control
set noaskquit
setplot const
let failed = 0

* Calibrate C_inj against the sensor pulse at 1 MHz
* Both AC runs hold INJ high, which connects INJN to VINJL. Switching INJ between the two runs
* moved C_inj by up to 18% in slow mismatch samples.
op
set opplot = $curplot
setplot const
let vdd_level = {$opplot}.v(vdd)
alter @vinj[pulse] = [ $&vdd_level $&vdd_level 5u 2n 2n 8u 100u ]
alter isignal acmag = 1
ac lin 1 1meg 1meg
set sigplot = $curplot
alter isignal acmag = 0
alter vinjl acmag = 1
ac lin 1 1meg 1meg
set injplot = $curplot
alter vinjl acmag = 0
alter @vinj[pulse] = [ 0 $&vdd_level 5u 2n 2n 8u 100u ]
setplot const
let cinj = mag({$injplot}.v(xchan.out)) / (mag({$sigplot}.v(xchan.out)) * 2 * pi * 1e6)
let cinj_ff = cinj * 1e15
echo "cinj_ff = $&cinj_ff"
let vhigh = 1.2

* Inject each charge and find its peak
let charges = vector(5)
let charges[0] = 100
let charges[1] = 400
let charges[2] = 830
let charges[3] = 1200
let charges[4] = 1620
let peaks = vector(5)
let times = vector(5)
let k = 0
while k lt 5
  let q = charges[k]
  let vlow = vhigh - q * 1.602e-19 / cinj
  alter @vinjl[pwl] = [ 0 $&vlow 1 $&vlow ]
  save v(xchan.sh) v(xchan.vbl)
  tran 5n 25u 0 20n
  set tranplot = $curplot
  let w = v(xchan.sh) - v(xchan.vbl)
  let slope = deriv(w)
  let base = -1
  let top = -1
  let tpk = -1
  meas tran base find w at=4.9u
  meas tran top max w from=5u to=25u
  meas tran tpk when slope=0 fall=1 from=5.05u
  let finish = time[length(time) - 1]
  setplot const
  let tpk = {$tranplot}.tpk
  let finish = {$tranplot}.finish
  if tpk lt 0
    echo "miss: no peak after the injection of $&q e"
    let failed = 1
    let tpk = 100u
  end
  let rise = tpk - 5u
  if tpk gt finish - 2u
    echo "miss: the peak of $&q e sits at the window's edge"
    let failed = 1
    let rise = 999u
  end
  let peaks[k] = {$tranplot}.top - {$tranplot}.base
  let times[k] = rise
  let peak_mv = 1000 * peaks[k]
  let rise_us = 1e6 * rise
  echo "charge $&q e: peak $&peak_mv mV at $&rise_us us"
  destroy $tranplot
  let k = k + 1
end

* Print the figures
let peak_mv_100 = 1000 * peaks[0]
let peak_mv_400 = 1000 * peaks[1]
let peak_mv_830 = 1000 * peaks[2]
let peak_mv_1200 = 1000 * peaks[3]
let peak_mv_1620 = 1000 * peaks[4]
let tpeak_us_100 = 1e6 * times[0]
let tpeak_us_400 = 1e6 * times[1]
let tpeak_us_830 = 1e6 * times[2]
let tpeak_us_1200 = 1e6 * times[3]
let tpeak_us_1620 = 1e6 * times[4]
let uv_per_e = 1e6 * peaks[2] / 830
let spread = 100 * (vecmax(times) - vecmin(times)) / times[4]
echo "peak_mv_100 = $&peak_mv_100"
echo "peak_mv_400 = $&peak_mv_400"
echo "peak_mv_830 = $&peak_mv_830"
echo "peak_mv_1200 = $&peak_mv_1200"
echo "peak_mv_1620 = $&peak_mv_1620"
echo "tpeak_us_100 = $&tpeak_us_100"
echo "tpeak_us_400 = $&tpeak_us_400"
echo "tpeak_us_830 = $&tpeak_us_830"
echo "tpeak_us_1200 = $&tpeak_us_1200"
echo "uv_per_e = $&uv_per_e"
echo "tpeak_spread_pct = $&spread"
if failed eq 0
  echo "tpeak_us = $&tpeak_us_1620"
else
  echo "tpeak_us = 999"
end
quit 0
.endc
.end
