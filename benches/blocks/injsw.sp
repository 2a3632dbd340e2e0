injsw block bench
.include build/netlist/injsw.spice
.param vdd=1.80 vinjh=0.9 vstep=0.052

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

* INJ and INJB from kit inverters, high from 5 us to 25 us
VIN in vss PULSE(0 {vdd} 5u 2n 2n 20u 100u)
XI1 in vss vss vdd vdd injb sky130_fd_sc_hd__inv_2
XI2 injb vss vss vdd vdd inj sky130_fd_sc_hd__inv_2

* device under test, C_inj into the sensor and C_c load
XDUT vddi vss inj injb vinjh vinjl injn vbn vbp injsw
XCINJ injn sense sky130_fd_pr__cap_mim_m3_1 W=1.4 L=1.4 MF=1
VQ sense load 0
CLOAD load vss 520f
RLOAD load vss 1G

.control
save v(injn) i(vq) i(vddi)
set failed = 0
echo "running one injection"
tran 2n 90u
let t90 = -1
let t10 = -1
let r10 = -1
let r90 = -1
meas tran vhold find v(injn) at=4.9u
meas tran vlow find v(injn) at=24.9u
meas tran vend find v(injn) at=89u
let swing = vhold - vlow
meas tran t90 when v(injn)='vhold-0.1*swing' fall=1
meas tran t10 when v(injn)='vhold-0.9*swing' fall=1
meas tran r10 when v(injn)='vlow+0.1*swing' rise=1
meas tran r90 when v(injn)='vlow+0.9*swing' rise=1
meas tran qin integ i(vq) from=4.9u to=6u
meas tran qret integ i(vq) from=25u to=89u
meas tran idd avg i(vddi) from=1u to=4.9u
if t10 < 0 | r90 < 0 | swing < 0.01
  set failed = 1
end
let inj_fall_ns = (t10 - t90)*1e9
let ret_us = (r90 - r10)*1e6
let q_e = -qin/1.602e-19
let q_ret_e = qret/1.602e-19
let c_inj_ff = -qin/swing*1e15
let settle_mv = (vhold - vend)*1e3
let idd_na = idd*1e9
echo "inj_fall_ns = $&inj_fall_ns"
echo "ret_us = $&ret_us"
echo "q_e = $&q_e"
echo "q_ret_e = $&q_ret_e"
echo "c_inj_ff = $&c_inj_ff"
echo "settle_mv = $&settle_mv"
echo "idd_na = $&idd_na"

* fail the run on a missing figure
if $failed = 1
  echo "injsw bench failed"
  quit 1
end
quit 0
.endc
.end
