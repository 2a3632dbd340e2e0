startup bench: supply ramp with RST held as the controller holds it
.include netlist/tulip_pixel.spice
.include benches/fixture.spice
.option gmin=1e-15
.param vdd=1.8 ramp=10u release=51.35u

* Test-pulse low level at rest
Vinjl vinjl_src 0 dc {vinjh}

* Supply ramp from 0 V through its source impedance
* The DC values give the operating point with RST released, the PWL the ramp.
Vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Rsupply supply vdd 10
Cdecouple vdd 0 100p

* RST high from the start until 2048 cycles after reset release, as tulip_cal drives it
Vrst rst_src 0 dc 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release + 2n} 0)
Rrst rst_src rst_in 1k

* Other logic inputs at mid code
Vt3 t3_src 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Rt3 t3_src t3_in 1k
Vt2 t2_src 0 0
Rt2 t2_src t2_in 1k
Vt1 t1_src 0 0
Rt1 t1_src t1_in 1k
Vt0 t0_src 0 0
Rt0 t0_src t0_in 1k
Vinj inj_src 0 0
Rinj inj_src inj_in 1k

.control
set noaskquit
setplot const

* Take the operating point with reset released
op
set opplot = $curplot
setplot const
let vgf_op = {$opplot}.v(xchan.xcsa.vgf)
let g_op = {$opplot}.v(xchan.xcsa.g)
let amp_op = {$opplot}.v(xchan.xcsa.amp)
let out_op = {$opplot}.v(xchan.out)
let vbl_v = {$opplot}.v(xchan.vbl)
echo "operating point: VGF $&vgf_op V, G $&g_op V, AMP $&amp_op V, OUT $&out_op V, VBL $&vbl_v V"
echo "vbl_v = $&vbl_v"

* Ramp the supply from zero, release reset, and find the last exit from a 2 mV band
* The band is 2 mV at every node. At VGF, 2 mV moves I_sat by about 6%, and at AMP and OUT it
* means a drift current through M_f of about 7% of I_sat. Either changes M_f's conductance by
* about 6%, which moves the 830 e peak at SH by about 0.5% (4 e), scaled from the 4.7% that a
* drift of 57% of I_sat gave at 60 C. G follows AMP through the feedback.
save v(xchan.xcsa.vgf) v(xchan.xcsa.g) v(xchan.xcsa.amp) v(xchan.out)
tran 20n 320u 0 100n uic
set tranplot = $curplot
let band = 2m
let last = length(time) - 1
let finish = time[last]
let error_vgf = abs(v(xchan.xcsa.vgf) - vgf_op)
let error_g = abs(v(xchan.xcsa.g) - g_op)
let error_amp = abs(v(xchan.xcsa.amp) - amp_op)
let error_out = abs(v(xchan.out) - out_op)
let end_vgf = error_vgf[last]
let end_g = error_g[last]
let end_amp = error_amp[last]
let end_out = error_out[last]
let settle_vgf = -1
let settle_g = -1
let settle_amp = -1
let settle_out = -1
meas tran settle_vgf when error_vgf=2m cross=last
meas tran settle_g when error_g=2m cross=last
meas tran settle_amp when error_amp=2m cross=last
meas tran settle_out when error_out=2m cross=last
setplot const
let finish = {$tranplot}.finish
let end_vgf = {$tranplot}.end_vgf
let end_g = {$tranplot}.end_g
let end_amp = {$tranplot}.end_amp
let end_out = {$tranplot}.end_out
let settle = vecmax({$tranplot}.settle_vgf)
let settle = settle * (settle gt {$tranplot}.settle_g) + {$tranplot}.settle_g * (settle le {$tranplot}.settle_g)
let settle = settle * (settle gt {$tranplot}.settle_amp) + {$tranplot}.settle_amp * (settle le {$tranplot}.settle_amp)
let settle = settle * (settle gt {$tranplot}.settle_out) + {$tranplot}.settle_out * (settle le {$tranplot}.settle_out)
let settle_us = 1e6 * settle

* Refuse a run that ended early or outside the band
if finish lt 319u
  echo "miss: the transient stopped at $&finish s"
  let settle_us = 9999
end
if end_vgf gt 2m
  echo "miss: VGF ends outside the band"
  let settle_us = 9999
end
if end_g gt 2m
  echo "miss: G ends outside the band"
  let settle_us = 9999
end
if end_amp gt 2m
  echo "miss: AMP ends outside the band"
  let settle_us = 9999
end
if end_out gt 2m
  echo "miss: OUT ends outside the band"
  let settle_us = 9999
end
echo "settle_us = $&settle_us"
quit 0
.endc
.end
