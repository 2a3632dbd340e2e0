injsw block bench
.include build/netlist/injsw.spice
.param vdd=1.80 vinjh=1.2 vstep=0

* supplies
VDD vdd0 0 {vdd}
RDD vdd0 vdd 10
VDDI vdd vddi 0
VSS vss 0 0

* bias stand-in, built as the bias block builds VBN and VBP
IBN vdd vbn 250n
XBN vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBP vbp vss 250n
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
XDUT vddi vss inj injb vinjh vinjl injn vbn vbp injsw
XCINJ injn sense sky130_fd_pr__cap_mim_m3_1 W=1.45 L=1.45 MF=1
VQ sense load 0
CLOAD load vss 1p
RLOAD load vss 1G

.option chgtol=1e-17 reltol=3e-4

.control
set noaskquit
set failed = 0
let charges = vector(3)
let charges[0] = 0
let charges[1] = 830
let charges[2] = 1620
let kicks = vector(3)
let returns = vector(3)
let ramps = vector(3)
let k = 0
while k lt 3
  let q = charges[k]
  let step = q * 1.602e-19 / 5.12e-15
  alterparam vstep = $&step
  reset
  save v(injn) i(vq) i(vddi)
  echo "running an injection of $&q e"
  tran 10n 40u 0 50n
  set tranplot = $curplot
  let rest = 0
  let low = 0
  let after = 0
  let back = 9u
  let idd = 0
  meas tran rest find v(injn) at=4.9u
  meas tran low find v(injn) at=8.9u
  meas tran after find v(injn) at=9.02u
  meas tran idd avg i(vddi) from=1u to=4.9u
  if q gt 0
    let away = abs(v(injn) - rest)
    let back = -1
    meas tran back when away=1e-4 cross=LAST from=9.05u to=39.9u
  end
  linearize v(injn)
  set linplot = $curplot
  let upper = v(injn)[1060,3900]
  let lower = v(injn)[960,3800]
  let ramp = vecmax(upper - lower) / 1u
  setplot const
  let kicks[k] = {$tranplot}.after - {$tranplot}.low
  let returns[k] = {$tranplot}.back - 9u
  let ramps[k] = {$linplot}.ramp
  let idd = {$tranplot}.idd
  let idd_na = idd * 1e9
  let kick_mv = 1e3 * kicks[k]
  let return_us = 1e6 * returns[k]
  let ramp_pa = 1e12 * 5.12e-15 * ramps[k]
  echo "charge $&q e: release $&kick_mv mV, return $&ramp_pa pA into SENSE, back in $&return_us us"
  destroy $linplot
  destroy $tranplot
  let k = k + 1
end

* Print the figures
let kick_mv = 1e3 * kicks[1]
let ret_pa = 1e12 * 5.12e-15 * ramps[1]
let ret_us = 1e6 * returns[1]
let fast_us = 1e6 * returns[2]
let zero_kick_mv = 1e3 * kicks[0]
if returns[1] lt 0
  set failed = 1
  let ret_us = 999
end
if returns[2] lt 0
  set failed = 1
  let fast_us = 999
end
echo "zero_kick_mv = $&zero_kick_mv"
echo "kick_mv = $&kick_mv"
echo "ret_pa = $&ret_pa"
echo "ret_us = $&ret_us"
echo "fast_us = $&fast_us"
echo "idd_na = $&idd_na"

* fail the run on a missing figure
if $failed = 1
  echo "miss: a return did not come back within the run"
  quit 1
end
quit 0
.endc
.end
