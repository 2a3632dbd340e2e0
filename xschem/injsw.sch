v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=INJ}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=INJB}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VINJH}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VINJL}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=INJN}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=VBN}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=VBP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPL
W=1
L=0.35
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VINJL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INJB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {low-Vt PMOS alone, since an NMOS is nearly off with VINJL above 0.8 V; 2 ns edge into 400 fF} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=MB1
W=0.42
L=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l5 sig_type=std_logic lab=NSTACK}
C {devices/lab_pin.sym} 430 0 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 470 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {same geometry as the bias MOPF pair, about 10 nA} 490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MB2
W=0.42
L=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l9 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 30 0 1 {name=l11 sig_type=std_logic lab=NSTACK}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 0 0 0 {name=MBD
W=8
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1370 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l14 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1370 30 0 1 {name=l15 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1370 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {same geometry as the bias VPF diode} 1390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MR1
W=0.42
L=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l19 sig_type=std_logic lab=RSTACK}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {same geometry as the csa MPF pair, 16 to 17.5 I_sat, so the ramp follows I_sat over the corners} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 0 0 0 {name=MR2
W=0.42
L=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2270 -30 0 1 {name=l21 sig_type=std_logic lab=RSTACK}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l22 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2270 30 0 1 {name=l23 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 2270 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {ramp source, an 830 e return takes 21 to 27 us at I_sat / 4.5 into SENSE} 2290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MS
W=0.6
L=0.35
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=CMID}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=INJ}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {opens the clamp path while INJ is high, so the C_inj calibration sees no clamp; its turn-on charge cancels MPL's release} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 260 0 0 {name=MC
W=1
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 470 230 0 1 {name=l29 sig_type=std_logic lab=VINJH}
C {devices/lab_pin.sym} 430 260 0 0 {name=l30 sig_type=std_logic lab=CLAMPG}
C {devices/lab_pin.sym} 470 290 0 1 {name=l31 sig_type=std_logic lab=CMID}
C {devices/lab_pin.sym} 470 260 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {clamp, ties INJN to VINJH once the ramp arrives; low-Vt for 1.2 V of gate drive} 490 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MCT
W=0.42
L=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 230 0 1 {name=l33 sig_type=std_logic lab=CTAIL}
C {devices/lab_pin.sym} 880 260 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 290 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 260 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {comparator tail, about 55 nA} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 260 0 0 {name=MCP
W=2
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1370 230 0 1 {name=l37 sig_type=std_logic lab=CDIODE}
C {devices/lab_pin.sym} 1330 260 0 0 {name=l38 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1370 290 0 1 {name=l39 sig_type=std_logic lab=CTAIL}
C {devices/lab_pin.sym} 1370 260 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MCM
W=2
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l41 sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l42 sig_type=std_logic lab=VINJH}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l43 sig_type=std_logic lab=CTAIL}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 260 0 0 {name=MCD
W=0.84
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2270 230 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2230 260 0 0 {name=l46 sig_type=std_logic lab=CDIODE}
C {devices/lab_pin.sym} 2270 290 0 1 {name=l47 sig_type=std_logic lab=CDIODE}
C {devices/lab_pin.sym} 2270 260 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {low-Vt mirror load keeps the pair out of triode up to VINJH = 1.5 V at 1.62 V} 2290 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MCO
W=0.84
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=CDIODE}
C {devices/lab_pin.sym} 20 550 0 1 {name=l51 sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 520 0 0 {name=MCS
W=0.42
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 470 490 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 520 0 0 {name=l54 sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} 470 550 0 1 {name=l55 sig_type=std_logic lab=CLAMPG}
C {devices/lab_pin.sym} 470 520 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {half the load's W/L at the same L, so the clamp is on at balance and INJN rests within 50 uV of VINJH} 490 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MCN
W=0.42
L=12
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 490 0 1 {name=l57 sig_type=std_logic lab=CLAMPG}
C {devices/lab_pin.sym} 880 520 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 550 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 520 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {about 20 nA, 1.5 times MCS at balance} 940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 520 0 0 {name=MKT
W=0.42
L=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1370 490 0 1 {name=l61 sig_type=std_logic lab=KTAIL}
C {devices/lab_pin.sym} 1330 520 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1370 550 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1370 520 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {knee tail, about 30 nA} 1390 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=MKH1
W=1
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l65 sig_type=std_logic lab=KOUT}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l66 sig_type=std_logic lab=VINJH}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l67 sig_type=std_logic lab=KTAIL}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {two units against five put the knee at n U_T ln 2.5, 32 to 40 mV over the corners} 1840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 520 0 0 {name=MKH2
W=1
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2270 490 0 1 {name=l69 sig_type=std_logic lab=KOUT}
C {devices/lab_pin.sym} 2230 520 0 0 {name=l70 sig_type=std_logic lab=VINJH}
C {devices/lab_pin.sym} 2270 550 0 1 {name=l71 sig_type=std_logic lab=KTAIL}
C {devices/lab_pin.sym} 2270 520 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MKL1
W=1
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 750 0 1 {name=l73 sig_type=std_logic lab=KDIODE}
C {devices/lab_pin.sym} -20 780 0 0 {name=l74 sig_type=std_logic lab=VINJL}
C {devices/lab_pin.sym} 20 810 0 1 {name=l75 sig_type=std_logic lab=KTAIL}
C {devices/lab_pin.sym} 20 780 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {knee between every 830 e step and every 1620 e step over the cap corners} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 780 0 0 {name=MKL2
W=1
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 470 750 0 1 {name=l77 sig_type=std_logic lab=KDIODE}
C {devices/lab_pin.sym} 430 780 0 0 {name=l78 sig_type=std_logic lab=VINJL}
C {devices/lab_pin.sym} 470 810 0 1 {name=l79 sig_type=std_logic lab=KTAIL}
C {devices/lab_pin.sym} 470 780 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MKL3
W=1
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 750 0 1 {name=l81 sig_type=std_logic lab=KDIODE}
C {devices/lab_pin.sym} 880 780 0 0 {name=l82 sig_type=std_logic lab=VINJL}
C {devices/lab_pin.sym} 920 810 0 1 {name=l83 sig_type=std_logic lab=KTAIL}
C {devices/lab_pin.sym} 920 780 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 780 0 0 {name=MKL4
W=1
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1370 750 0 1 {name=l85 sig_type=std_logic lab=KDIODE}
C {devices/lab_pin.sym} 1330 780 0 0 {name=l86 sig_type=std_logic lab=VINJL}
C {devices/lab_pin.sym} 1370 810 0 1 {name=l87 sig_type=std_logic lab=KTAIL}
C {devices/lab_pin.sym} 1370 780 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=MKL5
W=1
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l89 sig_type=std_logic lab=KDIODE}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l90 sig_type=std_logic lab=VINJL}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l91 sig_type=std_logic lab=KTAIL}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 780 0 0 {name=MKD
W=1
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2270 750 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2230 780 0 0 {name=l94 sig_type=std_logic lab=KDIODE}
C {devices/lab_pin.sym} 2270 810 0 1 {name=l95 sig_type=std_logic lab=KDIODE}
C {devices/lab_pin.sym} 2270 780 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MKO
W=1
L=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l98 sig_type=std_logic lab=KDIODE}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l99 sig_type=std_logic lab=KOUT}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 1040 0 0 {name=MKS
W=0.42
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 470 1010 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 1040 0 0 {name=l102 sig_type=std_logic lab=KOUT}
C {devices/lab_pin.sym} 470 1070 0 1 {name=l103 sig_type=std_logic lab=FAST}
C {devices/lab_pin.sym} 470 1040 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {second stage, FAST is high above the knee} 490 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=MKN
W=0.42
L=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l105 sig_type=std_logic lab=FAST}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1040 0 0 {name=MFN
W=0.42
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1370 1010 0 1 {name=l109 sig_type=std_logic lab=FASTB}
C {devices/lab_pin.sym} 1330 1040 0 0 {name=l110 sig_type=std_logic lab=FAST}
C {devices/lab_pin.sym} 1370 1070 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1370 1040 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1040 0 0 {name=MFP
W=0.42
L=0.15
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l114 sig_type=std_logic lab=FAST}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l115 sig_type=std_logic lab=FASTB}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2250 1040 0 0 {name=MFS
W=4
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2270 1010 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2230 1040 0 0 {name=l118 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 2270 1070 0 1 {name=l119 sig_type=std_logic lab=FSOURCE}
C {devices/lab_pin.sym} 2270 1040 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {fast return, about 9 nA, 1620 e back in 2 to 4 us so the shaper settles before the next injection} 2290 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MFW
W=0.42
L=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l121 sig_type=std_logic lab=FSOURCE}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l122 sig_type=std_logic lab=FASTB}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l123 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {L = 1 um, a short switch leaks 0.5 nA at 70 C} 40 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1560 0 0 {name=CWI
value=3f
m=1}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l125 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {wire estimates, 2 fF a node, 1 fF on COUT, 3 fF on INJN} 40 1600 0 0 0.2 0.2 {}
C {devices/capa.sym} 450 1560 0 0 {name=CWINJ
value=2f
m=1}
C {devices/lab_pin.sym} 450 1530 0 1 {name=l127 sig_type=std_logic lab=INJ}
C {devices/lab_pin.sym} 450 1590 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 900 1560 0 0 {name=CWINJB
value=2f
m=1}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l129 sig_type=std_logic lab=INJB}
C {devices/lab_pin.sym} 900 1590 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1350 1560 0 0 {name=CWVINJH
value=2f
m=1}
C {devices/lab_pin.sym} 1350 1530 0 1 {name=l131 sig_type=std_logic lab=VINJH}
C {devices/lab_pin.sym} 1350 1590 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1800 1560 0 0 {name=CWVINJL
value=2f
m=1}
C {devices/lab_pin.sym} 1800 1530 0 1 {name=l133 sig_type=std_logic lab=VINJL}
C {devices/lab_pin.sym} 1800 1590 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2250 1560 0 0 {name=CWVBN
value=2f
m=1}
C {devices/lab_pin.sym} 2250 1530 0 1 {name=l135 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2250 1590 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 1820 0 0 {name=CWNSTACK
value=2f
m=1}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l137 sig_type=std_logic lab=NSTACK}
C {devices/lab_pin.sym} 0 1850 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 450 1820 0 0 {name=CWPBIAS
value=2f
m=1}
C {devices/lab_pin.sym} 450 1790 0 1 {name=l139 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 450 1850 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 900 1820 0 0 {name=CWRSTACK
value=2f
m=1}
C {devices/lab_pin.sym} 900 1790 0 1 {name=l141 sig_type=std_logic lab=RSTACK}
C {devices/lab_pin.sym} 900 1850 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1350 1820 0 0 {name=CWCMID
value=2f
m=1}
C {devices/lab_pin.sym} 1350 1790 0 1 {name=l143 sig_type=std_logic lab=CMID}
C {devices/lab_pin.sym} 1350 1850 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1800 1820 0 0 {name=CWCTAIL
value=2f
m=1}
C {devices/lab_pin.sym} 1800 1790 0 1 {name=l145 sig_type=std_logic lab=CTAIL}
C {devices/lab_pin.sym} 1800 1850 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2250 1820 0 0 {name=CWCDIODE
value=2f
m=1}
C {devices/lab_pin.sym} 2250 1790 0 1 {name=l147 sig_type=std_logic lab=CDIODE}
C {devices/lab_pin.sym} 2250 1850 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 2080 0 0 {name=CWCOUT
value=1f
m=1}
C {devices/lab_pin.sym} 0 2050 0 1 {name=l149 sig_type=std_logic lab=COUT}
C {devices/lab_pin.sym} 0 2110 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 450 2080 0 0 {name=CWCLAMPG
value=2f
m=1}
C {devices/lab_pin.sym} 450 2050 0 1 {name=l151 sig_type=std_logic lab=CLAMPG}
C {devices/lab_pin.sym} 450 2110 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 900 2080 0 0 {name=CWKTAIL
value=2f
m=1}
C {devices/lab_pin.sym} 900 2050 0 1 {name=l153 sig_type=std_logic lab=KTAIL}
C {devices/lab_pin.sym} 900 2110 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1350 2080 0 0 {name=CWKDIODE
value=2f
m=1}
C {devices/lab_pin.sym} 1350 2050 0 1 {name=l155 sig_type=std_logic lab=KDIODE}
C {devices/lab_pin.sym} 1350 2110 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1800 2080 0 0 {name=CWKOUT
value=2f
m=1}
C {devices/lab_pin.sym} 1800 2050 0 1 {name=l157 sig_type=std_logic lab=KOUT}
C {devices/lab_pin.sym} 1800 2110 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2250 2080 0 0 {name=CWFAST
value=2f
m=1}
C {devices/lab_pin.sym} 2250 2050 0 1 {name=l159 sig_type=std_logic lab=FAST}
C {devices/lab_pin.sym} 2250 2110 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 0 2340 0 0 {name=CWFASTB
value=2f
m=1}
C {devices/lab_pin.sym} 0 2310 0 1 {name=l161 sig_type=std_logic lab=FASTB}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 450 2340 0 0 {name=CWFSOURCE
value=2f
m=1}
C {devices/lab_pin.sym} 450 2310 0 1 {name=l163 sig_type=std_logic lab=FSOURCE}
C {devices/lab_pin.sym} 450 2370 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2600 0 0 {name=CL1 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2570 0 1 {name=l165 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {73 units of the C_inj geometry, about 375 fF, so the ramp in C_inj's terms holds over the cap corners} 40 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2600 0 0 {name=CL2 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2570 0 1 {name=l167 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 200 2630 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2600 0 0 {name=CL3 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2570 0 1 {name=l169 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 400 2630 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2600 0 0 {name=CL4 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2570 0 1 {name=l171 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 600 2630 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2600 0 0 {name=CL5 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2570 0 1 {name=l173 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 800 2630 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2600 0 0 {name=CL6 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2570 0 1 {name=l175 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1000 2630 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2600 0 0 {name=CL7 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2570 0 1 {name=l177 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1200 2630 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2600 0 0 {name=CL8 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2570 0 1 {name=l179 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1400 2630 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2600 0 0 {name=CL9 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2570 0 1 {name=l181 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1600 2630 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2600 0 0 {name=CL10 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2570 0 1 {name=l183 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1800 2630 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2600 0 0 {name=CL11 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2570 0 1 {name=l185 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 2000 2630 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 2600 0 0 {name=CL12 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 2570 0 1 {name=l187 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 2200 2630 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2740 0 0 {name=CL13 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2710 0 1 {name=l189 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 0 2770 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2740 0 0 {name=CL14 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2710 0 1 {name=l191 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 200 2770 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2740 0 0 {name=CL15 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2710 0 1 {name=l193 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 400 2770 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2740 0 0 {name=CL16 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2710 0 1 {name=l195 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 600 2770 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2740 0 0 {name=CL17 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2710 0 1 {name=l197 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 800 2770 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2740 0 0 {name=CL18 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2710 0 1 {name=l199 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1000 2770 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2740 0 0 {name=CL19 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2710 0 1 {name=l201 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1200 2770 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2740 0 0 {name=CL20 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2710 0 1 {name=l203 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1400 2770 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2740 0 0 {name=CL21 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2710 0 1 {name=l205 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1600 2770 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2740 0 0 {name=CL22 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2710 0 1 {name=l207 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1800 2770 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2740 0 0 {name=CL23 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2710 0 1 {name=l209 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 2000 2770 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 2740 0 0 {name=CL24 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 2710 0 1 {name=l211 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 2200 2770 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2880 0 0 {name=CL25 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2850 0 1 {name=l213 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 0 2910 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2880 0 0 {name=CL26 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2850 0 1 {name=l215 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 200 2910 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2880 0 0 {name=CL27 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2850 0 1 {name=l217 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 400 2910 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2880 0 0 {name=CL28 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2850 0 1 {name=l219 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 600 2910 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2880 0 0 {name=CL29 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2850 0 1 {name=l221 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 800 2910 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2880 0 0 {name=CL30 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2850 0 1 {name=l223 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1000 2910 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2880 0 0 {name=CL31 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2850 0 1 {name=l225 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1200 2910 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2880 0 0 {name=CL32 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2850 0 1 {name=l227 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1400 2910 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2880 0 0 {name=CL33 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2850 0 1 {name=l229 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1600 2910 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2880 0 0 {name=CL34 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2850 0 1 {name=l231 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1800 2910 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2880 0 0 {name=CL35 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2850 0 1 {name=l233 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 2000 2910 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 2880 0 0 {name=CL36 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 2850 0 1 {name=l235 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 2200 2910 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3020 0 0 {name=CL37 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2990 0 1 {name=l237 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 0 3050 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3020 0 0 {name=CL38 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2990 0 1 {name=l239 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 200 3050 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3020 0 0 {name=CL39 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2990 0 1 {name=l241 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 400 3050 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3020 0 0 {name=CL40 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2990 0 1 {name=l243 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 600 3050 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3020 0 0 {name=CL41 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2990 0 1 {name=l245 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 800 3050 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 3020 0 0 {name=CL42 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2990 0 1 {name=l247 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1000 3050 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3020 0 0 {name=CL43 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2990 0 1 {name=l249 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1200 3050 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3020 0 0 {name=CL44 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2990 0 1 {name=l251 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1400 3050 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3020 0 0 {name=CL45 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2990 0 1 {name=l253 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1600 3050 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3020 0 0 {name=CL46 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2990 0 1 {name=l255 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1800 3050 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3020 0 0 {name=CL47 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2990 0 1 {name=l257 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 2000 3050 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 3020 0 0 {name=CL48 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 2990 0 1 {name=l259 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 2200 3050 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3160 0 0 {name=CL49 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3130 0 1 {name=l261 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 0 3190 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3160 0 0 {name=CL50 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 3130 0 1 {name=l263 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 200 3190 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3160 0 0 {name=CL51 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 3130 0 1 {name=l265 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 400 3190 0 1 {name=l266 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3160 0 0 {name=CL52 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 3130 0 1 {name=l267 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 600 3190 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3160 0 0 {name=CL53 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 3130 0 1 {name=l269 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 800 3190 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 3160 0 0 {name=CL54 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 3130 0 1 {name=l271 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1000 3190 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3160 0 0 {name=CL55 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 3130 0 1 {name=l273 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1200 3190 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3160 0 0 {name=CL56 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 3130 0 1 {name=l275 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1400 3190 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3160 0 0 {name=CL57 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 3130 0 1 {name=l277 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1600 3190 0 1 {name=l278 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3160 0 0 {name=CL58 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 3130 0 1 {name=l279 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1800 3190 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3160 0 0 {name=CL59 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 3130 0 1 {name=l281 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 2000 3190 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 3160 0 0 {name=CL60 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 3130 0 1 {name=l283 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 2200 3190 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3300 0 0 {name=CL61 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3270 0 1 {name=l285 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 0 3330 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3300 0 0 {name=CL62 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 3270 0 1 {name=l287 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 200 3330 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3300 0 0 {name=CL63 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 3270 0 1 {name=l289 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 400 3330 0 1 {name=l290 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3300 0 0 {name=CL64 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 3270 0 1 {name=l291 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 600 3330 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3300 0 0 {name=CL65 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 3270 0 1 {name=l293 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 800 3330 0 1 {name=l294 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 3300 0 0 {name=CL66 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 3270 0 1 {name=l295 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1000 3330 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3300 0 0 {name=CL67 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 3270 0 1 {name=l297 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1200 3330 0 1 {name=l298 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 3300 0 0 {name=CL68 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 3270 0 1 {name=l299 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1400 3330 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3300 0 0 {name=CL69 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 3270 0 1 {name=l301 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1600 3330 0 1 {name=l302 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3300 0 0 {name=CL70 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 3270 0 1 {name=l303 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 1800 3330 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3300 0 0 {name=CL71 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 3270 0 1 {name=l305 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 2000 3330 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 3300 0 0 {name=CL72 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 3270 0 1 {name=l307 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 2200 3330 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3440 0 0 {name=CL73 model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3410 0 1 {name=l309 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 0 3470 0 1 {name=l310 sig_type=std_logic lab=VSS}
T {Test-pulse switch} -400 -140 0 0 0.4 0.4 {}
T {VBP is not used} -360 320 0 0 0.2 0.2 {}
