mismatch bench: thresholds at codes 0, 8 and 15 by charge search
.include netlist/tulip_pixel.spice
.include benches/fixture.spice
.option gmin=1e-15 reltol=1e-4
.param vdd=1.8

* Test-pulse low level, set from the measured C_inj
Vinjl vinjl_src 0 dc {vinjh} ac 0 pwl(0 {vinjh} 1 {vinjh})

* Supply and logic inputs, reset released
.include benches/steady.spice

* One injection a run, soon after the operating point
Vinj inj_src 0 pulse(0 {vdd} 0.3u 2n 2n 8u 100u)
Rinj inj_src inj_in 1k

.control
set noaskquit
setplot const

* Calibrate C_inj against the sensor pulse at 1 MHz
* Both AC runs hold INJ high, since INJN reaches VINJL only through the switch. Switching INJ
* between the two runs gave the amplifier another operating point in some slow samples, and
* C_inj read 5.4 or 7.6 fF where it is 6.4 fF.
op
set opplot = $curplot
setplot const
let vdd_level = {$opplot}.v(vdd)
let half = vdd_level / 2
alter @vinj[pulse] = [ $&vdd_level $&vdd_level 0.3u 2n 2n 8u 100u ]
alter isignal acmag = 1
ac lin 1 1meg 1meg
set sigplot = $curplot
alter isignal acmag = 0
alter vinjl acmag = 1
ac lin 1 1meg 1meg
set injplot = $curplot
alter vinjl acmag = 0
alter @vinj[pulse] = [ 0 $&vdd_level 0.3u 2n 2n 8u 100u ]
setplot const
let cinj = 0
let cinj = mag({$injplot}.v(xchan.out)) / (mag({$sigplot}.v(xchan.out)) * 2 * pi * 1e6)
let cinj_ff = cinj * 1e15
echo "cinj_ff = $&cinj_ff"
destroy $opplot $sigplot $injplot
let vhigh = 1.2
let broken = 1 - (cinj_ff gt 2) * (cinj_ff lt 10)
if broken
  echo "miss: C_inj of $&cinj_ff fF is out of range"
end

* Search codes 8, 0 and 15 in turn
* Each trial is a fresh transient from the operating point, read 4 us after INJ rises as the
* controller reads it. The bracket widens until it holds the threshold, then halves until it is
* 12.5 e wide or less, so each threshold is known within about 6 e.
* Codes 0 and 15 start from the mid-code threshold and a step of 70 e.
let codes = vector(3)
let codes[0] = 8
let codes[1] = 0
let codes[2] = 15
let found = vector(3)
let found_mv = vector(3)
let missed = vector(3)
let total = 0
let n = 0
while n lt 3
  let code = codes[n]
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  let level3 = bit3 * vdd_level
  let level2 = bit2 * vdd_level
  let level1 = bit1 * vdd_level
  let level0 = bit0 * vdd_level
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0

  * Place the first bracket
  let guess = 1000
  let width = 200
  if n eq 1
    let guess = found[0] - 8 * 70
    let width = 160
  end
  if n eq 2
    let guess = found[0] + 7 * (found[0] - found[1]) / 8
    let width = 20
  end
  let lo = guess - width / 2
  if lo lt 0
    let lo = 0
  end
  let hi = lo + width
  let lo_held = 0
  let hi_held = 0
  let lo_peak = 0
  let hi_peak = 0
  let miss = broken
  let trials = 0
  let busy = 1 - broken
  while busy eq 1
    let q = (lo + hi) / 2
    if hi_held eq 0
      let q = hi
    end
    if lo_held eq 0
      let q = lo
    end

    * Inject q electrons once
    let vlow = vhigh - q * 1.602e-19 / cinj
    alter vinjl dc = $&vlow
    alter @vinjl[pwl] = [ 0 $&vlow 1 $&vlow ]
    save v(disc) v(xchan.sh) v(xchan.vbl)
    tran 10n 4.3u 0 80n
    set tranplot = $curplot
    let w = v(xchan.sh) - v(xchan.vbl)
    let rest = 9
    let level = -1
    let base = 0
    let top = 0
    meas tran rest max v(disc) from=0 to=0.29u
    meas tran level max v(disc) from=0.3u to=4.3u
    meas tran base find w at=0.29u
    meas tran top max w from=0.3u to=4.3u
    let finish = time[length(time) - 1]
    setplot const
    let rest = {$tranplot}.rest
    let level = {$tranplot}.level
    let top = {$tranplot}.top - {$tranplot}.base
    let finish = {$tranplot}.finish
    destroy $tranplot
    let trials = trials + 1
    let fired = level gt half
    if rest gt half
      echo "miss: DISC high before the injection at code $&code"
      let miss = 1
    end
    if finish lt 4.29u
      echo "miss: the transient at code $&code stopped at $&finish s"
      let miss = 1
    end
    if fired
      let hi_peak = top
    else
      let lo_peak = top
    end

    * Move the bracket
    if lo_held eq 0
      if fired
        if lo eq 0
          echo "miss: zero charge fires at code $&code"
          let miss = 1
        end
        let hi = lo
        let hi_held = 1
        let width = 2 * width
        let lo = hi - width
        if lo lt 0
          let lo = 0
        end
      else
        let lo_held = 1
      end
    else
      if hi_held eq 0
        if fired
          let hi_held = 1
        else
          let lo = hi
          let width = 2 * width
          let hi = lo + width
          if hi gt 6000
            echo "miss: 6000 e does not fire at code $&code"
            let miss = 1
          end
        end
      else
        if fired
          let hi = q
        else
          let lo = q
        end
      end
    end
    if lo_held * hi_held eq 1
      if hi - lo le 12.5
        let busy = 0
      end
    end
    if miss eq 1
      let busy = 0
    end
    if trials ge 30
      echo "miss: no threshold within 30 injections at code $&code"
      let miss = 1
      let busy = 0
    end
  end

  let found[n] = (lo + hi) / 2
  let found_mv[n] = 500 * (lo_peak + hi_peak)
  let missed[n] = miss
  let total = total + trials
  let thr = found[n]
  let thr_mv = found_mv[n]
  if miss
    echo "code $&code: no threshold after $&trials injections"
  else
    echo "code $&code: threshold $&thr e ($&thr_mv mV at SH) after $&trials injections"
  end
  let n = n + 1
end

* Print the figures, with a failing value where a search missed
let thr8_e = found[0]
let thr0_e = found[1]
let thr15_e = found[2]
let step_e = (thr15_e - thr0_e) / 15
let thr8_mv = found_mv[0]
let thr0_mv = found_mv[1]
let thr15_mv = found_mv[2]
let uv_per_e = 1000 * thr8_mv / thr8_e
if missed[0] eq 1
  let thr8_e = 99999
  let thr8_mv = 99999
  let uv_per_e = -1
end
if missed[1] eq 1
  let thr0_e = 99999
  let thr0_mv = 99999
  let step_e = 99999
end
if missed[2] eq 1
  let thr15_e = -1
  let thr15_mv = -1
  let step_e = 99999
end
echo "injections = $&total"
echo "thr0_mv = $&thr0_mv"
echo "thr8_mv = $&thr8_mv"
echo "thr15_mv = $&thr15_mv"
echo "uv_per_e = $&uv_per_e"
echo "thr0_e = $&thr0_e"
echo "thr8_e = $&thr8_e"
echo "thr15_e = $&thr15_e"
echo "step_e = $&step_e"
quit 0
.endc
.end
