v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schgen.py from lynqor_trim.dev; edit the table} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=TRIM4}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=TRIM3}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=TRIM2}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=TRIM1}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=TRIM0}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=NB}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=TN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMS0d lab=TN}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMS0g lab=TRIM0}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMS0s lab=T0}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMS0b lab=VSS}
T {bit 0 switch} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MT0 L=4 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lMT0d lab=T0}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMT0g lab=NB}
C {devices/lab_pin.sym} 420 30 0 1 {name=lMT0s lab=U0}
C {devices/lab_pin.sym} 420 0 0 1 {name=lMT0b lab=VSS}
T {1 unit, upper half} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MU0 L=4 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lMU0d lab=U0}
C {devices/lab_pin.sym} 780 0 0 0 {name=lMU0g lab=NB}
C {devices/lab_pin.sym} 820 30 0 1 {name=lMU0s lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=lMU0b lab=VSS}
T {two in series at 3/4: about 1 uA a unit, 0.8 mV at X} 850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=lMS1d lab=TN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lMS1g lab=TRIM1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=lMS1s lab=T1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=lMS1b lab=VSS}
T {bit 1 switch} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MT1 L=4 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=lMT1d lab=T1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lMT1g lab=NB}
C {devices/lab_pin.sym} 1620 30 0 1 {name=lMT1s lab=U1}
C {devices/lab_pin.sym} 1620 0 0 1 {name=lMT1b lab=VSS}
T {2 units, upper half} 1650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MU1 L=4 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=lMU1d lab=U1}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMU1g lab=NB}
C {devices/lab_pin.sym} 20 230 0 1 {name=lMU1s lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=lMU1b lab=VSS}
T {2 units, lower half} 50 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=lMS2d lab=TN}
C {devices/lab_pin.sym} 380 200 0 0 {name=lMS2g lab=TRIM2}
C {devices/lab_pin.sym} 420 230 0 1 {name=lMS2s lab=T2}
C {devices/lab_pin.sym} 420 200 0 1 {name=lMS2b lab=VSS}
T {bit 2 switch} 450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MT2 L=4 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=lMT2d lab=T2}
C {devices/lab_pin.sym} 780 200 0 0 {name=lMT2g lab=NB}
C {devices/lab_pin.sym} 820 230 0 1 {name=lMT2s lab=U2}
C {devices/lab_pin.sym} 820 200 0 1 {name=lMT2b lab=VSS}
T {4 units, upper half} 850 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MU2 L=4 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=lMU2d lab=U2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=lMU2g lab=NB}
C {devices/lab_pin.sym} 1220 230 0 1 {name=lMU2s lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=lMU2b lab=VSS}
T {4 units, lower half} 1250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=lMS3d lab=TN}
C {devices/lab_pin.sym} 1580 200 0 0 {name=lMS3g lab=TRIM3}
C {devices/lab_pin.sym} 1620 230 0 1 {name=lMS3s lab=T3}
C {devices/lab_pin.sym} 1620 200 0 1 {name=lMS3b lab=VSS}
T {bit 3 switch} 1650 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MT3 L=4 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=lMT3d lab=T3}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMT3g lab=NB}
C {devices/lab_pin.sym} 20 430 0 1 {name=lMT3s lab=U3}
C {devices/lab_pin.sym} 20 400 0 1 {name=lMT3b lab=VSS}
T {8 units, upper half} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MU3 L=4 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=lMU3d lab=U3}
C {devices/lab_pin.sym} 380 400 0 0 {name=lMU3g lab=NB}
C {devices/lab_pin.sym} 420 430 0 1 {name=lMU3s lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=lMU3b lab=VSS}
T {8 units, lower half} 450 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=lMS4d lab=TN}
C {devices/lab_pin.sym} 780 400 0 0 {name=lMS4g lab=TRIM4}
C {devices/lab_pin.sym} 820 430 0 1 {name=lMS4s lab=T4}
C {devices/lab_pin.sym} 820 400 0 1 {name=lMS4b lab=VSS}
T {bit 4 switch} 850 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MT4 L=4 W=48 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=lMT4d lab=T4}
C {devices/lab_pin.sym} 1180 400 0 0 {name=lMT4g lab=NB}
C {devices/lab_pin.sym} 1220 430 0 1 {name=lMT4s lab=U4}
C {devices/lab_pin.sym} 1220 400 0 1 {name=lMT4b lab=VSS}
T {16 units, upper half} 1250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=MU4 L=4 W=48 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=lMU4d lab=U4}
C {devices/lab_pin.sym} 1580 400 0 0 {name=lMU4g lab=NB}
C {devices/lab_pin.sym} 1620 430 0 1 {name=lMU4s lab=VSS}
C {devices/lab_pin.sym} 1620 400 0 1 {name=lMU4b lab=VSS}
T {16 units, lower half} 1650 380 0 0 0.2 0.2 {}
