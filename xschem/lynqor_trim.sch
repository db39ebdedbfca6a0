v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=TRIM4}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=TRIM3}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=TRIM2}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=TRIM1}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=TRIM0}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=NB}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=PB}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=TN}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=TP}
T {binary sinks from the fold node} 0 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MS0 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=lMS0d lab=TN}
C {devices/lab_pin.sym} -20 -400 0 0 {name=lMS0g lab=TRIM0}
C {devices/lab_pin.sym} 20 -370 0 1 {name=lMS0s lab=T0}
C {devices/lab_pin.sym} 20 -400 0 1 {name=lMS0b lab=VSS}
T {bit 0 switch} 70 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MT0 L=4 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=lMT0d lab=T0}
C {devices/lab_pin.sym} -20 -100 0 0 {name=lMT0g lab=NB}
C {devices/lab_pin.sym} 20 -70 0 1 {name=lMT0s lab=U0}
C {devices/lab_pin.sym} 20 -100 0 1 {name=lMT0b lab=VSS}
T {1 units, upper half} 70 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MU0 L=4 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=lMU0d lab=U0}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMU0g lab=NB}
C {devices/lab_pin.sym} 20 230 0 1 {name=lMU0s lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=lMU0b lab=VSS}
T {two in series at 0.84/4: 0.28 uA a unit, about 0.75 mV at X} 70 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=lMS1d lab=TN}
C {devices/lab_pin.sym} 280 -400 0 0 {name=lMS1g lab=TRIM1}
C {devices/lab_pin.sym} 320 -370 0 1 {name=lMS1s lab=T1}
C {devices/lab_pin.sym} 320 -400 0 1 {name=lMS1b lab=VSS}
T {bit 1 switch} 370 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=MT1 L=4 W=0.84 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=lMT1d lab=T1}
C {devices/lab_pin.sym} 280 -100 0 0 {name=lMT1g lab=NB}
C {devices/lab_pin.sym} 320 -70 0 1 {name=lMT1s lab=U1}
C {devices/lab_pin.sym} 320 -100 0 1 {name=lMT1b lab=VSS}
T {2 units, upper half} 370 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MU1 L=4 W=0.84 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=lMU1d lab=U1}
C {devices/lab_pin.sym} 280 200 0 0 {name=lMU1g lab=NB}
C {devices/lab_pin.sym} 320 230 0 1 {name=lMU1s lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=lMU1b lab=VSS}
T {two in series at 0.84/4: 0.28 uA a unit, about 0.75 mV at X} 370 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=lMS2d lab=TN}
C {devices/lab_pin.sym} 580 -400 0 0 {name=lMS2g lab=TRIM2}
C {devices/lab_pin.sym} 620 -370 0 1 {name=lMS2s lab=T2}
C {devices/lab_pin.sym} 620 -400 0 1 {name=lMS2b lab=VSS}
T {bit 2 switch} 670 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=MT2 L=4 W=0.84 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=lMT2d lab=T2}
C {devices/lab_pin.sym} 580 -100 0 0 {name=lMT2g lab=NB}
C {devices/lab_pin.sym} 620 -70 0 1 {name=lMT2s lab=U2}
C {devices/lab_pin.sym} 620 -100 0 1 {name=lMT2b lab=VSS}
T {4 units, upper half} 670 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MU2 L=4 W=0.84 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=lMU2d lab=U2}
C {devices/lab_pin.sym} 580 200 0 0 {name=lMU2g lab=NB}
C {devices/lab_pin.sym} 620 230 0 1 {name=lMU2s lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=lMU2b lab=VSS}
T {two in series at 0.84/4: 0.28 uA a unit, about 0.75 mV at X} 670 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=lMS3d lab=TN}
C {devices/lab_pin.sym} 880 -400 0 0 {name=lMS3g lab=TRIM3}
C {devices/lab_pin.sym} 920 -370 0 1 {name=lMS3s lab=T3}
C {devices/lab_pin.sym} 920 -400 0 1 {name=lMS3b lab=VSS}
T {bit 3 switch} 970 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=MT3 L=4 W=0.84 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=lMT3d lab=T3}
C {devices/lab_pin.sym} 880 -100 0 0 {name=lMT3g lab=NB}
C {devices/lab_pin.sym} 920 -70 0 1 {name=lMT3s lab=U3}
C {devices/lab_pin.sym} 920 -100 0 1 {name=lMT3b lab=VSS}
T {8 units, upper half} 970 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=MU3 L=4 W=0.84 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=lMU3d lab=U3}
C {devices/lab_pin.sym} 880 200 0 0 {name=lMU3g lab=NB}
C {devices/lab_pin.sym} 920 230 0 1 {name=lMU3s lab=VSS}
C {devices/lab_pin.sym} 920 200 0 1 {name=lMU3b lab=VSS}
T {two in series at 0.84/4: 0.28 uA a unit, about 0.75 mV at X} 970 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=lMS4d lab=TN}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=lMS4g lab=TRIM4}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=lMS4s lab=T4}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=lMS4b lab=VSS}
T {bit 4 switch} 1270 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -100 0 0 {name=MT4 L=4 W=0.84 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=lMT4d lab=T4}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=lMT4g lab=NB}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=lMT4s lab=U4}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=lMT4b lab=VSS}
T {16 units, upper half} 1270 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MU4 L=4 W=0.84 nf=1 mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=lMU4d lab=U4}
C {devices/lab_pin.sym} 1180 200 0 0 {name=lMU4g lab=NB}
C {devices/lab_pin.sym} 1220 230 0 1 {name=lMU4s lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=lMU4b lab=VSS}
T {two in series at 0.84/4: 0.28 uA a unit, about 0.75 mV at X} 1270 180 0 0 0.2 0.2 {}
T {half-scale source into G} 1600 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -400 0 0 {name=MH L=0.5 W=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=lMHd lab=TP}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=lMHg lab=PB}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=lMHs lab=VDD}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=lMHb lab=VDD}
T {L 0.5 as the PB diode MB4; W 7 equals the 16-unit sink (trim bench, tt); a small drain keeps G fast} 1770 -420 0 0 0.2 0.2 {}
