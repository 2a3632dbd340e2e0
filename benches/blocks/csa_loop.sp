csa loop gain
.include build/netlist/bias.spice
.include build/netlist/csa.spice
.option gmin=1e-15
.param vdd=1.8 vsupply={vdd}

* supply and logic levels
Vsupply supply 0 dc {vsupply}
Rsupply supply vdd 10
Cdecouple vdd 0 10p
Vrst rstdrive 0 0
Rrst rstdrive rst 1k
Vrstb rstbdrive 0 {vsupply}
Rrstb rstbdrive rstb 1k
Vinjh injdrive 0 1.0
Rinjh injdrive injn 1k

* bias and amplifier
Xbias vdd 0 vbl vbn vbp vpi vnk vcp vcn vpf bias
Xcsa vdd 0 sense out injn rst rstb vpi vnk vcp vcn vpf csa

* sensor with its leakage
Csensor sense 0 220f
Ileak sense 0 0.2p

* shaper stand-in
XCd out a sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
Rd a vbl 2.4meg

* holds and drive that measure the capacitance from AMP to SENSE, idle at 1e-21 F
Vholdsense sense sense_hold dc 0
Choldsense sense_hold 0 1e-21
Choldg xcsa.g 0 1e-21
Vdrive drive 0 dc 0 ac 0
Cdrive drive xcsa.amp 1e-21

* loop break in the feedback capacitance, with the probe in series at AMP, ahead of the follower
* A negative copy of the whole capacitance from AMP to SENSE cancels C_f and any wiring beside
* it, as in an extracted cell, and a positive copy behind the probe closes the loop again.
Ccancel xcsa.amp sense 1e-21
Vprobe probe xcsa.amp dc 0 ac 0
Iprobe 0 probe dc 0 ac 0
Cfcopy probe sense 1e-21

.control
set noaskquit

* take the closed-loop operating point
op
let out_closed = v(xcsa.amp)
let g_closed = v(xcsa.g)
echo "closed loop: AMP = $&out_closed V, G = $&g_closed V"
set out_closed = "$&out_closed"

* measure the capacitance from AMP to SENSE with G and SENSE held and AMP driven
alter choldsense capacitance = 1
alter choldg capacitance = 1
alter cdrive capacitance = 1
alter vdrive acmag = 1
ac lin 1 1meg 1meg
let cf = imag(i(vholdsense) / v(xcsa.amp)) / (2 * pi * 1e6)
alter choldsense capacitance = 1e-21
alter choldg capacitance = 1e-21
alter cdrive capacitance = 1e-21
alter vdrive acmag = 0
if cf < 1e-15 | cf > 10e-15
  echo "ERROR: the capacitance from AMP to SENSE reads $&cf F"
  quit 1
end

* move it behind the probe
alter ccancel capacitance = -$&cf
alter cfcopy capacitance = $&cf
echo "C_f = $&cf F moved to the probe"

* check the operating point with the probe in
op
let out_probe = v(xcsa.amp)
let g_probe = v(xcsa.g)
let shift = abs(out_probe - $out_closed)
let offset = abs(out_probe - g_probe)
echo "probe in: AMP = $&out_probe V, G = $&g_probe V"
let supply_level = v(vdd)
if out_probe < 0.2 | out_probe > supply_level - 0.2
  echo "ERROR: AMP at $&out_probe V is not at a working level"
  quit 1
end
if shift > 20m
  echo "ERROR: the probe moved AMP by $&shift V"
  quit 1
end
if offset > 20m
  echo "ERROR: AMP is $&offset V away from G"
  quit 1
end

* inject voltage in series
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 40 1k 1g
let vx = v(xcsa.amp)
let vy = v(probe)
let tv = -vx / vy
set voltage_plot = $curplot

* inject current into the node
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 1g
let ia = i(vprobe)
let tiv = ia / (1 - ia)
let tvv = {$voltage_plot}.tv
let tloop = (tvv * tiv - 1) / (tvv + tiv + 2)
let loopmag = mag(tloop)
let loopdeg = 180 / pi * cph(tloop)

* find crossover and margin
meas ac ugf when loopmag = 1 fall = last
if length(ugf) = 0
  echo "ERROR: no unity-gain crossing"
  quit 1
end
meas ac phase_at_ugf find loopdeg at = ugf
let pm = 180 + phase_at_ugf

* fold the unwrapped phase back into one turn
let turn = 0
while turn < 4
  if pm > 180
    let pm = pm - 360
  end
  if pm <= -180
    let pm = pm + 360
  end
  let turn = turn + 1
end
let ugfm = ugf / 1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugfm"
quit 0
.endc
.end
