power bench: idle supply power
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

.control
set noaskquit

* Average the idle supply current over the second half of the run
save i(vsupply) v(supply)
tran 20n 40u 0 100n
let current = -1
let level = -1
meas tran current avg i(vsupply) from=20u to=40u
meas tran level avg v(supply) from=20u to=40u
let p_uw = -1e6 * current * level
echo "p_uw = $&p_uw"
quit 0
.endc
.end
