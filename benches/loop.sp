loop bench: charge amplifier loop gain and phase margin
.include netlist/tulip_pixel.spice
.include benches/fixture.spice
.option gmin=1e-15
.param vdd=1.8

* Test-pulse low level at rest
Vinjl vinjl_src 0 dc {vinjh}

* Supply and logic inputs at mid code, reset released
.include benches/steady.spice
Vinj inj_src 0 0
Rinj inj_src inj_in 1k

* Holds and drive that measure the capacitance from AMP to SENSE, idle at 1e-21 F
Vholdsense sense sense_hold dc 0
Choldsense sense_hold 0 1e-21
Choldg xchan.xcsa.g 0 1e-21
Vdrive drive 0 dc 0 ac 0
Cdrive drive xchan.xcsa.amp 1e-21

* Loop break in the feedback capacitance, with the probe in series
* An extracted cell renumbers its devices, so C_f can't be altered by name, and its wiring adds
* capacitance in parallel. A negative copy of the whole capacitance from AMP to SENSE cancels it,
* and a positive copy behind the probe closes the loop again, so every load stays in place.
Ccancel xchan.xcsa.amp sense 1e-21
Vprobe probe xchan.xcsa.amp dc 0 ac 0
Iprobe 0 probe dc 0 ac 0
Cfcopy probe sense 1e-21

.control
set noaskquit
setplot const
let pm_deg = -1
let cfb_ff = -1

* Take the closed-loop operating point
op
set opplot = $curplot
setplot const
let amp_closed = {$opplot}.v(xchan.xcsa.amp)
let g_closed = {$opplot}.v(xchan.xcsa.g)

* Measure the capacitance from AMP to SENSE with G and SENSE held and AMP driven
alter choldsense capacitance = 1
alter choldg capacitance = 1
alter cdrive capacitance = 1
alter vdrive acmag = 1
ac lin 1 1meg 1meg
set hold_plot = $curplot
setplot const
let cfb = imag({$hold_plot}.i(vholdsense) / {$hold_plot}.v(xchan.xcsa.amp)) / (2 * pi * 1e6)
alter choldsense capacitance = 1e-21
alter choldg capacitance = 1e-21
alter cdrive capacitance = 1e-21
alter vdrive acmag = 0
let cfb_ff = 1e15 * cfb
echo "cfb_ff = $&cfb_ff"

* Move it behind the probe and check the operating point
alter ccancel capacitance = -$&cfb
alter cfcopy capacitance = $&cfb
op
set opplot = $curplot
setplot const
let amp_probe = {$opplot}.v(xchan.xcsa.amp)
let g_probe = {$opplot}.v(xchan.xcsa.g)
let shift = abs(amp_probe - amp_closed)
let offset = abs(amp_probe - g_probe)
echo "closed loop: AMP $&amp_closed V, G $&g_closed V; probe in: AMP $&amp_probe V, G $&g_probe V"
let usable = (shift lt 20m) * (offset lt 20m) * (cfb_ff gt 1) * (cfb_ff lt 10)

* Inject voltage in series, then current into the node
alter vprobe acmag = 1
ac dec 40 1k 1g
set voltage_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 1g
set current_plot = $curplot
let tv = -{$voltage_plot}.v(xchan.xcsa.amp) / {$voltage_plot}.v(probe)
let ia = i(vprobe)
let ti = ia / (1 - ia)
let tloop = (tv * ti - 1) / (tv + ti + 2)
let loopmag = mag(tloop)
let loopdeg = 180 / pi * cph(tloop)

* Find crossover and margin
let ugf = -1
let phase = -1
meas ac ugf when loopmag=1 fall=last
meas ac phase find loopdeg at=ugf
setplot const
let ugf = {$current_plot}.ugf
let phase = {$current_plot}.phase

* Fold the continuous phase into one turn before adding 180 degrees
let turns = floor(phase / 360)
let phase = phase - 360 * turns - 360
let pm_deg = 180 + phase
let ugf_mhz = ugf / 1e6
echo "ugf_mhz = $&ugf_mhz"
if usable eq 0
  echo "miss: the probe moved AMP, AMP is away from G, or the feedback capacitance is out of range"
  let pm_deg = -1
end
if ugf lt 0
  echo "miss: no unity-gain crossing"
  let pm_deg = -1
end
echo "pm_deg = $&pm_deg"
quit 0
.endc
.end
