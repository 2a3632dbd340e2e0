hits_tt bench: 1620 e and zero-charge injections at mid code
.include netlist/tulip_pixel.spice
.include benches/fixture.spice
.option gmin=1e-15
.param vdd=1.8 period=36u

* Tight charge tolerance, since the default 10 fC lets a 100 ns step misplace switch charge
.option chgtol=1e-17 reltol=3e-4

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
* The AC runs with INJ high, since the return path holds INJN only while INJ is low.
op
set opplot = $curplot
setplot const
let vdd_level = {$opplot}.v(vdd)
alter isignal acmag = 1
ac lin 1 1meg 1meg
set sigplot = $curplot
alter isignal acmag = 0
alter @vinj[pulse] = [ $&vdd_level $&vdd_level 2u 2n 2n 4u 36u ]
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

* Inject 1620 e four times, then 830 e once to time its return
* VINJL moves to the 830 e level 6 us before the fifth injection, while INJN is held.
let vlow = vhigh - 1620 * 1.602e-19 / cinj
let vcal = vhigh - 830 * 1.602e-19 / cinj
alter @vinjl[pwl] = [ 0 $&vlow 140u $&vlow 141u $&vcal 1 $&vcal ]
save v(xchan.sh) v(xchan.vbl) v(disc) v(xchan.injn)
tran 10n 182u 0 100n
set tranplot = $curplot
let w = v(xchan.sh) - v(xchan.vbl)
let fired = 0
let peaks = vector(4)
let k = 0
while k lt 4
  let start = 2u + k * 36u
  let stop = start + 4u
  let top = -1
  let level = -1
  meas tran level max v(disc) from=$&start to=$&stop
  meas tran top max w from=$&start to=$&start+10u
  let fired = fired + (level gt half)
  let peaks[k] = top
  let shot = k + 1
  let top_mv = 1000 * top
  echo "injection $&shot of 1620 e: SH peak $&top_mv mV, DISC $&level V"
  let k = k + 1
end

* Time the return of the 830 e injection, which falls at 150 us
let rest = 0
let finish = time[length(time) - 1]
meas tran rest find v(xchan.injn) at=145.9u
let away = abs(v(xchan.injn) - rest)
let back = -1
let left = 1
meas tran back when away=1e-4 cross=LAST from=150.5u to=181.9u
meas tran left find away at=181.9u
setplot const
let fired = {$tranplot}.fired
let spread = 1000 * (vecmax({$tranplot}.peaks) - vecmin({$tranplot}.peaks))
let rest = {$tranplot}.rest
let back = {$tranplot}.back
let left = {$tranplot}.left
let finish = {$tranplot}.finish
let return_us = 1e6 * (back - 150u)
if finish lt 181.9u
  echo "miss: the transient stopped at $&finish s"
  let failed = 1
  let return_us = 999
end
if back lt 150u
  echo "miss: INJN never left and came back to its level around the 830 e injection"
  let return_us = 999
end
if left gt 1e-4
  echo "miss: INJN is still away from its level at the end of the run"
  let return_us = 999
end

* Take the return current into SENSE as C_inj times the INJN slope over 1 us windows
setplot $tranplot
linearize v(xchan.injn)
set linplot = $curplot
let first = 15050
let firsthi = 15150
let last = 17900
let lasthi = 18000
let ramp = 0
if length(v(xchan.injn)) gt lasthi
  let upper = v(xchan.injn)[$&firsthi,$&lasthi]
  let lower = v(xchan.injn)[$&first,$&last]
  let ramp = vecmax(upper - lower) / 1u
end
setplot const
let ramp = {$linplot}.ramp
let return_pa = 1e12 * cinj * ramp
if ramp le 0
  echo "miss: no return ramp after the 830 e injection"
  let return_pa = 999
end
echo "830 e return: $&return_pa pA into SENSE, back within 0.1 mV $&return_us us after INJ fell"
destroy $linplot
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
echo "pedestal_e = $&pedestal_e"
echo "return_pa = $&return_pa"
echo "return_us = $&return_us"
if failed eq 1
  quit 1
end
quit 0
.endc
.end
