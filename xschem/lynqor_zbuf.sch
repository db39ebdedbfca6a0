v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -340 0 0 {name=p3 lab=Z}
C {devices/opin.sym} -160 -320 0 0 {name=p4 lab=ZB}
C {devices/ipin.sym} -200 -300 0 0 {name=p5 lab=NB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 L=0.15 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=Z}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=ZB}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {min L, least body effect} 260 -40 0 0 0.2 0.2 {}
T {W 30: 15 fF at Z} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M2 L=0.5 W=60 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 lab=ZB}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 lab=NB}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 lab=VSS}
T {20 NB units, 200 uA} 260 180 0 0 0.2 0.2 {}
T {ZB wire est. 3 fF} 260 60 0 0 0.2 0.2 {}
