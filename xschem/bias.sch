v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=VBL}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=VPI}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=VNK}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=VCP}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=VCN}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=VPF}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1A
W=2
L=4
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {master mirror, 2 units a branch} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MP1B
W=2
L=4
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
C {devices/lab_pin.sym} 470 30 0 1 {name=l5 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 430 0 0 0 {name=l6 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP2A
W=2
L=4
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
C {devices/lab_pin.sym} 920 30 0 1 {name=l9 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1350 0 0 0 {name=MP2B
W=2
L=4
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
C {devices/lab_pin.sym} 1370 30 0 1 {name=l13 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l14 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1370 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1370 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN1
W=4
L=1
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
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l17 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {master, weak inversion at 0.5 uA} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 0 0 0 {name=MN2A
W=4
L=1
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
C {devices/lab_pin.sym} 2270 -30 0 1 {name=l21 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 2230 0 0 0 {name=l22 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 2270 30 0 1 {name=l23 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 2270 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {K = 8 units of MN1} 2290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN2B
W=4
L=1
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 260 0 0 {name=MN2C
W=4
L=1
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
C {devices/lab_pin.sym} 470 230 0 1 {name=l29 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 430 260 0 0 {name=l30 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 470 290 0 1 {name=l31 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 470 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MN2D
W=4
L=1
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
C {devices/lab_pin.sym} 920 230 0 1 {name=l33 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 880 260 0 0 {name=l34 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 920 290 0 1 {name=l35 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 920 260 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 260 0 0 {name=MN2E
W=4
L=1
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
C {devices/lab_pin.sym} 1370 230 0 1 {name=l37 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1330 260 0 0 {name=l38 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1370 290 0 1 {name=l39 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1370 260 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MN2F
W=4
L=1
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
C {devices/lab_pin.sym} 1820 230 0 1 {name=l41 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l42 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l43 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 260 0 0 {name=MN2G
W=4
L=1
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
C {devices/lab_pin.sym} 2270 230 0 1 {name=l45 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 2230 260 0 0 {name=l46 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 2270 290 0 1 {name=l47 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 2270 260 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN2H
W=4
L=1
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
C {devices/lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 20 550 0 1 {name=l51 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 520 0 0 {name=RB
W=0.35
L=142
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 490 0 1 {name=l53 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 450 550 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 430 520 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {sets 0.5 uA, n U_T ln 8 over R} 490 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=MSU1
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
C {devices/lab_pin.sym} 920 550 0 1 {name=l56 sig_type=std_logic lab=SU1}
C {devices/lab_pin.sym} 880 520 0 0 {name=l57 sig_type=std_logic lab=SU1}
C {devices/lab_pin.sym} 920 490 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 520 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {start-up pull-up, diode stack in weak inversion} 940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 520 0 0 {name=MSU2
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
C {devices/lab_pin.sym} 1370 550 0 1 {name=l60 sig_type=std_logic lab=SU2}
C {devices/lab_pin.sym} 1330 520 0 0 {name=l61 sig_type=std_logic lab=SU2}
C {devices/lab_pin.sym} 1370 490 0 1 {name=l62 sig_type=std_logic lab=SU1}
C {devices/lab_pin.sym} 1370 520 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=MSU3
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
C {devices/lab_pin.sym} 1820 550 0 1 {name=l64 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l65 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l66 sig_type=std_logic lab=SU2}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2250 520 0 0 {name=MSD
W=1
L=1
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
C {devices/lab_pin.sym} 2270 490 0 1 {name=l68 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 2230 520 0 0 {name=l69 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 2270 550 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2270 520 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {start-up release} 2290 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MST
W=0.42
L=1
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
C {devices/lab_pin.sym} 20 750 0 1 {name=l72 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} -20 780 0 0 {name=l73 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 20 810 0 1 {name=l74 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 20 780 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {start-up injection} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 780 0 0 {name=MOBN
W=2
L=4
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
C {devices/lab_pin.sym} 470 810 0 1 {name=l76 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 430 780 0 0 {name=l77 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 470 750 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 780 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {250 nA} 490 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MBN
W=2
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
C {devices/lab_pin.sym} 920 750 0 1 {name=l80 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 880 780 0 0 {name=l81 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 810 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 780 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {VBN unit} 940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 780 0 0 {name=MOBP
W=2
L=1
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
C {devices/lab_pin.sym} 1370 750 0 1 {name=l84 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1330 780 0 0 {name=l85 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1370 810 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1370 780 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {250 nA} 1390 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 780 0 0 {name=MBP
W=2
L=4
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
C {devices/lab_pin.sym} 1820 810 0 1 {name=l88 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l89 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {VBP unit} 1840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 780 0 0 {name=MOBL
W=2
L=4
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
C {devices/lab_pin.sym} 2270 810 0 1 {name=l92 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 2230 780 0 0 {name=l93 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 2270 750 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2270 780 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {250 nA} 2290 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MBL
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
C {devices/lab_pin.sym} 20 1010 0 1 {name=l96 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l97 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {baseline diode, strong inversion so PTAT current cancels V_T drift} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1040 0 0 {name=MCBL
W=10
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
C {devices/lab_pin.sym} 470 1010 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 430 1040 0 0 {name=l101 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 470 1070 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 1040 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {VBL decoupling} 490 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=MOPI
W=2
L=1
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
C {devices/lab_pin.sym} 920 1010 0 1 {name=l104 sig_type=std_logic lab=VPI}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l105 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {250 nA} 940 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 1040 0 0 {name=MPI
W=0.5
L=4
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
C {devices/lab_pin.sym} 1370 1070 0 1 {name=l108 sig_type=std_logic lab=VPI}
C {devices/lab_pin.sym} 1330 1040 0 0 {name=l109 sig_type=std_logic lab=VPI}
C {devices/lab_pin.sym} 1370 1010 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1370 1040 0 1 {name=l111 sig_type=std_logic lab=VDD}
T {VPI unit, csa fold source is 28 units} 1390 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1040 0 0 {name=MCPI
W=5
L=5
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
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l113 sig_type=std_logic lab=VPI}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l115 sig_type=std_logic lab=VDD}
T {VPI decoupling} 1840 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 1040 0 0 {name=MONK
W=2
L=4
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
C {devices/lab_pin.sym} 2270 1070 0 1 {name=l116 sig_type=std_logic lab=VNK}
C {devices/lab_pin.sym} 2230 1040 0 0 {name=l117 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 2270 1010 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2270 1040 0 1 {name=l119 sig_type=std_logic lab=VDD}
T {250 nA} 2290 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNK
W=0.5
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
C {devices/lab_pin.sym} 20 1270 0 1 {name=l120 sig_type=std_logic lab=VNK}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l121 sig_type=std_logic lab=VNK}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {VNK unit, csa sink is 4 units} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1300 0 0 {name=MCNK
W=5
L=5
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
C {devices/lab_pin.sym} 470 1270 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 430 1300 0 0 {name=l125 sig_type=std_logic lab=VNK}
C {devices/lab_pin.sym} 470 1330 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 1300 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {VNK decoupling} 490 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MOCP
W=1
L=1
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
C {devices/lab_pin.sym} 920 1270 0 1 {name=l128 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l129 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {125 nA} 940 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 1300 0 0 {name=MCPL
W=0.42
L=4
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
C {devices/lab_pin.sym} 1370 1330 0 1 {name=l132 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1330 1300 0 0 {name=l133 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1370 1270 0 1 {name=l134 sig_type=std_logic lab=CPU}
C {devices/lab_pin.sym} 1370 1300 0 1 {name=l135 sig_type=std_logic lab=VDD}
T {csa fold cascode density} 1390 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=MCPU1
W=0.42
L=13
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
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l136 sig_type=std_logic lab=CPU}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l137 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l138 sig_type=std_logic lab=CPM}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l139 sig_type=std_logic lab=VDD}
T {sets the fold source V_DS} 1840 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 1300 0 0 {name=MCPU2
W=0.42
L=13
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
C {devices/lab_pin.sym} 2270 1330 0 1 {name=l140 sig_type=std_logic lab=CPM}
C {devices/lab_pin.sym} 2230 1300 0 0 {name=l141 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2270 1270 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2270 1300 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MOCN1
W=2
L=4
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
C {devices/lab_pin.sym} 20 1590 0 1 {name=l144 sig_type=std_logic lab=OCN}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l145 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l147 sig_type=std_logic lab=VDD}
T {125 nA, two units in series} 40 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 1560 0 0 {name=MOCN2
W=2
L=4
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
C {devices/lab_pin.sym} 470 1590 0 1 {name=l148 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 430 1560 0 0 {name=l149 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 470 1530 0 1 {name=l150 sig_type=std_logic lab=OCN}
C {devices/lab_pin.sym} 470 1560 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1560 0 0 {name=MCNL
W=0.42
L=0.84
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
C {devices/lab_pin.sym} 920 1530 0 1 {name=l152 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l153 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 920 1590 0 1 {name=l154 sig_type=std_logic lab=CNU}
C {devices/lab_pin.sym} 920 1560 0 1 {name=l155 sig_type=std_logic lab=VSS}
T {csa output cascode density} 940 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1560 0 0 {name=MCNU1
W=0.42
L=13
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
C {devices/lab_pin.sym} 1370 1530 0 1 {name=l156 sig_type=std_logic lab=CNU}
C {devices/lab_pin.sym} 1330 1560 0 0 {name=l157 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1370 1590 0 1 {name=l158 sig_type=std_logic lab=CNM}
C {devices/lab_pin.sym} 1370 1560 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {sets the sink V_DS} 1390 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1560 0 0 {name=MCNU2
W=0.42
L=13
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
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l160 sig_type=std_logic lab=CNM}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l161 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1560 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1560 0 0 {name=MOPF1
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
C {devices/lab_pin.sym} 2270 1530 0 1 {name=l164 sig_type=std_logic lab=VPF}
C {devices/lab_pin.sym} 2230 1560 0 0 {name=l165 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 2270 1590 0 1 {name=l166 sig_type=std_logic lab=OPF}
C {devices/lab_pin.sym} 2270 1560 0 1 {name=l167 sig_type=std_logic lab=VSS}
T {about 10 nA, two in series} 2290 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MOPF2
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
C {devices/lab_pin.sym} 20 1790 0 1 {name=l168 sig_type=std_logic lab=OPF}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l169 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 1820 0 0 {name=MPFD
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
C {devices/lab_pin.sym} 470 1850 0 1 {name=l172 sig_type=std_logic lab=VPF}
C {devices/lab_pin.sym} 430 1820 0 0 {name=l173 sig_type=std_logic lab=VPF}
C {devices/lab_pin.sym} 470 1790 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 1820 0 1 {name=l175 sig_type=std_logic lab=VDD}
T {VPF diode at 10 nA, the csa MPF pair takes about 1/400} 490 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1820 0 0 {name=MCPF
W=2
L=2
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
C {devices/lab_pin.sym} 920 1850 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l177 sig_type=std_logic lab=VPF}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1820 0 1 {name=l179 sig_type=std_logic lab=VDD}
T {VPF decoupling} 940 1860 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2150 0 0 {name=CWVBL
value=5f
m=1}
C {devices/lab_pin.sym} 0 2120 0 1 {name=cwvbl1 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 0 2180 0 1 {name=cwvbl2 sig_type=std_logic lab=VSS}
T {wire estimate, line across the channel} 40 2190 0 0 0.2 0.2 {}
C {devices/capa.sym} 450 2150 0 0 {name=CWVBN
value=5f
m=1}
C {devices/lab_pin.sym} 450 2120 0 1 {name=cwvbn1 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 450 2180 0 1 {name=cwvbn2 sig_type=std_logic lab=VSS}
T {wire estimate, line across the channel} 490 2190 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2150 0 0 {name=CWVBP
value=5f
m=1}
C {devices/lab_pin.sym} 900 2120 0 1 {name=cwvbp1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 900 2180 0 1 {name=cwvbp2 sig_type=std_logic lab=VSS}
T {wire estimate, line across the channel} 940 2190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1350 2150 0 0 {name=CWVPI
value=5f
m=1}
C {devices/lab_pin.sym} 1350 2120 0 1 {name=cwvpi1 sig_type=std_logic lab=VPI}
C {devices/lab_pin.sym} 1350 2180 0 1 {name=cwvpi2 sig_type=std_logic lab=VSS}
T {wire estimate, line across the channel} 1390 2190 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 2150 0 0 {name=CWVNK
value=5f
m=1}
C {devices/lab_pin.sym} 1800 2120 0 1 {name=cwvnk1 sig_type=std_logic lab=VNK}
C {devices/lab_pin.sym} 1800 2180 0 1 {name=cwvnk2 sig_type=std_logic lab=VSS}
T {wire estimate, line across the channel} 1840 2190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2250 2150 0 0 {name=CWVCP
value=5f
m=1}
C {devices/lab_pin.sym} 2250 2120 0 1 {name=cwvcp1 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2250 2180 0 1 {name=cwvcp2 sig_type=std_logic lab=VSS}
T {wire estimate, line across the channel} 2290 2190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 2150 0 0 {name=CWVCN
value=5f
m=1}
C {devices/lab_pin.sym} 2700 2120 0 1 {name=cwvcn1 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2700 2180 0 1 {name=cwvcn2 sig_type=std_logic lab=VSS}
T {wire estimate, line across the channel} 2740 2190 0 0 0.2 0.2 {}
C {devices/capa.sym} 3150 2150 0 0 {name=CWVPF
value=5f
m=1}
C {devices/lab_pin.sym} 3150 2120 0 1 {name=cwvpf1 sig_type=std_logic lab=VPF}
C {devices/lab_pin.sym} 3150 2180 0 1 {name=cwvpf2 sig_type=std_logic lab=VSS}
T {wire estimate, line across the channel} 3190 2190 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 2150 0 0 {name=CWPREF
value=2f
m=1}
C {devices/lab_pin.sym} 3600 2120 0 1 {name=cwpref1 sig_type=std_logic lab=PREF}
C {devices/lab_pin.sym} 3600 2180 0 1 {name=cwpref2 sig_type=std_logic lab=VSS}
T {wire estimate} 3640 2190 0 0 0.2 0.2 {}
C {devices/capa.sym} 4050 2150 0 0 {name=CWNREF
value=2f
m=1}
C {devices/lab_pin.sym} 4050 2120 0 1 {name=cwnref1 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 4050 2180 0 1 {name=cwnref2 sig_type=std_logic lab=VSS}
T {wire estimate} 4090 2190 0 0 0.2 0.2 {}
