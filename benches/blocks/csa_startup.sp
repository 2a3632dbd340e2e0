csa start-up
.include build/netlist/bias.spice
.include build/netlist/csa.spice
.option gmin=1e-15
.param vdd=1.8 vsupply={vdd}
.param ramp=10u
.param release={ramp + 51.2u}

* supply ramp and reset as the controller drives them
Vsupply supply 0 dc {vsupply} pwl(0 0 {ramp} {vsupply})
Rsupply supply vdd 10
Cdecouple vdd 0 10p
Vrst rstdrive 0 dc 0 pwl(0 0 {ramp} {vsupply} {release} {vsupply} {release + 2n} 0)
Rrst rstdrive rst 1k
Vrstb rstbdrive 0 dc {vsupply} pwl(0 0 {release} 0 {release + 2n} {vsupply})
Rrstb rstbdrive rstb 1k
Vinjh injdrive 0 dc 1.0 pwl(0 0 {ramp} 1.0)
Rinjh injdrive injn 1k

* bias and amplifier
Xbias vdd 0 vbl vbn vbp vpi vnk vcp vcn vpf bias
Xcsa vdd 0 sense out injn rst rstb vpi vnk vcp vcn vpf csa

* sensor with its leakage
Csensor sense 0 220f
Ileak sense 0 dc 0.2p pwl(0 0 {ramp} 0.2p)

* shaper stand-in
XCd out a sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
Rd a vbl 2.4meg

.control
set noaskquit
save v(xcsa.vgf) v(xcsa.g) v(out)

* take the operating point with reset released
op
let vgf_op = v(xcsa.vgf)
let g_op = v(xcsa.g)
let out_op = v(out)
echo "operating point: VGF = $&vgf_op V, G = $&g_op V, OUT = $&out_op V"
set vgf_op = "$&vgf_op"
set g_op = "$&g_op"
set out_op = "$&out_op"

* ramp the supply and release reset
let end_time = 0
tran 20n 320u 0 100n uic
let end_time = time[length(time) - 1]
if end_time < 319u
  echo "ERROR: the transient stopped at $&end_time s"
  quit 1
end
let band = 2m
let vgf_error = abs(v(xcsa.vgf) - $vgf_op)
let g_error = abs(v(xcsa.g) - $g_op)
let out_error = abs(v(out) - $out_op)
let last = length(time) - 1
if vgf_error[last] > band | g_error[last] > band | out_error[last] > band
  echo "ERROR: a node ends outside the band"
  print vgf_error[last] g_error[last] out_error[last]
  quit 1
end

* find the last exit from the band
let vgf_settle = -1
let g_settle = -1
let out_settle = -1
meas tran vgf_settle when vgf_error = 2m cross = last
meas tran g_settle when g_error = 2m cross = last
meas tran out_settle when out_error = 2m cross = last
if vgf_settle < 0 | g_settle < 0 | out_settle < 0
  echo "ERROR: a node never left the band"
  quit 1
end
let settle = vgf_settle
if g_settle > settle
  let settle = g_settle
end
if out_settle > settle
  let settle = out_settle
end
let settle_us = settle / 1u
echo "settle_us = $&settle_us"
quit 0
.endc
.end
