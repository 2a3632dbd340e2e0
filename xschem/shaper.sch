v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=OUT}
C {opin.sym} -400 -480 0 0 {name=p4 lab=SH}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=VBL}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=VBN}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=VBP}
T {NMOS pseudo-resistor CR-RC shaper} -400 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -500 0 0 {name=CD model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 0 {name=l8 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 -470 0 0 {name=l9 sig_type=std_logic lab=A}
T {C_d 490 fF, stiff against the RC stage} 40 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -500 0 0 {name=CA model=cap_mim_m3_1 W=19.8 L=19.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -530 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 300 -470 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {800 fF divider keeps A small, so the strings stay linear} 340 -480 0 0 0.2 0.2 {}
C {capa.sym} 600 -500 0 0 {name=CWA m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 -530 0 0 {name=l12 sig_type=std_logic lab=A}
C {lab_pin.sym} 600 -470 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {wire estimate} 640 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MD1 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 -200 0 0 {name=l15 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 20 -170 0 0 {name=l16 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 -200 0 0 {name=l17 sig_type=std_logic lab=VBL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MD2 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l18 sig_type=std_logic lab=D1}
C {lab_pin.sym} 180 -200 0 0 {name=l19 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 220 -170 0 0 {name=l20 sig_type=std_logic lab=D2}
C {lab_pin.sym} 220 -200 0 0 {name=l21 sig_type=std_logic lab=VBL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MD3 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l22 sig_type=std_logic lab=D2}
C {lab_pin.sym} 380 -200 0 0 {name=l23 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 420 -170 0 0 {name=l24 sig_type=std_logic lab=D3}
C {lab_pin.sym} 420 -200 0 0 {name=l25 sig_type=std_logic lab=VBL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=MD4 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l26 sig_type=std_logic lab=D3}
C {lab_pin.sym} 580 -200 0 0 {name=l27 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 620 -170 0 0 {name=l28 sig_type=std_logic lab=D4}
C {lab_pin.sym} 620 -200 0 0 {name=l29 sig_type=std_logic lab=VBL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=MD5 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l30 sig_type=std_logic lab=D4}
C {lab_pin.sym} 780 -200 0 0 {name=l31 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 820 -170 0 0 {name=l32 sig_type=std_logic lab=D5}
C {lab_pin.sym} 820 -200 0 0 {name=l33 sig_type=std_logic lab=VBL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -200 0 0 {name=MD6 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l34 sig_type=std_logic lab=D5}
C {lab_pin.sym} 980 -200 0 0 {name=l35 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 1020 -170 0 0 {name=l36 sig_type=std_logic lab=D6}
C {lab_pin.sym} 1020 -200 0 0 {name=l37 sig_type=std_logic lab=VBL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=MD7 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l38 sig_type=std_logic lab=D6}
C {lab_pin.sym} 1180 -200 0 0 {name=l39 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 1220 -170 0 0 {name=l40 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1220 -200 0 0 {name=l41 sig_type=std_logic lab=VBL}
T {M_d: seven replica units in series, about 39 Mohm, body in an isolated p-well at VBL} 0 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MI1 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l46 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 100 0 0 {name=l47 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 20 130 0 0 {name=l48 sig_type=std_logic lab=I1}
C {lab_pin.sym} 20 100 0 0 {name=l49 sig_type=std_logic lab=VBL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MI2 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l50 sig_type=std_logic lab=I1}
C {lab_pin.sym} 180 100 0 0 {name=l51 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 220 130 0 0 {name=l52 sig_type=std_logic lab=I2}
C {lab_pin.sym} 220 100 0 0 {name=l53 sig_type=std_logic lab=VBL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MI3 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l54 sig_type=std_logic lab=I2}
C {lab_pin.sym} 380 100 0 0 {name=l55 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 420 130 0 0 {name=l56 sig_type=std_logic lab=I3}
C {lab_pin.sym} 420 100 0 0 {name=l57 sig_type=std_logic lab=VBL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MI4 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l58 sig_type=std_logic lab=I3}
C {lab_pin.sym} 580 100 0 0 {name=l59 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 620 130 0 0 {name=l60 sig_type=std_logic lab=SH}
C {lab_pin.sym} 620 100 0 0 {name=l61 sig_type=std_logic lab=VBL}
T {M_i: four replica units in series, peak of 1620 e under 2 us at ss} 0 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=CI model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l66 sig_type=std_logic lab=SH}
C {lab_pin.sym} 1400 130 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {26 fF, the comparator pair adds about 125 fF} 1440 120 0 0 0.2 0.2 {}
C {capa.sym} 1700 100 0 0 {name=CWS m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 70 0 0 {name=l68 sig_type=std_logic lab=SH}
C {lab_pin.sym} 1700 130 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {wire estimate} 1740 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l71 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 430 0 0 {name=l72 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 400 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MP2 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l74 sig_type=std_logic lab=P1}
C {lab_pin.sym} -20 560 0 0 {name=l75 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 590 0 0 {name=l76 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 20 560 0 0 {name=l77 sig_type=std_logic lab=VDD}
T {two VBP units in series, 125 nA} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 560 0 0 {name=MR W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l78 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 380 560 0 0 {name=l79 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 420 590 0 0 {name=l80 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 420 560 0 0 {name=l81 sig_type=std_logic lab=VBL}
T {replica unit, moderate inversion within the ss headroom} 440 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 560 0 0 {name=MN1 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l82 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 780 560 0 0 {name=l83 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 590 0 0 {name=l84 sig_type=std_logic lab=N1}
C {lab_pin.sym} 820 560 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 720 0 0 {name=MN2 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l86 sig_type=std_logic lab=N1}
C {lab_pin.sym} 780 720 0 0 {name=l87 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 750 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 720 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {two VBN units in series take the replica current back out of VBL} 840 740 0 0 0.2 0.2 {}
C {capa.sym} 1700 -500 0 0 {name=CWI m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 -530 0 0 {name=l201 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1700 -470 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {wire estimate} 1740 -480 0 0 0.2 0.2 {}
