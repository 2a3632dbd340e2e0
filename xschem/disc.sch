v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=SH}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=VBL}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=IOP}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=ION}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=VBN}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=VBP}
C {opin.sym} -400 -280 0 0 {name=p9 lab=DISC}
T {Two-stage open-loop discriminator} -400 -700 0 0 0.4 0.4 {}
T {tail: five VBN units in parallel, 1.25 uA} 0 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MT1 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 700 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 730 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MT2 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 700 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 730 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 700 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MT3 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 700 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 730 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 700 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MT4 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 700 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 730 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 700 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MT5 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 700 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 730 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 700 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M1 W=32 L=1.6 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l21 sig_type=std_logic lab=ION}
C {lab_pin.sym} -20 450 0 0 {name=l22 sig_type=std_logic lab=SH}
C {lab_pin.sym} 20 480 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 450 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {51 um2 for offset, weak inversion, gate carries most of C_i} 40 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=M2 W=32 L=1.6 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l25 sig_type=std_logic lab=IOP}
C {lab_pin.sym} 180 450 0 0 {name=l26 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 220 480 0 0 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 450 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {matches M1} 240 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MC1 W=4 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l45 sig_type=std_logic lab=DIA}
C {lab_pin.sym} -20 200 0 0 {name=l46 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 230 0 0 {name=l47 sig_type=std_logic lab=ION}
C {lab_pin.sym} 20 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {wide cascode, low VGS holds ION 0.2 V above TAIL} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MC2 W=4 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l49 sig_type=std_logic lab=O1}
C {lab_pin.sym} 180 200 0 0 {name=l50 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 230 0 0 {name=l51 sig_type=std_logic lab=IOP}
C {lab_pin.sym} 220 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {matches MC1} 240 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -50 0 0 {name=MP1 W=8 L=16 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -50 0 0 {name=l54 sig_type=std_logic lab=DIA}
C {lab_pin.sym} 20 -20 0 0 {name=l55 sig_type=std_logic lab=DIA}
C {lab_pin.sym} 20 -50 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {128 um2 low-VT for matching, W/L of 0.5 keeps MP2 saturated at the trip} 40 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -50 0 0 {name=MP2 W=8 L=16 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 220 -80 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -50 0 0 {name=l58 sig_type=std_logic lab=DIA}
C {lab_pin.sym} 220 -20 0 0 {name=l59 sig_type=std_logic lab=O1}
C {lab_pin.sym} 220 -50 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {pairs with MP1} 240 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -50 0 0 {name=MCL W=10 L=0.5 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -50 0 0 {name=l62 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 420 -20 0 0 {name=l63 sig_type=std_logic lab=O1}
C {lab_pin.sym} 420 -50 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {clamp: low-VT, wide, holds O1 0.2 V above IOP at idle so MC2 and M2 stay saturated; off at the trip} 440 -30 0 0 0.2 0.2 {}
C {capa.sym} 600 -50 0 0 {name=CWO m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 -80 0 0 {name=l65 sig_type=std_logic lab=O1}
C {lab_pin.sym} 600 -20 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {wire estimate} 640 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MB1 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l68 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 -170 0 0 {name=l69 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1420 -200 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {two VBP units in series, 125 nA} 1440 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MR W=10 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -200 0 0 {name=l72 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1620 -170 0 0 {name=l73 sig_type=std_logic lab=TR}
C {lab_pin.sym} 1620 -200 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {replica of the pair source at a fifth of its density} 1640 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -40 0 0 {name=MB2 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 0 {name=l75 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1380 -40 0 0 {name=l76 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 -10 0 0 {name=l77 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1420 -40 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -40 0 0 {name=MRS W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l79 sig_type=std_logic lab=TR}
C {lab_pin.sym} 1580 -40 0 0 {name=l80 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 -10 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -40 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {one VBN unit, MR keeps 125 nA} 1640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=MD1 W=0.42 L=10 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1420 90 0 0 {name=l83 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1380 120 0 0 {name=l84 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1420 150 0 0 {name=l85 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1420 120 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {long diode, two L = 10 um halves since one L = 20 um device fails the first time point at ss, puts VCN about 0.85 V above TR} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1000 0 0 {name=MD2 W=0.42 L=10 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3020 970 0 0 {name=l85a sig_type=std_logic lab=DM}
C {lab_pin.sym} 2980 1000 0 0 {name=l84a sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3020 1030 0 0 {name=l85b sig_type=std_logic lab=TR}
C {lab_pin.sym} 3020 1000 0 0 {name=l86a sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 200 0 0 {name=M5 W=0.5 L=1 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l88 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1820 230 0 0 {name=l89 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1820 200 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {small low-VT gate keeps O1 light, trips 0.35 to 0.75 V below VDD} 1840 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MS1 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l91 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1980 200 0 0 {name=l92 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 2020 230 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 200 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {250 nA in all, gate from a local diode so the O2 edge stays off VBN} 2040 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MS2 W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l95 sig_type=std_logic lab=O2}
C {lab_pin.sym} 2180 200 0 0 {name=l96 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 2220 230 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 200 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MBS1 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 200 0 0 {name=l100 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2420 230 0 0 {name=l101 sig_type=std_logic lab=B5}
C {lab_pin.sym} 2420 200 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {two VBP units in series, 125 nA} 2440 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=MBS2 W=2 L=4 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l103 sig_type=std_logic lab=B5}
C {lab_pin.sym} 2580 200 0 0 {name=l104 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2620 230 0 0 {name=l105 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 2620 200 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MSD W=2 L=4 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 0 {name=l107 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 2780 200 0 0 {name=l108 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 2820 230 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 200 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {local diode for the second-stage sink} 2840 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MIP W=0.42 L=1 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 200 0 0 {name=l112 sig_type=std_logic lab=O2}
C {lab_pin.sym} 3020 230 0 0 {name=l113 sig_type=std_logic lab=DISC}
C {lab_pin.sym} 3020 200 0 0 {name=l114 sig_type=std_logic lab=VDD}
T {long-channel inverter limits crowbar current on the slow O2 edge} 3040 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MIN W=0.42 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 3220 170 0 0 {name=l115 sig_type=std_logic lab=DISC}
C {lab_pin.sym} 3180 200 0 0 {name=l116 sig_type=std_logic lab=O2}
C {lab_pin.sym} 3220 230 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 200 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {capa.sym} 800 300 0 0 {name=CWT m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 270 0 0 {name=l401 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 800 330 0 0 {name=l402 sig_type=std_logic lab=VSS}
C {capa.sym} 1000 300 0 0 {name=CWD m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 270 0 0 {name=l403 sig_type=std_logic lab=DIA}
C {lab_pin.sym} 1000 330 0 0 {name=l404 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 300 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 270 0 0 {name=l405 sig_type=std_logic lab=O2}
C {lab_pin.sym} 1200 330 0 0 {name=l406 sig_type=std_logic lab=VSS}
C {capa.sym} 1400 300 0 0 {name=CWQ m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 270 0 0 {name=l407 sig_type=std_logic lab=DISC}
C {lab_pin.sym} 1400 330 0 0 {name=l408 sig_type=std_logic lab=VSS}
T {wire estimates} 800 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MCV W=10 L=10 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l451 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 300 0 0 {name=l452 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1620 330 0 0 {name=l453 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l454 sig_type=std_logic lab=VSS}
T {0.9 pF on VCN, so the O1 edge through MC2 and MCL leaves the cascodes and SH alone} 1640 380 0 0 0.2 0.2 {}
