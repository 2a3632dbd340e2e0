v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=INJ}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=INJB}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=VINJH}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=VINJL}
C {opin.sym} -400 -360 0 0 {name=p7 lab=INJN}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=VBN}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=VBP}
T {Test-pulse switch} -400 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MNL W=4 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l10 sig_type=std_logic lab=VINJL}
C {lab_pin.sym} -20 -400 0 0 {name=l11 sig_type=std_logic lab=INJ}
C {lab_pin.sym} 20 -370 0 0 {name=l12 sig_type=std_logic lab=INJN}
C {lab_pin.sym} 20 -400 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=MPL W=4 L=0.35 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l14 sig_type=std_logic lab=VINJL}
C {lab_pin.sym} 280 -400 0 0 {name=l15 sig_type=std_logic lab=INJB}
C {lab_pin.sym} 320 -370 0 0 {name=l16 sig_type=std_logic lab=INJN}
C {lab_pin.sym} 320 -400 0 0 {name=l17 sig_type=std_logic lab=VDD}
T {wide low-VT gate, fast edge into 250 fF at 1.62 V} 340 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -400 0 0 {name=CL model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -430 0 0 {name=l18 sig_type=std_logic lab=INJN}
C {lab_pin.sym} 700 -370 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {250 fF load sets the return slope with the limiters} 740 -380 0 0 0.2 0.2 {}
C {capa.sym} 1000 -400 0 0 {name=CWI m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 -430 0 0 {name=l20 sig_type=std_logic lab=INJN}
C {lab_pin.sym} 1000 -370 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {wire estimate} 1040 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNH W=0.42 L=0.15 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 -100 0 0 {name=l23 sig_type=std_logic lab=INJB}
C {lab_pin.sym} 20 -70 0 0 {name=l24 sig_type=std_logic lab=INJN}
C {lab_pin.sym} 20 -100 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MPH W=0.42 L=0.15 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l26 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 -100 0 0 {name=l27 sig_type=std_logic lab=INJ}
C {lab_pin.sym} 320 -70 0 0 {name=l28 sig_type=std_logic lab=INJN}
C {lab_pin.sym} 320 -100 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MBP1 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l31 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 230 0 0 {name=l32 sig_type=std_logic lab=B1}
C {lab_pin.sym} 20 200 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MBP2 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l34 sig_type=std_logic lab=B1}
C {lab_pin.sym} -20 360 0 0 {name=l35 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 390 0 0 {name=l36 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 360 0 0 {name=l37 sig_type=std_logic lab=VDD}
T {two VBP units in series, 125 nA} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 360 0 0 {name=MRN W=4 L=1 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l38 sig_type=std_logic lab=GN}
C {lab_pin.sym} 280 360 0 0 {name=l39 sig_type=std_logic lab=GN}
C {lab_pin.sym} 320 390 0 0 {name=l40 sig_type=std_logic lab=VINJH}
C {lab_pin.sym} 320 360 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {reference diode on VINJH} 340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 360 0 0 {name=MLN W=0.42 L=5 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l42 sig_type=std_logic lab=VINJH}
C {lab_pin.sym} 580 360 0 0 {name=l43 sig_type=std_logic lab=GN}
C {lab_pin.sym} 620 390 0 0 {name=l44 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 360 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {1/48 of the reference, about 2.5 nA, returns 40 mV in about 4 us} 640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=MRP W=4 L=1 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l46 sig_type=std_logic lab=VINJH}
C {lab_pin.sym} 980 200 0 0 {name=l47 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1020 230 0 0 {name=l48 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1020 200 0 0 {name=l49 sig_type=std_logic lab=VINJH}
T {reference diode, n-well at VINJH} 1040 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 200 0 0 {name=MLP W=0.42 L=5 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l50 sig_type=std_logic lab=VINJH}
C {lab_pin.sym} 1280 200 0 0 {name=l51 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1320 230 0 0 {name=l52 sig_type=std_logic lab=X}
C {lab_pin.sym} 1320 200 0 0 {name=l53 sig_type=std_logic lab=VINJH}
T {saturates at about 2.5 nA, so the return is a ramp of a few microseconds} 1340 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MBN1 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l54 sig_type=std_logic lab=GP}
C {lab_pin.sym} 980 500 0 0 {name=l55 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 530 0 0 {name=l56 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1020 500 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 660 0 0 {name=MBN2 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l58 sig_type=std_logic lab=B2}
C {lab_pin.sym} 980 660 0 0 {name=l59 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 690 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 660 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {two VBN units in series, 125 nA} 1040 680 0 0 0.2 0.2 {}
