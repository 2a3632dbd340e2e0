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
T {low-Vt PMOS, since an NMOS is nearly off with VINJL above 0.8 V} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 0 0 0 {name=MPR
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
C {devices/lab_pin.sym} 470 -30 0 1 {name=l5 sig_type=std_logic lab=VINJH}
C {devices/lab_pin.sym} 430 0 0 0 {name=l6 sig_type=std_logic lab=INJ}
C {devices/lab_pin.sym} 470 30 0 1 {name=l7 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 470 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {return switch, INJN back at VINJH within 10 ns of INJ falling} 490 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 260 0 0 {name=CWI
value=3f
m=1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l9 sig_type=std_logic lab=INJN}
C {devices/lab_pin.sym} 0 290 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {wire estimates, 3 fF on INJN, 2 fF on the other nodes} 40 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 450 260 0 0 {name=CWINJ
value=2f
m=1}
C {devices/lab_pin.sym} 450 230 0 1 {name=l11 sig_type=std_logic lab=INJ}
C {devices/lab_pin.sym} 450 290 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 900 260 0 0 {name=CWINJB
value=2f
m=1}
C {devices/lab_pin.sym} 900 230 0 1 {name=l13 sig_type=std_logic lab=INJB}
C {devices/lab_pin.sym} 900 290 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1350 260 0 0 {name=CWVINJH
value=2f
m=1}
C {devices/lab_pin.sym} 1350 230 0 1 {name=l15 sig_type=std_logic lab=VINJH}
C {devices/lab_pin.sym} 1350 290 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1800 260 0 0 {name=CWVINJL
value=2f
m=1}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l17 sig_type=std_logic lab=VINJL}
C {devices/lab_pin.sym} 1800 290 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {Test-pulse switch} -400 -140 0 0 0.4 0.4 {}
