hits_tt bench: 1620 e, 830 e and zero-charge injections at mid code
.include netlist/tulip_pixel.spice
.include benches/fixture.spice
.option gmin=1e-15
.param vdd=1.8 period=36u

* Tight charge tolerance, since the default 10 fC lets a 100 ns step misplace switch charge
* Relative tolerance 3e-5, since 3e-4 of the 0.9 V on SH is 0.27 mV against the 0.1 mV of train,
* and at 1e-5 the operating point fails at ss, 0 C, 1.98 V with low passives.
.option chgtol=1e-17 reltol=3e-5

* Test-pulse low level, set from the measured C_inj
Vinjl vinjl_src 0 dc {vinjh} ac 0 pwl(0 {vinjh} 1 {vinjh})

* Supply and logic inputs at mid code, reset released
.include benches/steady.spice

* Injections in the controller's pattern, 2 us setup, 4 us high, 30 us return
Vinj inj_src 0 pulse(0 {vdd} 2u 2n 2n 4u {period})
Rinj inj_src inj_in 1k

.control
set noaskquit
setplot const
let failed = 0

* Calibrate C_inj against the sensor pulse at 1 MHz
* Both AC runs hold INJ high, so that VINJL reaches INJN and both share one operating point.
* M_f's capacitance near zero V_DS moves C_f with the operating point (36% at ss_000C_1v98).
op
set opplot = $curplot
setplot const
let vdd_level = {$opplot}.v(vdd)
alter @vinj[pulse] = [ $&vdd_level $&vdd_level 2u 2n 2n 4u 36u ]
alter isignal acmag = 1
ac lin 1 1meg 1meg
set sigplot = $curplot
alter isignal acmag = 0
alter vinjl acmag = 1
ac lin 1 1meg 1meg
set injplot = $curplot
alter vinjl acmag = 0
alter @vinj[pulse] = [ 0 $&vdd_level 2u 2n 2n 4u 36u ]
setplot const
let cinj = mag({$injplot}.v(xchan.out)) / (mag({$sigplot}.v(xchan.out)) * 2 * pi * 1e6)
let cinj_ff = cinj * 1e15
let vhigh = 1.2
let half = vdd_level / 2
echo "cinj_ff = $&cinj_ff"

* Inject 1620 e four times, zero charge once, then 830 e four times
* VINJL moves while INJ is low and the return switch holds INJN. The zero-charge injection lets
* the last 1620 e return fade, so that the 830 e train starts from rest as the calibration does.
let vlow = vhigh - 1620 * 1.602e-19 / cinj
let vcal = vhigh - 830 * 1.602e-19 / cinj
alter @vinjl[pwl] = [ 0 $&vlow 140u $&vlow 141u $&vhigh 176u $&vhigh 177u $&vcal 1 $&vcal ]
save v(xchan.sh) v(xchan.vbl) v(disc) v(xchan.injn)
tran 10n 326u 0 100n
set tranplot = $curplot
let finish = time[length(time) - 1]
let w = v(xchan.sh) - v(xchan.vbl)
let fired = 0
let peaks = vector(4)
let peaks_830 = vector(4)
let returns = vector(8)
let k = 0
let n = 0
while k lt 9
  let start = 2u + k * 36u
  let fall = start + 4u
  let edge = start - 0.1u
  let stop = start + 35.9u
  let shot = k + 1

  * Take the SH peak, and DISC for the 1620 e injections
  if k ne 4
    let top = -1
    meas tran top max w from=$&start to=$&start+10u
    let top_mv = 1000 * top
    if k lt 4
      let level = -1
      meas tran level max v(disc) from=$&start to=$&fall
      let fired = fired + (level gt half)
      let peaks[k] = top
      echo "injection $&shot of 1620 e: SH peak $&top_mv mV, DISC $&level V"
    else
      let peaks_830[k - 5] = top
      echo "injection $&shot of 830 e: SH peak $&top_mv mV"
    end

    * Time the return from INJ falling until INJN stays within 0.1 mV of its level before INJ rose
    let rest = 0
    let back = 0
    let left = 1
    meas tran rest find v(xchan.injn) at=$&edge
    let away = abs(v(xchan.injn) - rest)
    meas tran back when away=1e-4 cross=LAST from=$&fall to=$&stop
    meas tran left find away at=$&stop
    let returns[n] = 1e6 * (back - fall)
    if back le fall
      echo "miss: INJN did not leave its level and come back after injection $&shot"
      let returns[n] = 999
    end
    if left gt 1e-4
      echo "miss: INJN is still away from its level 36 us after injection $&shot"
      let returns[n] = 999
    end
    let return_us = returns[n]
    echo "injection $&shot: INJN back within 0.1 mV $&return_us us after INJ fell"
    let n = n + 1
  end
  let k = k + 1
