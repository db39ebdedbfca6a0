v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=YR}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=X}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=Z}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=G}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=GC}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=NB}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=PB}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=NQ}
C {devices/iopin.sym} -400 -380 0 0 {name=p12 lab=PQ}
C {devices/iopin.sym} -400 -360 0 0 {name=p13 lab=NC}
C {devices/iopin.sym} -400 -340 0 0 {name=p14 lab=PC}
C {devices/iopin.sym} -400 -320 0 0 {name=p15 lab=TN}
T {error amplifier} 0 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=MN1 L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=lMN1d lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=lMN1g lab=Y}
C {devices/lab_pin.sym} 20 -370 0 1 {name=lMN1s lab=TAILN}
C {devices/lab_pin.sym} 20 -400 0 1 {name=lMN1b lab=VSS}
T {offset: 16 um2 a side} 70 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=MN2 L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=lMN2d lab=G}
C {devices/lab_pin.sym} 380 -400 0 0 {name=lMN2g lab=X}
C {devices/lab_pin.sym} 420 -370 0 1 {name=lMN2s lab=TAILN}
C {devices/lab_pin.sym} 420 -400 0 1 {name=lMN2b lab=VSS}
T {offset: 16 um2 a side} 470 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MNT L=0.5 W=24 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=lMNTd lab=TAILN}
C {devices/lab_pin.sym} 180 -200 0 0 {name=lMNTg lab=NB}
C {devices/lab_pin.sym} 220 -170 0 1 {name=lMNTs lab=VSS}
C {devices/lab_pin.sym} 220 -200 0 1 {name=lMNTb lab=VSS}
T {8 NB units, 80 uA} 270 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=MP1 L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -370 0 1 {name=lMP1d lab=VSS}
C {devices/lab_pin.sym} 780 -400 0 0 {name=lMP1g lab=Y}
C {devices/lab_pin.sym} 820 -430 0 1 {name=lMP1s lab=TAILP}
C {devices/lab_pin.sym} 820 -400 0 1 {name=lMP1b lab=VDD}
T {small: every X gate loads X} 870 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MP2 L=0.5 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=lMP2d lab=TN}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=lMP2g lab=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=lMP2s lab=TAILP}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=lMP2b lab=VDD}
T {small: every X gate loads X} 1270 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -600 0 0 {name=MPT L=0.5 W=30 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=lMPTd lab=TAILP}
C {devices/lab_pin.sym} 980 -600 0 0 {name=lMPTg lab=PB}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=lMPTs lab=VDD}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=lMPTb lab=VDD}
T {3 PB units, 30 uA} 1070 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=MSN L=0.5 W=15 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=lMSNd lab=TN}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=lMSNg lab=NB}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=lMSNs lab=VSS}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=lMSNb lab=VSS}
T {5 NB units, 50 uA} 1270 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -400 0 0 {name=MCG L=0.5 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=lMCGd lab=G}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=lMCGg lab=NC}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=lMCGs lab=TN}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=lMCGb lab=VSS}
T {folds the p pair onto G} 1670 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -700 0 0 {name=MPL L=0.5 W=84.0 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=lMPLd lab=G}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=lMPLg lab=PB}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=lMPLs lab=VDD}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=lMPLb lab=VDD}
T {10 PB units, centres X on Y} 1670 -720 0 0 0.2 0.2 {}
T {output branch} 0 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MC L=0.15 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=lMCd lab=F}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMCg lab=GC}
C {devices/lab_pin.sym} 20 430 0 1 {name=lMCs lab=X}
C {devices/lab_pin.sym} 20 400 0 1 {name=lMCb lab=X}
T {gm/ID 18 at 250 uA; own p-well} 70 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MX L=2 W=50 nf=25 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=lMXd lab=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=lMXg lab=NQ}
C {devices/lab_pin.sym} 20 730 0 1 {name=lMXs lab=VSS}
C {devices/lab_pin.sym} 20 700 0 1 {name=lMXb lab=VSS}
T {I_X: 25 NQ units, 250 uA} 70 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MF L=2 W=256 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=lMFd lab=F}
C {devices/lab_pin.sym} 380 200 0 0 {name=lMFg lab=PQ}
C {devices/lab_pin.sym} 420 170 0 1 {name=lMFs lab=VDD}
C {devices/lab_pin.sym} 420 200 0 1 {name=lMFb lab=VDD}
T {I_F: 32 PQ units, 310 uA} 470 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 500 0 0 {name=MZ L=0.35 W=12 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 1 {name=lMZd lab=Z}
C {devices/lab_pin.sym} 380 500 0 0 {name=lMZg lab=PC}
C {devices/lab_pin.sym} 420 470 0 1 {name=lMZs lab=F}
C {devices/lab_pin.sym} 420 500 0 1 {name=lMZb lab=VDD}
T {small drain on Z} 470 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M0 L=2 W=12 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 1 {name=lM0d lab=Z}
C {devices/lab_pin.sym} 780 700 0 0 {name=lM0g lab=NQ}
C {devices/lab_pin.sym} 820 730 0 1 {name=lM0s lab=VSS}
C {devices/lab_pin.sym} 820 700 0 1 {name=lM0b lab=VSS}
T {I_0: 6 NQ units, 60 uA} 870 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=RZ W=1.41 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 470 0 1 {name=lRZp lab=Z}
C {devices/lab_pin.sym} 1200 530 0 1 {name=lRZm lab=YR}
C {devices/lab_pin.sym} 1180 500 0 0 {name=lRZb lab=VSS}
T {R_Z 2.45 kOhm sets 68 dBOhm} 1270 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 1000 0 0 {name=DW model=model__parasitic__diode_pw2dn area=80 perim=36 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 1 {name=lDWa lab=VDD}
C {devices/lab_pin.sym} 0 1030 0 1 {name=lDWc lab=X}
T {MC's p-well on deep n-well, estimated} 70 980 0 0 0.2 0.2 {}
T {fold node TN also takes the trim sinks} 1650 140 0 0 0.2 0.2 {}
