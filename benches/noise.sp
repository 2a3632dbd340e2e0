noise bench: ENC at SH from .noise and the gain of a sensor pulse
.include netlist/tulip_pixel.spice
.include benches/fixture.spice
.option gmin=1e-15
.param vdd=1.8

* Test-pulse low level, set for a nominal C_inj
Vinjl vinjl_src 0 dc {vinjh} pwl(0 {vinjh} 1 {vinjh})

* Supply and logic inputs at mid code, reset released
.include benches/steady.spice
Vinj inj_src 0 pulse(0 {vdd} 30u 2n 2n 8u 100u)
Rinj inj_src inj_in 1k

.control
set noaskquit
setplot const

* Integrate the output noise at SH - VBL
noise v(xchan.sh, xchan.vbl) isignal dec 20 100 100meg 1
set noiseplot = $curplot
setplot const
let vnoise = {$noiseplot}.onoise_total
let vnoise_uv = 1e6 * vnoise
echo "output noise at SH, integrated 100 Hz to 100 MHz: $&vnoise_uv uV rms"

* Take the gain from a 200 e sensor pulse, then from a 200 e injection at nominal C_inj
alterparam qsig = 200
alterparam tsig = 5u
reset
let vlow = 1.2 - 200 * 1.602e-19 / 5.12e-15
alter @vinjl[pwl] = [ 0 $&vlow 1 $&vlow ]
save v(xchan.sh) v(xchan.vbl)
tran 10n 50u 0 20n
set tranplot = $curplot
let w = v(xchan.sh) - v(xchan.vbl)
let base = -1
let top = -1
let base_inj = -1
let top_inj = -1
meas tran base find w at=4.9u
meas tran top max w from=5u to=25u
meas tran base_inj find w at=29.9u
meas tran top_inj max w from=30u to=50u
setplot const
let gain = ({$tranplot}.top - {$tranplot}.base) / 200
let gain_inj = ({$tranplot}.top_inj - {$tranplot}.base_inj) / 200
let gain_uv = 1e6 * gain
let enc_e = vnoise / gain
let enc_inj_e = vnoise / gain_inj
echo "gain from the sensor pulse: $&gain_uv uV/e"
echo "enc_inj_e = $&enc_inj_e"
echo "enc_e = $&enc_e"

* List each device's share of the output noise, in V rms at SH
echo "noise shares follow (V rms at SH; divide by the gain for electrons)"
setplot $noiseplot
print all
quit 0
.endc
.end