end
setplot const
let fired = {$tranplot}.fired
let spread = 1000 * (vecmax({$tranplot}.peaks) - vecmin({$tranplot}.peaks))
let spread_830 = 1000 * (vecmax({$tranplot}.peaks_830) - vecmin({$tranplot}.peaks_830))
let return_us = vecmax({$tranplot}.returns)
let finish = {$tranplot}.finish
if finish lt 325.9u
  echo "miss: the transient stopped at $&finish s"
  let failed = 1
  let return_us = 999
end
destroy $tranplot

* Inject zero charge four times, then a 1620 e sensor pulse
alter @vinjl[pwl] = [ 0 $&vhigh 1 $&vhigh ]
alterparam qsig = 1620
alterparam tsig = 146u
reset
save v(xchan.sh) v(xchan.vbl) v(disc)
tran 10n 160u 0 100n
set tranplot = $curplot
let w = v(xchan.sh) - v(xchan.vbl)
let quiet = 0
let level = -1
meas tran level max v(disc) from=0.5u to=144u
let quiet = level gt half
let pulse_level = -1
meas tran pulse_level max v(disc) from=146u to=150u
let pulse_fired = pulse_level gt half
echo "zero-charge injections: DISC reached $&level V"
echo "sensor pulse of 1620 e: DISC $&pulse_level V"

* Take the pedestal of each zero-charge injection against the baseline before it
let moves = vector(4)
let k = 0
while k lt 4
  let start = 2u + k * 36u
  let before = start - 1.5u
  let edge = start - 0.1u
  let stop = start + 34u
  let base = 0
  let high = 0
  let low = 0
  meas tran base avg w from=$&before to=$&edge
  meas tran high max w from=$&start to=$&stop
  meas tran low min w from=$&start to=$&stop
  let moves[k] = high - base
  if base - low gt high - base
    let moves[k] = low - base
  end
  let move_uv = 1e6 * moves[k]
  let shot = k + 1
  echo "zero-charge injection $&shot: SH moved $&move_uv uV"
  let k = k + 1
end

* Take the gain from the sensor pulse
let pulse_base = 0
let pulse_top = 0
meas tran pulse_base avg w from=144.5u to=145.9u
meas tran pulse_top max w from=146u to=156u
setplot const
let false_count = {$tranplot}.quiet
let hits = fired + {$tranplot}.pulse_fired
let gain = ({$tranplot}.pulse_top - {$tranplot}.pulse_base) / 1620
let worst = vecmax(abs({$tranplot}.moves))
let pedestal_e = 9999
if gain gt 0
  let pedestal_e = worst / gain
else
  echo "miss: the sensor pulse gave no gain"
end
let gain_uv = 1e6 * gain
echo "gain from the 1620 e sensor pulse: $&gain_uv uV/e"

* Print the figures
let hit_pct = 100 * hits / 5
let false_pct = 100 * false_count
echo "hit_pct = $&hit_pct"
echo "false_pct = $&false_pct"
echo "train_spread_mv = $&spread"
echo "train_830_spread_mv = $&spread_830"
echo "pedestal_e = $&pedestal_e"
echo "return_us = $&return_us"
if failed eq 1
  quit 1
end
quit 0
.endc
.end
