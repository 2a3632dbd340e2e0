disc block bench
.include build/netlist/disc.spice
.include build/netlist/tdac.spice
.param vdd=1.80 code=8
.param vbl=0.8
.param b3={floor(code/8)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* supplies, one source for each block
VDD vdd0 0 {vdd}
RDD vdd0 vdd 10
VDDD vdd vddd 0
VDDT vdd vddt 0
VSS vss 0 0

* bias stand-in, built as the bias block builds VBN, VBP and VBL
IBN vdd vbn 250n
XBN vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBP vbp vss 250n
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VBL0 vbl0 vss {vbl}
RBL vbl0 vbl 100k
CBL vbl vss 1p

* trim code through kit inverters
VC3 c3 vss {(1-b3)*vdd}
VC2 c2 vss {(1-b2)*vdd}
VC1 c1 vss {(1-b1)*vdd}
VC0 c0 vss {(1-b0)*vdd}
XI3 c3 vss vss vdd vdd t3 sky130_fd_sc_hd__inv_2
XI2 c2 vss vss vdd vdd t2 sky130_fd_sc_hd__inv_2
XI1 c1 vss vss vdd vdd t1 sky130_fd_sc_hd__inv_2
XI0 c0 vss vss vdd vdd t0 sky130_fd_sc_hd__inv_2
XJ3 t3 vss vss vdd vdd t3b sky130_fd_sc_hd__inv_2
XJ2 t2 vss vss vdd vdd t2b sky130_fd_sc_hd__inv_2
XJ1 t1 vss vss vdd vdd t1b sky130_fd_sc_hd__inv_2
XJ0 t0 vss vss vdd vdd t0b sky130_fd_sc_hd__inv_2

* slow ramp on SH, 0.05 mV/us, through the shaper's output impedance
VSH sh0 vbl PWL(0 -2m 20u -2m 470u 20m)
RSH sh0 sh 10Meg
CSH sh vss 110f

* devices under test and the kit inverter that DISC drives
XD vddd vss sh vbl iop ion vbn vbp disc disc
XT vddt vss t3 t2 t1 t0 t3b t2b t1b t0b iop ion vbn vbp tdac
XL disc vss vss vdd vdd discb sky130_fd_sc_hd__inv_2

.control
save v(sh) v(vbl) v(disc) i(vddd) i(vddt) v(xd.o2)
set failed = 0

* find the trip point at three codes
foreach c 0 8 15
  echo "running code $c"
  alterparam code=$c
  reset
  tran 50n 470u

  * locate the single rising edge of DISC after the ramp starts
  let n = length(time)
  let above = (v(disc) gt 0.9) * (time gt 25u)
  let k = floor(n - mean(above)*n + 0.5)
  let flips = floor(mean(abs(above[1,n-1] - above[0,n-2]))*(n-1) + 0.5)
  if flips <> 1
    echo "no single trip inside the ramp at code $c"
    set failed = 1
    let k = n - 1
  end
  let w = (0.9 - v(disc)[k-1]) / (v(disc)[k] - v(disc)[k-1])
  let vtrip = v(sh)[k-1] + w*(v(sh)[k] - v(sh)[k-1])
  let vref = v(vbl)[k-1] + w*(v(vbl)[k] - v(vbl)[k-1])
  let thr_mv = (vtrip - vref)*1e3
  echo "thr_mv_$c = $&thr_mv"
  if $c = 8
    let idle = (time gt 5u) * (time lt 20u)
    let idd_disc_ua = 1e6 * mean(i(vddd) * idle) / mean(idle)
    let idd_tdac_ua = 1e6 * mean(i(vddt) * idle) / mean(idle)
    echo "idd_disc_ua = $&idd_disc_ua"
    echo "idd_tdac_ua = $&idd_tdac_ua"
  end
  set thr$c = "$&thr_mv"
end
let step_mv = ($thr15 - $thr0)/15
echo "step_mv = $&step_mv"

* static trip point and DC gain to the output inverter's input
foreach c 0 8 15
  alterparam code=$c
  reset
  dc VSH -0.005 0.02 0.00002
  let vin = v(sh) - v(vbl)
  let n = length(vin)
  let above = v(disc) gt 0.9
  let k = floor(n - mean(above)*n + 0.5)
  let flips = floor(mean(abs(above[1,n-1] - above[0,n-2]))*(n-1) + 0.5)
  if flips <> 1
    echo "no single static trip at code $c"
    set failed = 1
    let k = n - 1
  end
  let w = (0.9 - v(disc)[k-1]) / (v(disc)[k] - v(disc)[k-1])
  let thr_dc_mv = 1e3 * (vin[k-1] + w*(vin[k] - vin[k-1]))
  echo "thr_dc_mv_$c = $&thr_dc_mv"
  if $c = 8
    let gain = abs(deriv(v(xd.o2)))
    let gain_db = 20*log10(vecmax(gain))
    echo "gain_db = $&gain_db"
    if gain_db < 60
      set failed = 1
    end
  end
end

* fail the run on a missing figure
if $failed = 1
  echo "disc bench failed"
  quit 1
end
quit 0
.endc
.end
