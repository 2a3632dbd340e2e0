shaper block bench
.include build/netlist/shaper.spice
.include build/netlist/disc.spice
.include build/netlist/tdac.spice
.param vdd=1.80 q=1620
.param vbl=0.8

* supplies
VDD vdd0 0 {vdd}
RDD vdd0 vdd 10
VSS vss 0 0

* bias stand-in, built as the bias block builds VBN, VBP, VBL and VPF
IBN vdd vbn 250n
XBN vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBP vbp vss 250n
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VBL0 vbl0 vss {vbl}
RBL vbl0 vbl 100k
CBL vbl vss 1p
IPF vpf vss 6n
XPF vpf vpf vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* amplifier stand-in, step of q/C_f behind 50 kohm
* The decay follows a saturating M_f, whose current is I_sat (1 - exp(-V / U_T)), with a small-signal
* time constant of 3 us, so that the shaper's replica of M_f has the shape that it cancels.
.param ut=25.9m tauf=3u
BOUT out0 vss V=0.45 + {ut}*ln(1 + (exp({q}*1.602e-19/3e-15/{ut}*min(max((time-3u)/2n,0),1)) - 1)*exp(-max(time-3u,0)/{tauf}))
ROUT out0 out 50k

* device under test
XSH vdd vss out sh vbl vbn vbp vpf shaper

* next stage at mid code
VT1 t1 vss {vdd}
XIT1 t1 vss vss vdd vdd tb1 sky130_fd_sc_hd__inv_2
XIT0 vss vss vss vdd vdd tb0 sky130_fd_sc_hd__inv_2
XD vdd vss sh vbl iop ion vbn vbp disc disc
XT vdd vss t1 vss vss vss tb1 tb0 tb0 tb0 iop ion vbn vbp tdac

.control
save v(sh) v(vbl) v(xsh.vgr) v(vdd)
set failed = 0

* sweep the charge
foreach n 100 400 830 1200 1620
  echo "running $n e"
  alterparam q=$n
  reset
  tran 5n 16u
  let pk = -1
  let tp = -1
  meas tran base find v(sh) at=2.99u
  let y = v(sh) - base
  meas tran pk max y from=3u to=16u
  meas tran tp when y=pk*0.999999 rise=1
  if pk <= 0
    set failed = 1
  end
  if tp < 3.05u
    set failed = 1
  end
  if tp > 14u
    echo "peak at the window's edge"
    set failed = 1
  end
  let peak_mv = pk*1e3
  let tpeak_us = (tp - 3u)*1e6
  echo "peak_mv_$n = $&peak_mv"
  echo "tpeak_us_$n = $&tpeak_us"
  if $n = 830
    let uv_per_e = pk/830*1e6
    echo "uv_per_e = $&uv_per_e"
  end
  if $n = 1620
    echo "tpeak_us = $&tpeak_us"
    let rep_vds_mv = (v(vdd)[0] - v(xsh.vgr)[0])*1e3
    echo "rep_vds_mv = $&rep_vds_mv"
  end
end

* fail the run on a missing figure
if $failed = 1
  echo "shaper bench failed"
  quit 1
end
quit 0
.endc
.end
