v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=T3}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=T2}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=T1}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=T0}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=T3B}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=T2B}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=T1B}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=T0B}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=IOP}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=ION}
C {ipin.sym} -400 -120 0 0 {name=p13 lab=VBN}
C {ipin.sym} -400 -80 0 0 {name=p14 lab=VBP}
T {Current-steering trim DAC} -400 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MB1 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l16 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -470 0 0 {name=l17 sig_type=std_logic lab=B1}
C {lab_pin.sym} 20 -500 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=MB2 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l19 sig_type=std_logic lab=B1}
C {lab_pin.sym} -20 -340 0 0 {name=l20 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -310 0 0 {name=l21 sig_type=std_logic lab=B2}
C {lab_pin.sym} 20 -340 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {three VBP units in series, 83 nA} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -340 0 0 {name=MD1 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 -370 0 0 {name=l23 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 380 -340 0 0 {name=l24 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 420 -310 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -340 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -340 0 0 {name=MD2 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=l27 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 580 -340 0 0 {name=l28 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 620 -310 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -340 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -340 0 0 {name=MD3 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l31 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 780 -340 0 0 {name=l32 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 820 -310 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -340 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -340 0 0 {name=MD4 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 0 {name=l35 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 980 -340 0 0 {name=l36 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1020 -310 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -340 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -340 0 0 {name=MD5 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l39 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1180 -340 0 0 {name=l40 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1220 -310 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -340 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -340 0 0 {name=MD6 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 0 {name=l43 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1380 -340 0 0 {name=l44 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1420 -310 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -340 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {seven diodes in parallel, so a unit of three in series carries 1/21} 400 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MU1a W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l47 sig_type=std_logic lab=G0}
C {lab_pin.sym} -20 200 0 0 {name=l48 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 20 230 0 0 {name=l49 sig_type=std_logic lab=U1A}
C {lab_pin.sym} 20 200 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MU1b W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l51 sig_type=std_logic lab=U1A}
C {lab_pin.sym} -20 360 0 0 {name=l52 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 20 390 0 0 {name=l53 sig_type=std_logic lab=U1B}
C {lab_pin.sym} 20 360 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MU1c W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l55 sig_type=std_logic lab=U1B}
C {lab_pin.sym} -20 520 0 0 {name=l56 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 20 550 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MU2a W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l59 sig_type=std_logic lab=G1}
C {lab_pin.sym} 180 200 0 0 {name=l60 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 220 230 0 0 {name=l61 sig_type=std_logic lab=U2A}
C {lab_pin.sym} 220 200 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MU2b W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l63 sig_type=std_logic lab=U2A}
C {lab_pin.sym} 180 360 0 0 {name=l64 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 220 390 0 0 {name=l65 sig_type=std_logic lab=U2B}
C {lab_pin.sym} 220 360 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MU2c W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l67 sig_type=std_logic lab=U2B}
C {lab_pin.sym} 180 520 0 0 {name=l68 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 220 550 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 520 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MU3a W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l71 sig_type=std_logic lab=G1}
C {lab_pin.sym} 380 200 0 0 {name=l72 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 420 230 0 0 {name=l73 sig_type=std_logic lab=U3A}
C {lab_pin.sym} 420 200 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=MU3b W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l75 sig_type=std_logic lab=U3A}
C {lab_pin.sym} 380 360 0 0 {name=l76 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 420 390 0 0 {name=l77 sig_type=std_logic lab=U3B}
C {lab_pin.sym} 420 360 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=MU3c W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l79 sig_type=std_logic lab=U3B}
C {lab_pin.sym} 380 520 0 0 {name=l80 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 420 550 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 520 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MU4a W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l83 sig_type=std_logic lab=G2}
C {lab_pin.sym} 580 200 0 0 {name=l84 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 620 230 0 0 {name=l85 sig_type=std_logic lab=U4A}
C {lab_pin.sym} 620 200 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 360 0 0 {name=MU4b W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l87 sig_type=std_logic lab=U4A}
C {lab_pin.sym} 580 360 0 0 {name=l88 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 620 390 0 0 {name=l89 sig_type=std_logic lab=U4B}
C {lab_pin.sym} 620 360 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MU4c W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l91 sig_type=std_logic lab=U4B}
C {lab_pin.sym} 580 520 0 0 {name=l92 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 620 550 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 520 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MU5a W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l95 sig_type=std_logic lab=G2}
C {lab_pin.sym} 780 200 0 0 {name=l96 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 820 230 0 0 {name=l97 sig_type=std_logic lab=U5A}
C {lab_pin.sym} 820 200 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=MU5b W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l99 sig_type=std_logic lab=U5A}
C {lab_pin.sym} 780 360 0 0 {name=l100 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 820 390 0 0 {name=l101 sig_type=std_logic lab=U5B}
C {lab_pin.sym} 820 360 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=MU5c W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l103 sig_type=std_logic lab=U5B}
C {lab_pin.sym} 780 520 0 0 {name=l104 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 820 550 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 520 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MU6a W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l107 sig_type=std_logic lab=G2}
C {lab_pin.sym} 980 200 0 0 {name=l108 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1020 230 0 0 {name=l109 sig_type=std_logic lab=U6A}
C {lab_pin.sym} 1020 200 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=MU6b W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 0 {name=l111 sig_type=std_logic lab=U6A}
C {lab_pin.sym} 980 360 0 0 {name=l112 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1020 390 0 0 {name=l113 sig_type=std_logic lab=U6B}
C {lab_pin.sym} 1020 360 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 520 0 0 {name=MU6c W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1020 490 0 0 {name=l115 sig_type=std_logic lab=U6B}
C {lab_pin.sym} 980 520 0 0 {name=l116 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1020 550 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 520 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MU7a W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l119 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1180 200 0 0 {name=l120 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1220 230 0 0 {name=l121 sig_type=std_logic lab=U7A}
C {lab_pin.sym} 1220 200 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 360 0 0 {name=MU7b W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l123 sig_type=std_logic lab=U7A}
C {lab_pin.sym} 1180 360 0 0 {name=l124 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1220 390 0 0 {name=l125 sig_type=std_logic lab=U7B}
C {lab_pin.sym} 1220 360 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MU7c W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 490 0 0 {name=l127 sig_type=std_logic lab=U7B}
C {lab_pin.sym} 1180 520 0 0 {name=l128 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1220 550 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 520 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MU8a W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l131 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1380 200 0 0 {name=l132 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1420 230 0 0 {name=l133 sig_type=std_logic lab=U8A}
C {lab_pin.sym} 1420 200 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 360 0 0 {name=MU8b W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1420 330 0 0 {name=l135 sig_type=std_logic lab=U8A}
C {lab_pin.sym} 1380 360 0 0 {name=l136 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1420 390 0 0 {name=l137 sig_type=std_logic lab=U8B}
C {lab_pin.sym} 1420 360 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 520 0 0 {name=MU8c W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1420 490 0 0 {name=l139 sig_type=std_logic lab=U8B}
C {lab_pin.sym} 1380 520 0 0 {name=l140 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1420 550 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 520 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MU9a W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l143 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1580 200 0 0 {name=l144 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1620 230 0 0 {name=l145 sig_type=std_logic lab=U9A}
C {lab_pin.sym} 1620 200 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 360 0 0 {name=MU9b W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l147 sig_type=std_logic lab=U9A}
C {lab_pin.sym} 1580 360 0 0 {name=l148 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1620 390 0 0 {name=l149 sig_type=std_logic lab=U9B}
C {lab_pin.sym} 1620 360 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 520 0 0 {name=MU9c W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l151 sig_type=std_logic lab=U9B}
C {lab_pin.sym} 1580 520 0 0 {name=l152 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1620 550 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 520 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MU10a W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l155 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1780 200 0 0 {name=l156 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1820 230 0 0 {name=l157 sig_type=std_logic lab=U10A}
C {lab_pin.sym} 1820 200 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 360 0 0 {name=MU10b W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l159 sig_type=std_logic lab=U10A}
C {lab_pin.sym} 1780 360 0 0 {name=l160 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1820 390 0 0 {name=l161 sig_type=std_logic lab=U10B}
C {lab_pin.sym} 1820 360 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=MU10c W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l163 sig_type=std_logic lab=U10B}
C {lab_pin.sym} 1780 520 0 0 {name=l164 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1820 550 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 520 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MU11a W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l167 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1980 200 0 0 {name=l168 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2020 230 0 0 {name=l169 sig_type=std_logic lab=U11A}
C {lab_pin.sym} 2020 200 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 360 0 0 {name=MU11b W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l171 sig_type=std_logic lab=U11A}
C {lab_pin.sym} 1980 360 0 0 {name=l172 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2020 390 0 0 {name=l173 sig_type=std_logic lab=U11B}
C {lab_pin.sym} 2020 360 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 520 0 0 {name=MU11c W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l175 sig_type=std_logic lab=U11B}
C {lab_pin.sym} 1980 520 0 0 {name=l176 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2020 550 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 520 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MU12a W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l179 sig_type=std_logic lab=G3}
C {lab_pin.sym} 2180 200 0 0 {name=l180 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2220 230 0 0 {name=l181 sig_type=std_logic lab=U12A}
C {lab_pin.sym} 2220 200 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 360 0 0 {name=MU12b W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2220 330 0 0 {name=l183 sig_type=std_logic lab=U12A}
C {lab_pin.sym} 2180 360 0 0 {name=l184 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2220 390 0 0 {name=l185 sig_type=std_logic lab=U12B}
C {lab_pin.sym} 2220 360 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 520 0 0 {name=MU12c W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2220 490 0 0 {name=l187 sig_type=std_logic lab=U12B}
C {lab_pin.sym} 2180 520 0 0 {name=l188 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2220 550 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 520 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MU13a W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l191 sig_type=std_logic lab=G3}
C {lab_pin.sym} 2380 200 0 0 {name=l192 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2420 230 0 0 {name=l193 sig_type=std_logic lab=U13A}
C {lab_pin.sym} 2420 200 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 360 0 0 {name=MU13b W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2420 330 0 0 {name=l195 sig_type=std_logic lab=U13A}
C {lab_pin.sym} 2380 360 0 0 {name=l196 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2420 390 0 0 {name=l197 sig_type=std_logic lab=U13B}
C {lab_pin.sym} 2420 360 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 520 0 0 {name=MU13c W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2420 490 0 0 {name=l199 sig_type=std_logic lab=U13B}
C {lab_pin.sym} 2380 520 0 0 {name=l200 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2420 550 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 520 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=MU14a W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l203 sig_type=std_logic lab=G3}
C {lab_pin.sym} 2580 200 0 0 {name=l204 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2620 230 0 0 {name=l205 sig_type=std_logic lab=U14A}
C {lab_pin.sym} 2620 200 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 360 0 0 {name=MU14b W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2620 330 0 0 {name=l207 sig_type=std_logic lab=U14A}
C {lab_pin.sym} 2580 360 0 0 {name=l208 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2620 390 0 0 {name=l209 sig_type=std_logic lab=U14B}
C {lab_pin.sym} 2620 360 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 520 0 0 {name=MU14c W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2620 490 0 0 {name=l211 sig_type=std_logic lab=U14B}
C {lab_pin.sym} 2580 520 0 0 {name=l212 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2620 550 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 520 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MU15a W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l215 sig_type=std_logic lab=G3}
C {lab_pin.sym} 2780 200 0 0 {name=l216 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2820 230 0 0 {name=l217 sig_type=std_logic lab=U15A}
C {lab_pin.sym} 2820 200 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 360 0 0 {name=MU15b W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2820 330 0 0 {name=l219 sig_type=std_logic lab=U15A}
C {lab_pin.sym} 2780 360 0 0 {name=l220 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2820 390 0 0 {name=l221 sig_type=std_logic lab=U15B}
C {lab_pin.sym} 2820 360 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 520 0 0 {name=MU15c W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2820 490 0 0 {name=l223 sig_type=std_logic lab=U15B}
C {lab_pin.sym} 2780 520 0 0 {name=l224 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2820 550 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 520 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {15 unit sources, 24 um2 each, about 4.0 nA} 0 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MSP0 W=1 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l227 sig_type=std_logic lab=IOP}
C {lab_pin.sym} -20 -50 0 0 {name=l228 sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 -20 0 0 {name=l229 sig_type=std_logic lab=G0}
C {lab_pin.sym} 20 -50 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=MSN0 W=1 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 220 -80 0 0 {name=l231 sig_type=std_logic lab=ION}
C {lab_pin.sym} 180 -50 0 0 {name=l232 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 220 -20 0 0 {name=l233 sig_type=std_logic lab=G0}
C {lab_pin.sym} 220 -50 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MSP1 W=1 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=l235 sig_type=std_logic lab=IOP}
C {lab_pin.sym} 380 -50 0 0 {name=l236 sig_type=std_logic lab=T1}
C {lab_pin.sym} 420 -20 0 0 {name=l237 sig_type=std_logic lab=G1}
C {lab_pin.sym} 420 -50 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=MSN1 W=1 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 -80 0 0 {name=l239 sig_type=std_logic lab=ION}
C {lab_pin.sym} 580 -50 0 0 {name=l240 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 620 -20 0 0 {name=l241 sig_type=std_logic lab=G1}
C {lab_pin.sym} 620 -50 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -50 0 0 {name=MSP2 W=1 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 -80 0 0 {name=l243 sig_type=std_logic lab=IOP}
C {lab_pin.sym} 780 -50 0 0 {name=l244 sig_type=std_logic lab=T2}
C {lab_pin.sym} 820 -20 0 0 {name=l245 sig_type=std_logic lab=G2}
C {lab_pin.sym} 820 -50 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=MSN2 W=1 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 0 {name=l247 sig_type=std_logic lab=ION}
C {lab_pin.sym} 980 -50 0 0 {name=l248 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1020 -20 0 0 {name=l249 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1020 -50 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -50 0 0 {name=MSP3 W=1 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 0 {name=l251 sig_type=std_logic lab=IOP}
C {lab_pin.sym} 1180 -50 0 0 {name=l252 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1220 -20 0 0 {name=l253 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1220 -50 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -50 0 0 {name=MSN3 W=1 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1420 -80 0 0 {name=l255 sig_type=std_logic lab=ION}
C {lab_pin.sym} 1380 -50 0 0 {name=l256 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 1420 -20 0 0 {name=l257 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1420 -50 0 0 {name=l258 sig_type=std_logic lab=VSS}
T {bit high steers its group to IOP and raises the threshold} 0 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -340 0 0 {name=MB3 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l305 sig_type=std_logic lab=B2}
C {lab_pin.sym} 180 -340 0 0 {name=l306 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 -310 0 0 {name=l307 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 220 -340 0 0 {name=l308 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -340 0 0 {name=MTH1 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 0 {name=l309 sig_type=std_logic lab=IOP}
C {lab_pin.sym} 1780 -340 0 0 {name=l310 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1820 -310 0 0 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -340 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -340 0 0 {name=MTH2 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 0 {name=l313 sig_type=std_logic lab=IOP}
C {lab_pin.sym} 1980 -340 0 0 {name=l314 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2020 -310 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -340 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -340 0 0 {name=MTH3 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2220 -370 0 0 {name=l317 sig_type=std_logic lab=IOP}
C {lab_pin.sym} 2180 -340 0 0 {name=l318 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2220 -310 0 0 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -340 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -340 0 0 {name=MTH4 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2420 -370 0 0 {name=l321 sig_type=std_logic lab=IOP}
C {lab_pin.sym} 2380 -340 0 0 {name=l322 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2420 -310 0 0 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -340 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -340 0 0 {name=MTH5 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2620 -370 0 0 {name=l325 sig_type=std_logic lab=IOP}
C {lab_pin.sym} 2580 -340 0 0 {name=l326 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2620 -310 0 0 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -340 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -340 0 0 {name=MTH6 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2820 -370 0 0 {name=l329 sig_type=std_logic lab=IOP}
C {lab_pin.sym} 2780 -340 0 0 {name=l330 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 2820 -310 0 0 {name=l331 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -340 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -340 0 0 {name=MTH7 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3020 -370 0 0 {name=l333 sig_type=std_logic lab=IOP}
C {lab_pin.sym} 2980 -340 0 0 {name=l334 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 3020 -310 0 0 {name=l335 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -340 0 0 {name=l336 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -340 0 0 {name=MTH8 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3220 -370 0 0 {name=l337 sig_type=std_logic lab=IOP}
C {lab_pin.sym} 3180 -340 0 0 {name=l338 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 3220 -310 0 0 {name=l339 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -340 0 0 {name=l340 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -340 0 0 {name=MTH9 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3420 -370 0 0 {name=l341 sig_type=std_logic lab=IOP}
C {lab_pin.sym} 3380 -340 0 0 {name=l342 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 3420 -310 0 0 {name=l343 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 -340 0 0 {name=l344 sig_type=std_logic lab=VSS}
T {threshold sink: nine diode copies, 27 units, about 107 nA, so that codes 0 and 15 bracket 830 e with equal margins over mismatch} 1800 -240 0 0 0.25 0.25 {}
C {capa.sym} 1800 -560 0 0 {name=CWP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -590 0 0 {name=l345 sig_type=std_logic lab=IOP}
C {lab_pin.sym} 1800 -530 0 0 {name=l346 sig_type=std_logic lab=VSS}
C {capa.sym} 2000 -560 0 0 {name=CWN m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -590 0 0 {name=l347 sig_type=std_logic lab=ION}
C {lab_pin.sym} 2000 -530 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {capa.sym} 2200 -560 0 0 {name=CWG0 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 -590 0 0 {name=l349 sig_type=std_logic lab=G0}
C {lab_pin.sym} 2200 -530 0 0 {name=l350 sig_type=std_logic lab=VSS}
C {capa.sym} 2400 -560 0 0 {name=CWG1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 -590 0 0 {name=l351 sig_type=std_logic lab=G1}
C {lab_pin.sym} 2400 -530 0 0 {name=l352 sig_type=std_logic lab=VSS}
C {capa.sym} 2600 -560 0 0 {name=CWG2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 -590 0 0 {name=l353 sig_type=std_logic lab=G2}
C {lab_pin.sym} 2600 -530 0 0 {name=l354 sig_type=std_logic lab=VSS}
C {capa.sym} 2800 -560 0 0 {name=CWG3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2800 -590 0 0 {name=l355 sig_type=std_logic lab=G3}
C {lab_pin.sym} 2800 -530 0 0 {name=l356 sig_type=std_logic lab=VSS}
T {wire estimates: IOP and ION run the length of the array} 1800 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -340 0 0 {name=MD7 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 0 {name=l401 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1580 -340 0 0 {name=l402 sig_type=std_logic lab=VBU}
C {lab_pin.sym} 1620 -310 0 0 {name=l403 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -340 0 0 {name=l404 sig_type=std_logic lab=VSS}
