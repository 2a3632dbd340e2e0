v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=SENSE}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=INJN}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=RST}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=RSTB}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=VPI}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=VNK}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=VCP}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=VCN}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=VPF}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MIN
W=35
L=0.5
nf=28
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=FOLD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input, 6 uA in weak inversion, low Vt for the kit's far lower 1/f noise, which keeps ENC under 80 e with the drawn core's wiring on G and SENSE} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MSRC
W=14
L=4
nf=28
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 470 30 0 1 {name=l5 sig_type=std_logic lab=FOLD}
C {devices/lab_pin.sym} 430 0 0 0 {name=l6 sig_type=std_logic lab=VPIF}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {fold source 7 uA, 28 VPI units, strong inversion for low gm} 490 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MCP
W=2
L=0.5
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
C {devices/lab_pin.sym} 920 30 0 1 {name=l9 sig_type=std_logic lab=AMP}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 sig_type=std_logic lab=VCPF}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l11 sig_type=std_logic lab=FOLD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=FOLD}
T {fold cascode 1 uA, weak inversion for gm at the fold pole, own n-well on FOLD} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=MCN
W=2
L=0.5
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
C {devices/lab_pin.sym} 1370 -30 0 1 {name=l13 sig_type=std_logic lab=AMP}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l14 sig_type=std_logic lab=VCNF}
C {devices/lab_pin.sym} 1370 30 0 1 {name=l15 sig_type=std_logic lab=NSINK}
C {devices/lab_pin.sym} 1370 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {output cascode 1 uA} 1390 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MSNK
W=2
L=4
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l17 sig_type=std_logic lab=NSINK}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l18 sig_type=std_logic lab=VNKF}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {output sink 1 uA, 4 VNK units} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CC model=cap_mim_m3_1 W=40 L=12.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l23 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 0 290 0 1 {name=l24 sig_type=std_logic lab=SENSE}
T {C_c 2 pF with CC2, sensor AC coupling inside the loop, large so the gate capacitance counts less in the noise} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 260 0 0 {name=CF model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 230 0 1 {name=l25 sig_type=std_logic lab=AMP}
C {devices/lab_pin.sym} 450 290 0 1 {name=l26 sig_type=std_logic lab=SENSE}
T {C_f 2.9 fF kit value, 3.1 fF with the drawn core's wiring from AMP to G and SENSE, bottom plate on SENSE's plate} 490 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 260 0 0 {name=CINJ model=cap_mim_m3_1 W=1.45 L=1.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 1 {name=l27 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 900 290 0 1 {name=l28 sig_type=std_logic lab=SENSE}
T {C_inj 5.1 fF kit value, bottom plate on SENSE's plate} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 260 0 0 {name=MF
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
C {devices/lab_pin.sym} 1370 230 0 1 {name=l29 sig_type=std_logic lab=AMP}
C {devices/lab_pin.sym} 1330 260 0 0 {name=l30 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 1370 290 0 1 {name=l31 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1370 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {continuous reset, I_sat about 20 pA, L short against negative C_ds} 1390 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MRST
W=0.84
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
C {devices/lab_pin.sym} 1820 230 0 1 {name=l33 sig_type=std_logic lab=AMP}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l34 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l35 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {reset switch AMP to G} 1840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 260 0 0 {name=MRSTD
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
C {devices/lab_pin.sym} 2270 230 0 1 {name=l37 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2230 260 0 0 {name=l38 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 2270 290 0 1 {name=l39 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 2270 260 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {half-size dummy, takes back the switch charge at G} 2290 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MSB
W=0.42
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
C {devices/lab_pin.sym} 20 550 0 1 {name=l41 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 20 490 0 1 {name=l43 sig_type=std_logic lab=VSQ}
C {devices/lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=VSQ}
T {sensor bias diode, carries the leakage from the quiet level VSQ} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 520 0 0 {name=MSRS
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 470 550 0 1 {name=l45 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 430 520 0 0 {name=l46 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 470 490 0 1 {name=l47 sig_type=std_logic lab=VSQ}
C {devices/lab_pin.sym} 470 520 0 1 {name=l48 sig_type=std_logic lab=VSQ}
T {reset switch, pulls SENSE to VSQ} 490 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 520 0 0 {name=MRIN
W=1.25
L=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 490 0 1 {name=l49 sig_type=std_logic lab=RFOLD}
C {devices/lab_pin.sym} 880 520 0 0 {name=l50 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 920 550 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 520 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {input replica, one finger of the input device at its current density} 940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 520 0 0 {name=MRSRC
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
C {devices/lab_pin.sym} 1370 550 0 1 {name=l53 sig_type=std_logic lab=RFOLD}
C {devices/lab_pin.sym} 1330 520 0 0 {name=l54 sig_type=std_logic lab=VPIF}
C {devices/lab_pin.sym} 1370 490 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1370 520 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {replica fold source, one VPI unit, 1/28 of MSRC} 1390 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=MRCP
W=0.42
L=3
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
C {devices/lab_pin.sym} 1820 550 0 1 {name=l57 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l58 sig_type=std_logic lab=VCPF}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l59 sig_type=std_logic lab=RFOLD}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l60 sig_type=std_logic lab=RFOLD}
T {replica cascode, holds RFOLD at the fold level, n-well on RFOLD as in the amplifier} 1840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 520 0 0 {name=MRSNK1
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
C {devices/lab_pin.sym} 2270 490 0 1 {name=l61 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 2230 520 0 0 {name=l62 sig_type=std_logic lab=VNKF}
C {devices/lab_pin.sym} 2270 550 0 1 {name=l63 sig_type=std_logic lab=RS1}
C {devices/lab_pin.sym} 2270 520 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {replica sink, 7 VNK units in series, 1/28 of MSNK} 2290 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MRSNK2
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
C {devices/lab_pin.sym} 20 750 0 1 {name=l65 sig_type=std_logic lab=RS1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l66 sig_type=std_logic lab=VNKF}
C {devices/lab_pin.sym} 20 810 0 1 {name=l67 sig_type=std_logic lab=RS2}
C {devices/lab_pin.sym} 20 780 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 780 0 0 {name=MRSNK3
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
C {devices/lab_pin.sym} 470 750 0 1 {name=l69 sig_type=std_logic lab=RS2}
C {devices/lab_pin.sym} 430 780 0 0 {name=l70 sig_type=std_logic lab=VNKF}
C {devices/lab_pin.sym} 470 810 0 1 {name=l71 sig_type=std_logic lab=RS3}
C {devices/lab_pin.sym} 470 780 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MRSNK4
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
C {devices/lab_pin.sym} 920 750 0 1 {name=l73 sig_type=std_logic lab=RS3}
C {devices/lab_pin.sym} 880 780 0 0 {name=l74 sig_type=std_logic lab=VNKF}
C {devices/lab_pin.sym} 920 810 0 1 {name=l75 sig_type=std_logic lab=RS4}
C {devices/lab_pin.sym} 920 780 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 780 0 0 {name=MRSNK5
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
C {devices/lab_pin.sym} 1370 750 0 1 {name=l77 sig_type=std_logic lab=RS4}
C {devices/lab_pin.sym} 1330 780 0 0 {name=l78 sig_type=std_logic lab=VNKF}
C {devices/lab_pin.sym} 1370 810 0 1 {name=l79 sig_type=std_logic lab=RS5}
C {devices/lab_pin.sym} 1370 780 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=MRSNK6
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
C {devices/lab_pin.sym} 1820 750 0 1 {name=l81 sig_type=std_logic lab=RS5}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l82 sig_type=std_logic lab=VNKF}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l83 sig_type=std_logic lab=RS6}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 780 0 0 {name=MRSNK7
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
C {devices/lab_pin.sym} 2270 750 0 1 {name=l85 sig_type=std_logic lab=RS6}
C {devices/lab_pin.sym} 2230 780 0 0 {name=l86 sig_type=std_logic lab=VNKF}
C {devices/lab_pin.sym} 2270 810 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2270 780 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=CRG model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l89 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {replica loop compensation} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 1040 0 0 {name=MPF1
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
C {devices/lab_pin.sym} 470 1070 0 1 {name=l91 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 430 1040 0 0 {name=l92 sig_type=std_logic lab=VPF}
C {devices/lab_pin.sym} 470 1010 0 1 {name=l93 sig_type=std_logic lab=PFM}
C {devices/lab_pin.sym} 470 1040 0 1 {name=l94 sig_type=std_logic lab=VDD}
T {m x I_sat into the M_f copies, two in series} 490 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=MPF2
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
C {devices/lab_pin.sym} 920 1070 0 1 {name=l95 sig_type=std_logic lab=PFM}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l96 sig_type=std_logic lab=VPF}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1040 0 0 {name=MFR1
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
C {devices/lab_pin.sym} 1370 1010 0 1 {name=l99 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 1330 1040 0 0 {name=l100 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 1370 1070 0 1 {name=l101 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 1370 1040 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {M_f copy 1 of 10} 1390 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=MFR2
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
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l103 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l104 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l105 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1040 0 0 {name=MFR3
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
C {devices/lab_pin.sym} 2270 1010 0 1 {name=l107 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 2230 1040 0 0 {name=l108 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 2270 1070 0 1 {name=l109 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 2270 1040 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MFR4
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
C {devices/lab_pin.sym} 20 1270 0 1 {name=l111 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l112 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l113 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 1300 0 0 {name=MFR5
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
C {devices/lab_pin.sym} 470 1270 0 1 {name=l115 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 430 1300 0 0 {name=l116 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 470 1330 0 1 {name=l117 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 470 1300 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MFR6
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
C {devices/lab_pin.sym} 920 1270 0 1 {name=l119 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l120 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l121 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1300 0 0 {name=MFR7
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
C {devices/lab_pin.sym} 1370 1270 0 1 {name=l123 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 1330 1300 0 0 {name=l124 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 1370 1330 0 1 {name=l125 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 1370 1300 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MFR8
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
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l127 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l128 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l129 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1300 0 0 {name=MFR9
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
C {devices/lab_pin.sym} 2270 1270 0 1 {name=l131 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 2230 1300 0 0 {name=l132 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 2270 1330 0 1 {name=l133 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 2270 1300 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MFR10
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
C {devices/lab_pin.sym} 20 1530 0 1 {name=l135 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l136 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l137 sig_type=std_logic lab=RG}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1820 0 0 {name=MSF
W=4
L=0.5
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 20 1790 0 1 {name=lsf1 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 1820 0 0 {name=lsf2 sig_type=std_logic lab=AMP}
C {devices/lab_pin.sym} 20 1850 0 1 {name=lsf3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1820 0 1 {name=lsf4 sig_type=std_logic lab=OUT}
T {output follower, low Vt for headroom at 1.62 V, body on source, keeps the shaper load off the loop} 40 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 1820 0 0 {name=MSFB
W=2
L=4
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 470 1790 0 1 {name=lsfb1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 1820 0 0 {name=lsfb2 sig_type=std_logic lab=VPI}
C {devices/lab_pin.sym} 470 1850 0 1 {name=lsfb3 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 470 1820 0 1 {name=lsfb4 sig_type=std_logic lab=VDD}
T {follower source 1 uA, 4 fingers of the VPI unit, on VPI so that steps on OUT stay off the held fold-source gate} 490 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=MPRPI
W=0.42
L=10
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
C {devices/lab_pin.sym} 20 2050 0 1 {name=mprpi1 sig_type=std_logic lab=VPI}
C {devices/lab_pin.sym} -20 2080 0 0 {name=mprpi2 sig_type=std_logic lab=VPI}
C {devices/lab_pin.sym} 20 2110 0 1 {name=mprpi3 sig_type=std_logic lab=VPIF}
C {devices/lab_pin.sym} 20 2080 0 1 {name=mprpi4 sig_type=std_logic lab=VPI}
T {VPI filter pseudo-resistor, 190 GOhm at tt and 1 GOhm at ff_070C, own n-well on VPI so no junction leaks off VPIF} 40 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 2080 0 0 {name=MBYPI
W=0.42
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
C {devices/lab_pin.sym} 470 2050 0 1 {name=mbypi1 sig_type=std_logic lab=VPI}
C {devices/lab_pin.sym} 430 2080 0 0 {name=mbypi2 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 470 2110 0 1 {name=mbypi3 sig_type=std_logic lab=VPIF}
C {devices/lab_pin.sym} 470 2080 0 1 {name=mbypi4 sig_type=std_logic lab=VPI}
T {bypass while RST is high for fast start-up, n-well shared with the pseudo-resistor} 490 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2080 0 0 {name=MCFPI
W=20
L=20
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
C {devices/lab_pin.sym} 920 2050 0 1 {name=mcfpi1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 2080 0 0 {name=mcfpi2 sig_type=std_logic lab=VPIF}
C {devices/lab_pin.sym} 920 2110 0 1 {name=mcfpi3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 2080 0 1 {name=mcfpi4 sig_type=std_logic lab=VDD}
T {VPIF hold, about 3.4 pF to VDD, so VPIF tracks the supply within 0.5%} 940 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2340 0 0 {name=MPRNK
W=0.42
L=10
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
C {devices/lab_pin.sym} 20 2310 0 1 {name=mprnk1 sig_type=std_logic lab=VNK}
C {devices/lab_pin.sym} -20 2340 0 0 {name=mprnk2 sig_type=std_logic lab=VNK}
C {devices/lab_pin.sym} 20 2370 0 1 {name=mprnk3 sig_type=std_logic lab=VNKF}
C {devices/lab_pin.sym} 20 2340 0 1 {name=mprnk4 sig_type=std_logic lab=VNK}
T {VNK filter pseudo-resistor, 190 GOhm at tt and 1 GOhm at ff_070C, own n-well on VNK so no junction leaks off VNKF} 40 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 2340 0 0 {name=MBYNK
W=0.42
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
C {devices/lab_pin.sym} 470 2310 0 1 {name=mbynk1 sig_type=std_logic lab=VNK}
C {devices/lab_pin.sym} 430 2340 0 0 {name=mbynk2 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 470 2370 0 1 {name=mbynk3 sig_type=std_logic lab=VNKF}
C {devices/lab_pin.sym} 470 2340 0 1 {name=mbynk4 sig_type=std_logic lab=VNK}
T {bypass while RST is high for fast start-up, n-well shared with the pseudo-resistor} 490 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2340 0 0 {name=MCFNK
W=8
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
C {devices/lab_pin.sym} 920 2310 0 1 {name=mcfnk1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 2340 0 0 {name=mcfnk2 sig_type=std_logic lab=VNKF}
C {devices/lab_pin.sym} 920 2370 0 1 {name=mcfnk3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2340 0 1 {name=mcfnk4 sig_type=std_logic lab=VSS}
T {VNKF hold, about 0.5 pF} 940 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2600 0 0 {name=MPRCP
W=0.42
L=10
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
C {devices/lab_pin.sym} 20 2570 0 1 {name=mprcp1 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -20 2600 0 0 {name=mprcp2 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 20 2630 0 1 {name=mprcp3 sig_type=std_logic lab=VCPF}
C {devices/lab_pin.sym} 20 2600 0 1 {name=mprcp4 sig_type=std_logic lab=VCP}
T {VCP filter pseudo-resistor, 190 GOhm at tt and 1 GOhm at ff_070C, own n-well on VCP so no junction leaks off VCPF} 40 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 2600 0 0 {name=MBYCP
W=0.42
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
C {devices/lab_pin.sym} 470 2570 0 1 {name=mbycp1 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 430 2600 0 0 {name=mbycp2 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 470 2630 0 1 {name=mbycp3 sig_type=std_logic lab=VCPF}
C {devices/lab_pin.sym} 470 2600 0 1 {name=mbycp4 sig_type=std_logic lab=VCP}
T {bypass while RST is high for fast start-up, n-well shared with the pseudo-resistor} 490 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=MCFCP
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
C {devices/lab_pin.sym} 920 2570 0 1 {name=mcfcp1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 2600 0 0 {name=mcfcp2 sig_type=std_logic lab=VCPF}
C {devices/lab_pin.sym} 920 2630 0 1 {name=mcfcp3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2600 0 1 {name=mcfcp4 sig_type=std_logic lab=VSS}
T {VCPF hold to VSS, so the fold cascode gate stays still against the supply} 940 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2860 0 0 {name=MPRCN
W=0.42
L=10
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
C {devices/lab_pin.sym} 20 2830 0 1 {name=mprcn1 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -20 2860 0 0 {name=mprcn2 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 2890 0 1 {name=mprcn3 sig_type=std_logic lab=VCNF}
C {devices/lab_pin.sym} 20 2860 0 1 {name=mprcn4 sig_type=std_logic lab=VCN}
T {VCN filter pseudo-resistor, 190 GOhm at tt and 1 GOhm at ff_070C, own n-well on VCN so no junction leaks off VCNF} 40 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 2860 0 0 {name=MBYCN
W=0.42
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
C {devices/lab_pin.sym} 470 2830 0 1 {name=mbycn1 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 430 2860 0 0 {name=mbycn2 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 470 2890 0 1 {name=mbycn3 sig_type=std_logic lab=VCNF}
C {devices/lab_pin.sym} 470 2860 0 1 {name=mbycn4 sig_type=std_logic lab=VCN}
T {bypass while RST is high for fast start-up, n-well shared with the pseudo-resistor} 490 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2860 0 0 {name=MCFCN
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
C {devices/lab_pin.sym} 920 2830 0 1 {name=mcfcn1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 2860 0 0 {name=mcfcn2 sig_type=std_logic lab=VCNF}
C {devices/lab_pin.sym} 920 2890 0 1 {name=mcfcn3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 2860 0 1 {name=mcfcn4 sig_type=std_logic lab=VSS}
T {VCNF hold, about 0.2 pF} 940 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3120 0 0 {name=MSQ
W=1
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
C {devices/lab_pin.sym} 20 3150 0 1 {name=msq1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 3120 0 0 {name=msq2 sig_type=std_logic lab=VCNF}
C {devices/lab_pin.sym} 20 3090 0 1 {name=msq3 sig_type=std_logic lab=VSQ}
C {devices/lab_pin.sym} 20 3120 0 1 {name=msq4 sig_type=std_logic lab=VSQ}
T {VSQ follower on the filtered VCN line, so the sensor bias sees no supply ripple} 40 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 3120 0 0 {name=MSQC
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
C {devices/lab_pin.sym} 470 3150 0 1 {name=msqc1 sig_type=std_logic lab=VSQ}
C {devices/lab_pin.sym} 430 3120 0 0 {name=msqc2 sig_type=std_logic lab=VPI}
C {devices/lab_pin.sym} 470 3090 0 1 {name=msqc3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 3120 0 1 {name=msqc4 sig_type=std_logic lab=VDD}
T {VSQ follower current, one VPI unit} 490 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3120 0 0 {name=MCSQ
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
C {devices/lab_pin.sym} 920 3090 0 1 {name=mcsq1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 3120 0 0 {name=mcsq2 sig_type=std_logic lab=VSQ}
C {devices/lab_pin.sym} 920 3150 0 1 {name=mcsq3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 3120 0 1 {name=mcsq4 sig_type=std_logic lab=VSS}
T {VSQ hold, about 0.2 pF} 940 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 3380 0 0 {name=CC2 model=cap_mim_m3_2 W=39.4 L=11.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3350 0 1 {name=lcc1 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 0 3410 0 1 {name=lcc2 sig_type=std_logic lab=G}
T {other half of C_c, the metal 4 MIM stacked on CC, so G lies between two plates of SENSE} 40 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 3380 0 0 {name=MSGF
W=0.42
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
C {devices/lab_pin.sym} 470 3410 0 1 {name=lsg1 sig_type=std_logic lab=BYGF}
C {devices/lab_pin.sym} 430 3380 0 0 {name=lsg2 sig_type=std_logic lab=VPF}
C {devices/lab_pin.sym} 470 3350 0 1 {name=lsg3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 470 3380 0 1 {name=lsg4 sig_type=std_logic lab=VDD}
T {start-up source for VGF while RST is high, about ten times the current of MPF1 and MPF2} 490 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3380 0 0 {name=MBYGF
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
C {devices/lab_pin.sym} 920 3410 0 1 {name=lby1 sig_type=std_logic lab=VGF}
C {devices/lab_pin.sym} 880 3380 0 0 {name=lby2 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 920 3350 0 1 {name=lby3 sig_type=std_logic lab=BYGF}
C {devices/lab_pin.sym} 920 3380 0 1 {name=lby4 sig_type=std_logic lab=VDD}
T {its switch, on VGF so that no node floats after reset, long for little leakage into VGF} 940 3420 0 0 0.2 0.2 {}
