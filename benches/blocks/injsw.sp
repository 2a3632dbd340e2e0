injsw block bench
.include build/netlist/injsw.spice
.param vdd=1.80 vinjh=1.2 vstep=0

* supplies
VDD vdd0 0 {vdd}
RDD vdd0 vdd 10
VSS vss 0 0

* test-pulse levels from outside through 1 kohm
VH vh0 vss {vinjh}
RH vh0 vinjh 1k
VL vl0 vss {vinjh-vstep}
RL vl0 vinjl 1k

* INJ and INJB from kit inverters, high from 5 us to 9 us
VIN in vss PULSE(0 {vdd} 5u 2n 2n 4u 100u)
XI1 in vss vss vdd vdd injb sky130_fd_sc_hd__inv_2
XI2 injb vss vss vdd vdd inj sky130_fd_sc_hd__inv_2

* device under test, C_inj into a held sensor node
XDUT vdd vss inj injb vinjh vinjl injn injsw
XCINJ injn sense sky130_fd_pr__cap_mim_m3_1 W=1.45 L=1.45 MF=1
CLOAD sense vss 1p
RLOAD sense vss 1G

.option chgtol=1e-17 reltol=3e-4

.control
set noaskquit
set failed = 0
let charges = vector(3)
let charges[0] = 0
let charges[1] = 830
let charges[2] = 1620
let steps = vector(3)
let returns = vector(3)
let k = 0
while k lt 3
  let q = charges[k]
  let step = q * 1.602e-19 / 5.12e-15
  alterparam vstep = $&step
  reset
  save v(injn)
  echo "running an injection of $&q e"
  tran 10n 40u 0 50n
  set tranplot = $curplot
  let finish = time[length(time) - 1]
  if finish lt 39.9u
    echo "miss: the transient stopped at $&finish s"
    set failed = 1
  end

  * Take what INJN keeps at the end of the controller's 30 us wait
  let rest = 0
  let after = 0
  meas tran rest find v(injn) at=4.9u
  meas tran after find v(injn) at=39u

  * Time the return until INJN stays within 0.1 mV of its level
  let back = 9u
  if q gt 0
    let away = abs(v(injn) - rest)
    let back = 0
    meas tran back when away=1e-4 cross=LAST from=9u to=39.9u
  end
  setplot const
  let steps[k] = {$tranplot}.after - {$tranplot}.rest
  let returns[k] = {$tranplot}.back - 9u
  if q gt 0
    if returns[k] le 0
      echo "miss: INJN did not leave its level and come back after $&q e"
      let returns[k] = 999e-6
    end
    if abs(steps[k]) gt 1e-4
      echo "miss: INJN is still away from its level 30 us after $&q e"
      let returns[k] = 999e-6
    end
  end
  let step_mv = 1e3 * steps[k]
  let return_us = 1e6 * returns[k]
  echo "charge $&q e: INJN $&step_mv mV off its level after the wait, back in $&return_us us"
  destroy $tranplot
  let k = k + 1
end

* Print the figures
let zero_kick_mv = 1e3 * steps[0]
let kick_mv = 1e3 * steps[1]
let ret_us = 1e6 * returns[1]
let ret_us_1620 = 1e6 * returns[2]
echo "zero_kick_mv = $&zero_kick_mv"
echo "kick_mv = $&kick_mv"
echo "ret_us = $&ret_us"
echo "ret_us_1620 = $&ret_us_1620"

* fail the run on a transient that stopped early
if $failed = 1
  quit 1
end
quit 0
.endc
.end
