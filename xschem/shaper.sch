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
C {ipin.sym} -400 -320 0 0 {name=p8 lab=VPF}
T {NMOS pseudo-resistor CR-RC shaper with pole-zero cancellation} -400 -700 0 0 0.4 0.4 {}
T {VBN is not used. The VBL sink is mirrored from VBP, as the replica source is.} -400 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -500 0 0 {name=CD model=cap_mim_m3_1 W=1.05 L=1.05 MF=170 spiceprefix=X}
C {lab_pin.sym} 0 -530 0 0 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 0 -470 0 0 {name=l2 sig_type=std_logic lab=A}
T {C_d 490 fF, 170 units of the C_f geometry, so C_d / C_f holds over the cap corners} 40 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -500 0 0 {name=CA model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -530 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 700 -470 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {divider, about 200 fF} 740 -480 0 0 0.2 0.2 {}
C {capa.sym} 1100 -500 0 0 {name=CWA m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 -530 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 1100 -470 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {wire estimate} 1140 -480 0 0 0.2 0.2 {}
C {capa.sym} 1400 -500 0 0 {name=CWI m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -530 0 0 {name=l7 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1400 -470 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {wire estimate} 1440 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MD1 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -170 0 0 {name=l10 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 -200 0 0 {name=l11 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 20 -200 0 0 {name=l12 sig_type=std_logic lab=VBL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MD2 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l13 sig_type=std_logic lab=D1}
C {lab_pin.sym} 220 -170 0 0 {name=l14 sig_type=std_logic lab=D2}
C {lab_pin.sym} 180 -200 0 0 {name=l15 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 220 -200 0 0 {name=l16 sig_type=std_logic lab=VBL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MD3 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l17 sig_type=std_logic lab=D2}
C {lab_pin.sym} 420 -170 0 0 {name=l18 sig_type=std_logic lab=D3}
C {lab_pin.sym} 380 -200 0 0 {name=l19 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 420 -200 0 0 {name=l20 sig_type=std_logic lab=VBL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=MD4 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l21 sig_type=std_logic lab=D3}
C {lab_pin.sym} 620 -170 0 0 {name=l22 sig_type=std_logic lab=D4}
C {lab_pin.sym} 580 -200 0 0 {name=l23 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 620 -200 0 0 {name=l24 sig_type=std_logic lab=VBL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=MD5 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l25 sig_type=std_logic lab=D4}
C {lab_pin.sym} 820 -170 0 0 {name=l26 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 780 -200 0 0 {name=l27 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 820 -200 0 0 {name=l28 sig_type=std_logic lab=VBL}
T {M_d: five replica units in series, about 3.4 Mohm, body in an isolated p-well at VBL} 0 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MI1 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l29 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 130 0 0 {name=l30 sig_type=std_logic lab=I1}
C {lab_pin.sym} -20 100 0 0 {name=l31 sig_type=std_logic lab=VGI}
C {lab_pin.sym} 20 100 0 0 {name=l32 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MI2 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l33 sig_type=std_logic lab=I1}
C {lab_pin.sym} 220 130 0 0 {name=l34 sig_type=std_logic lab=I2}
C {lab_pin.sym} 180 100 0 0 {name=l35 sig_type=std_logic lab=VGI}
C {lab_pin.sym} 220 100 0 0 {name=l36 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MI3 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l37 sig_type=std_logic lab=I2}
C {lab_pin.sym} 420 130 0 0 {name=l38 sig_type=std_logic lab=SH}
C {lab_pin.sym} 380 100 0 0 {name=l39 sig_type=std_logic lab=VGI}
C {lab_pin.sym} 420 100 0 0 {name=l40 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=MI4 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l41 sig_type=std_logic lab=A}
C {lab_pin.sym} 720 130 0 0 {name=l42 sig_type=std_logic lab=J1}
C {lab_pin.sym} 680 100 0 0 {name=l43 sig_type=std_logic lab=VGI}
C {lab_pin.sym} 720 100 0 0 {name=l44 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MI5 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l45 sig_type=std_logic lab=J1}
C {lab_pin.sym} 920 130 0 0 {name=l46 sig_type=std_logic lab=J2}
C {lab_pin.sym} 880 100 0 0 {name=l47 sig_type=std_logic lab=VGI}
C {lab_pin.sym} 920 100 0 0 {name=l48 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 100 0 0 {name=MI6 W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l49 sig_type=std_logic lab=J2}
C {lab_pin.sym} 1120 130 0 0 {name=l50 sig_type=std_logic lab=SH}
C {lab_pin.sym} 1080 100 0 0 {name=l51 sig_type=std_logic lab=VGI}
C {lab_pin.sym} 1120 100 0 0 {name=l52 sig_type=std_logic lab=A}
T {M_i: two strings of three units, body in its own p-well on A, gate VGI follows A, so the channel stays linear} 0 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 100 0 0 {name=CI model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 0 {name=l53 sig_type=std_logic lab=SH}
C {lab_pin.sym} 1500 130 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {C_i 490 fF to VSS, which keeps the supply rejection at the slow corner} 1540 120 0 0 0.2 0.2 {}
C {capa.sym} 2100 100 0 0 {name=CWS m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 70 0 0 {name=l55 sig_type=std_logic lab=SH}
C {lab_pin.sym} 2100 130 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {wire estimate} 2140 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l58 sig_type=std_logic lab=P1}
C {lab_pin.sym} -20 400 0 0 {name=l59 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 400 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MP2 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l61 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 590 0 0 {name=l62 sig_type=std_logic lab=VGR}
C {lab_pin.sym} -20 560 0 0 {name=l63 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 560 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {two VBP units in series, 125 nA} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 560 0 0 {name=MR W=0.42 L=10 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l65 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 420 590 0 0 {name=l66 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 380 560 0 0 {name=l67 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 420 560 0 0 {name=l68 sig_type=std_logic lab=VBL}
T {replica unit, moderate inversion within the ss headroom} 440 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MS1 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 430 0 0 {name=l70 sig_type=std_logic lab=S1}
C {lab_pin.sym} 780 400 0 0 {name=l71 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 560 0 0 {name=MS2 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l73 sig_type=std_logic lab=S1}
C {lab_pin.sym} 820 590 0 0 {name=l74 sig_type=std_logic lab=VNS}
C {lab_pin.sym} 780 560 0 0 {name=l75 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 560 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {125 nA for the sink mirror} 840 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=MSD1 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l77 sig_type=std_logic lab=VNS}
C {lab_pin.sym} 1220 590 0 0 {name=l78 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1180 560 0 0 {name=l79 sig_type=std_logic lab=VNS}
C {lab_pin.sym} 1220 560 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MSD2 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l81 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1220 750 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 720 0 0 {name=l83 sig_type=std_logic lab=VNS}
C {lab_pin.sym} 1220 720 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {local diode} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 560 0 0 {name=MN1 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 0 {name=l85 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1620 590 0 0 {name=l86 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1580 560 0 0 {name=l87 sig_type=std_logic lab=VNS}
C {lab_pin.sym} 1620 560 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=MN2 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 690 0 0 {name=l89 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1620 750 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 720 0 0 {name=l91 sig_type=std_logic lab=VNS}
C {lab_pin.sym} 1620 720 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {takes the replica current back out of VBL} 1640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MQS W=0.42 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l93 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 20 1030 0 0 {name=l94 sig_type=std_logic lab=VBL}
C {lab_pin.sym} -20 1000 0 0 {name=l95 sig_type=std_logic lab=VGZ}
C {lab_pin.sym} 20 1000 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {one M_f unit, I_sat} 40 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MQD W=0.42 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l97 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 420 1030 0 0 {name=l98 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 380 1000 0 0 {name=l99 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 420 1000 0 0 {name=l100 sig_type=std_logic lab=VGR}
T {diode at I_sat} 440 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MQR W=0.42 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l101 sig_type=std_logic lab=VGR}
C {lab_pin.sym} 820 1030 0 0 {name=l102 sig_type=std_logic lab=VGI}
C {lab_pin.sym} 780 1000 0 0 {name=l103 sig_type=std_logic lab=VGP}
C {lab_pin.sym} 820 1000 0 0 {name=l104 sig_type=std_logic lab=VGR}
T {holds VGI at VGR through about 1 Gohm} 840 1020 0 0 0.2 0.2 {}
C {capa.sym} 1200 1000 0 0 {name=CWG m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 970 0 0 {name=l105 sig_type=std_logic lab=VGI}
C {lab_pin.sym} 1200 1030 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {wire estimate} 1240 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPF1 W=0.42 L=10 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1330 0 0 {name=l108 sig_type=std_logic lab=PF1}
C {lab_pin.sym} -20 1300 0 0 {name=l109 sig_type=std_logic lab=VPF}
C {lab_pin.sym} 20 1300 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1460 0 0 {name=MPF2 W=0.42 L=10 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l111 sig_type=std_logic lab=PF1}
C {lab_pin.sym} 20 1490 0 0 {name=l112 sig_type=std_logic lab=VGZ}
C {lab_pin.sym} -20 1460 0 0 {name=l113 sig_type=std_logic lab=VPF}
C {lab_pin.sym} 20 1460 0 0 {name=l114 sig_type=std_logic lab=VDD}
T {10 I_sat, as into the M_f copies in csa} 40 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MPF3 W=0.42 L=10 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1330 0 0 {name=l116 sig_type=std_logic lab=PF2}
C {lab_pin.sym} 380 1300 0 0 {name=l117 sig_type=std_logic lab=VPF}
C {lab_pin.sym} 420 1300 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 1460 0 0 {name=MPF4 W=0.42 L=10 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 1430 0 0 {name=l119 sig_type=std_logic lab=PF2}
C {lab_pin.sym} 420 1490 0 0 {name=l120 sig_type=std_logic lab=VGZ}
C {lab_pin.sym} 380 1460 0 0 {name=l121 sig_type=std_logic lab=VPF}
C {lab_pin.sym} 420 1460 0 0 {name=l122 sig_type=std_logic lab=VDD}
T {second pair, so VGZ settles in about 12 ms after power-up} 440 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1460 0 0 {name=MFR W=0.42 L=1 model=nfet_01v8 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 1430 0 0 {name=l123 sig_type=std_logic lab=VGZ}
C {lab_pin.sym} 820 1490 0 0 {name=l124 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 780 1460 0 0 {name=l125 sig_type=std_logic lab=VGZ}
C {lab_pin.sym} 820 1460 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {20 M_f units at I_sat each, source on VBL} 840 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1460 0 0 {name=MCZ1 W=18 L=18 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1320 1430 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1490 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1460 0 0 {name=l129 sig_type=std_logic lab=VGZ}
C {lab_pin.sym} 1320 1460 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1460 0 0 {name=MCZ2 W=18 L=18 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1720 1430 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1490 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1460 0 0 {name=l133 sig_type=std_logic lab=VGZ}
C {lab_pin.sym} 1720 1460 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {5 pF hold, so the M_pz overlap charge does not move VGZ} 1740 1480 0 0 0.2 0.2 {}
C {capa.sym} 2100 1460 0 0 {name=CWZ m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 1430 0 0 {name=l135 sig_type=std_logic lab=VGZ}
C {lab_pin.sym} 2100 1490 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {wire estimate} 2140 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MPZ W=0.42 L=1 model=nfet_01v8 nf=1 mult=260 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l137 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 1830 0 0 {name=l138 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 1800 0 0 {name=l139 sig_type=std_logic lab=VGZ}
C {lab_pin.sym} 20 1800 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {M_pz: 260 M_f units, R_pz C_d = R_f C_f with the series C_x and the swing at A} 40 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MRX W=0.42 L=1 model=nfet_01v8 nf=1 mult=130 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l141 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 1830 0 0 {name=l142 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 580 1800 0 0 {name=l143 sig_type=std_logic lab=VGZ}
C {lab_pin.sym} 620 1800 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {130 M_f units hold X at VBL and empty C_x between pulses} 640 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1800 0 0 {name=CX1 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 1770 0 0 {name=l145 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1100 1830 0 0 {name=l146 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1800 0 0 {name=CX2 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 0 {name=l147 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1400 1830 0 0 {name=l148 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1800 0 0 {name=CX3 model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 1770 0 0 {name=l149 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1700 1830 0 0 {name=l150 sig_type=std_logic lab=X}
T {C_x 5 pF, carries OUT onto the VBL level of X} 1740 1820 0 0 0.2 0.2 {}
C {capa.sym} 2200 1800 0 0 {name=CWX m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 1770 0 0 {name=l151 sig_type=std_logic lab=X}
C {lab_pin.sym} 2200 1830 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {wire estimate} 2240 1820 0 0 0.2 0.2 {}
