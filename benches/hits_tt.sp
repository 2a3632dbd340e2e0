hits_tt bench: 1620 e and zero-charge injections at mid code
.include netlist/tulip_pixel.spice
.include benches/fixture.spice
.option gmin=1e-15
.param vdd=1.8 period=36u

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

* Calibrate C_inj against the sensor pulse at 1 MHz
* The AC runs with INJ high, since INJN reaches VINJH only through the slow return path.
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

* Inject 1620 e four times
let vlow = vhigh - 1620 * 1.602e-19 / cinj
alter @vinjl[pwl] = [ 0 $&vlow 1 $&vlow ]
save v(xchan.sh) v(xchan.vbl) v(disc)
tran 10n 144u 0 20n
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
setplot const
let fired = {$tranplot}.fired
let spread = 1000 * (vecmax({$tranplot}.peaks) - vecmin({$tranplot}.peaks))
destroy $tranplot

* Inject zero charge four times, then a 1620 e sensor pulse
alter @vinjl[pwl] = [ 0 $&vhigh 1 $&vhigh ]
alterparam qsig = 1620
alterparam tsig = 146u
reset
save v(xchan.sh) v(xchan.vbl) v(disc)
tran 10n 160u 0 20n
set tranplot = $curplot
let quiet = 0
let level = -1
meas tran level max v(disc) from=0.5u to=144u
let quiet = level gt half
let pulse_level = -1
meas tran pulse_level max v(disc) from=146u to=150u
let pulse_fired = pulse_level gt half
echo "zero-charge injections: DISC reached $&level V"
echo "sensor pulse of 1620 e: DISC $&pulse_level V"
setplot const
let false_count = {$tranplot}.quiet
let hits = fired + {$tranplot}.pulse_fired

* Print the figures
let hit_pct = 100 * hits / 5
let false_pct = 100 * false_count
echo "hit_pct = $&hit_pct"
echo "false_pct = $&false_pct"
echo "train_spread_mv = $&spread"
quit 0
.endc
.end
