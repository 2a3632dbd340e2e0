replica bench: M_f resistance against the input current, replica-biased and with a fixed gate
.option gmin=1e-15
.param vdd=1.8 vsupply={vdd}

* supply and logic levels
Vsupply supply 0 dc {vsupply}
Rsupply supply vdd 10
Cdecouple vdd 0 10p
Vrst rstdrive 0 dc 0
Rrst rstdrive rst 1k
Vrstb rstbdrive 0 dc {vsupply}
Rrstb rstbdrive rstb 1k
Vinjh injdrive 0 dc 1.0 ac 0 pulse(1.0 0.99 5u 2n 2n 1 2)
Rinjh injdrive injn 1k
Vinjq quietdrive 0 dc 1.0
Rinjq quietdrive injq 1k

Xbias vdd 0 vbl vbn vbp vpi vnk vcp vcn vpf bias

* input-branch stand-in at twice the bias unit current
XMstandin vpi2 vpi2 vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Istandin vpi2 0 500n

* amplifiers at 1x and 2x input current, replica bias
Xnominal vdd 0 sense1 out1 injn rst rstb vpi vnk vcp vcn vpf csa
Xdouble vdd 0 sense2 out2 injq rst rstb vpi2 vnk vcp vcn vpf csa

* the same with the feedback gate held fixed
Xnominalfixed vdd 0 sense3 out3 injq rst rstb vpi vnk vcp vcn vpf csa
Xdoublefixed vdd 0 sense4 out4 injq rst rstb vpi2 vnk vcp vcn vpf csa
Vgf3 xnominalfixed.vgf 0 dc 0.9
Vgf4 xdoublefixed.vgf 0 dc 0.9

* sensors and shaper stand-ins
Csensor1 sense1 0 220f
Isignal1 sense1 0 dc 0 ac 0
Csensor2 sense2 0 220f
Csensor3 sense3 0 220f
Csensor4 sense4 0 220f
XCd1 out1 a1 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCd2 out2 a2 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCd3 out3 a3 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCd4 out4 a4 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
Rd1 a1 vbl 2.4meg
Rd2 a2 vbl 2.4meg
Rd3 a3 vbl 2.4meg
Rd4 a4 vbl 2.4meg

* test currents into G
Ig1 0 xnominal.g dc 0
Ig2 0 xdouble.g dc 0
Ig3 0 xnominalfixed.g dc 0
Ig4 0 xdoublefixed.g dc 0

.control
set noaskquit

* set the stand-in to twice the bias unit and hold the fixed gates at the nominal VGF
op
let unit = abs(@m.xbias.xmpi.msky130_fd_pr__pfet_01v8[id])
let twice = 2 * unit
alter istandin dc = $&twice
let vgf_nominal = v(xnominal.vgf)
alter vgf3 dc = $&vgf_nominal
alter vgf4 dc = $&vgf_nominal
echo "VPI unit = $&unit A, stand-in = $&twice A, VGF = $&vgf_nominal V"
let supply_nominal = v(supply)
set supply_nominal = "$&supply_nominal"

* measure G and M_f resistance with +-1 pA into G
op
let g_1x = v(xnominal.g)
let g_2x = v(xdouble.g)
let vgf_2x = v(xdouble.vgf)
let rg_1x = v(xnominal.rg)
let rg_2x = v(xdouble.rg)
echo "replica G at $&rg_1x V and $&rg_2x V"
echo "G at $&g_1x V and $&g_2x V, VGF 2x = $&vgf_2x V"
alter ig1 dc = 1p
alter ig2 dc = 1p
alter ig3 dc = 1p
alter ig4 dc = 1p
op
let up1 = v(xnominal.amp)
let up2 = v(xdouble.amp)
let up3 = v(xnominalfixed.amp)
let up4 = v(xdoublefixed.amp)
set up1 = "$&up1"
set up2 = "$&up2"
set up3 = "$&up3"
set up4 = "$&up4"
alter ig1 dc = -1p
alter ig2 dc = -1p
alter ig3 dc = -1p
alter ig4 dc = -1p
op
let rf1 = (v(xnominal.amp) - $up1) / 2p
let rf2 = (v(xdouble.amp) - $up2) / 2p
let rf3 = (v(xnominalfixed.amp) - $up3) / 2p
let rf4 = (v(xdoublefixed.amp) - $up4) / 2p
if rf1 <= 0 | rf2 <= 0 | rf3 <= 0 | rf4 <= 0
  echo "ERROR: a feedback resistance is not positive"
  quit 1
