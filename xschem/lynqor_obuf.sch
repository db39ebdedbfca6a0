v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=ZB}
C {devices/opin.sym} -160 -320 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -200 -300 0 0 {name=p5 lab=PB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M2 L=0.5 W=460 nf=46 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=VDD}
T {46 PB units, 460 uA} 260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.3 W=400 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=ZB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=OUT}
T {own well, body = source} 260 -20 0 0 0.2 0.2 {}
T {W 400: gm/ID 13, low VSG} 260 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 500 0 0 0 {name=D1 model=model__parasitic__diode_pd2nw area=460 perim=86 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 500 30 0 1 {name=l10 lab=VSS}
T {M1 n-well, est. 20 x 23 um} 540 -20 0 0 0.2 0.2 {}
