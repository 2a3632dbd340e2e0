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

* Copy of C_f outside the cell, with the probe in series
* The bench moves C_f's value from the kit capacitor in the cell to this copy, so the loop is
* broken at one point while every load stays on AMP and SENSE.
Vprobe probe xchan.xcsa.amp dc 0 ac 0
Iprobe 0 probe dc 0 ac 0
Cfcopy probe sense 1e-21

.control
set noaskquit
setplot const

* Take the closed-loop operating point
op
set opplot = $curplot
setplot const
let amp_closed = {$opplot}.v(xchan.xcsa.amp)

* Move the feedback capacitor to the probe and check the operating point
let cf = @c.xchan.xcsa.xcf.c1[capacitance]
alter @c.xchan.xcsa.xcf.c1[capacitance] = 1e-21
alter cfcopy capacitance = $&cf
op
set opplot = $curplot
setplot const
let amp_probe = {$opplot}.v(xchan.xcsa.amp)
let g_probe = {$opplot}.v(xchan.xcsa.g)
let shift = abs(amp_probe - amp_closed)
let offset = abs(amp_probe - g_probe)
let cf_ff = 1e15 * cf
echo "C_f $&cf_ff fF, AMP $&amp_probe V with the probe, G $&g_probe V"
let usable = (shift lt 20m) * (offset lt 20m)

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
let turns = floor(phase / 360)
let phase = phase - 360 * turns - 360
let pm_deg = 180 + phase
let ugf_mhz = ugf / 1e6
echo "ugf_mhz = $&ugf_mhz"
if usable eq 0
  echo "miss: the probe moved AMP, or AMP is away from G, so the loop is not at its operating point"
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