end
let rf_1x_gohm = rf1 / 1e9
let rf_2x_gohm = rf2 / 1e9
let rf_ratio = rf2 / rf1
let rf_ratio_fixed = rf4 / rf3
echo "rf_1x_gohm = $&rf_1x_gohm"
echo "rf_2x_gohm = $&rf_2x_gohm"
echo "rf_ratio = $&rf_ratio"
echo "rf_ratio_fixed = $&rf_ratio_fixed"
alter ig1 dc = 0
alter ig2 dc = 0
alter ig3 dc = 0
alter ig4 dc = 0

* pull current out of G until M_f saturates, at both supply ends
alter vsupply dc = 1.62
alter vrstb dc = 1.62
dc ig1 0 -80p -0.5p
let vds = v(xnominal.amp) - v(xnominal.g)
let pull_1v62 = 1
meas dc pull_1v62 when vds = 0.15 cross = 1
if pull_1v62 > 0
  echo "ERROR: M_f did not saturate at 1.62 V"
  quit 1
end
let isat_pa_1v62 = -pull_1v62 / 1p
set isat_1v62 = "$&isat_pa_1v62"
alter vsupply dc = 1.98
alter vrstb dc = 1.98
dc ig1 0 -80p -0.5p
let vds = v(xnominal.amp) - v(xnominal.g)
let pull_1v98 = 1
meas dc pull_1v98 when vds = 0.15 cross = 1
if pull_1v98 > 0
  echo "ERROR: M_f did not saturate at 1.98 V"
  quit 1
end
let isat_pa_1v98 = -pull_1v98 / 1p
echo "isat_pa_1v62 = $isat_1v62"
echo "isat_pa_1v98 = $&isat_pa_1v98"
alter vsupply dc = $supply_nominal
alter vrstb dc = $supply_nominal

* take C_inj against a sensor current at 1 MHz, so that it needs no device name inside csa
alter isignal1 acmag = 1
ac lin 1 1meg 1meg
set sigplot = $curplot
alter isignal1 acmag = 0
alter vinjh acmag = 1
ac lin 1 1meg 1meg
set injplot = $curplot
alter vinjh acmag = 0
setplot const
let cinj = mag({$injplot}.v(xnominal.amp)) / (mag({$sigplot}.v(xnominal.amp)) * 2 * pi * 1e6)

* step INJN down by 10 mV and take the gain at AMP
tran 10n 20u 0 20n
let out_base = -1
let out_peak = -1
meas tran out_base find v(xnominal.amp) at = 4.9u
meas tran out_peak max v(xnominal.amp) from = 5u to = 20u
let slope = deriv(v(xnominal.amp))
let peak_time = 20u
meas tran peak_time when slope = 0 fall = 1 from = 5.01u
if out_base < 0 | out_peak < 0
  echo "ERROR: charge step not measured"
  quit 1
end
if peak_time > 19u
  echo "ERROR: OUT peaks at the end of its window"
  quit 1
end
let charge = cinj * 10m
let electrons = charge / 1.602e-19
let step = out_peak - out_base
let cf_eff_ff = charge / step / 1f
let gain_uv_per_e = step / electrons / 1u
echo "C_inj = $&cinj F, $&electrons electrons, OUT step $&step V"
echo "gain_uv_per_e = $&gain_uv_per_e"
echo "cf_eff_ff = $&cf_eff_ff"
quit 0
.endc
.end
