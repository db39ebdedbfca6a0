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
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=HD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MH0 L=0.5 W=36 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMH0d lab=HD}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMH0g lab=NB}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMH0s lab=H1}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMH0b lab=VSS}
T {MNT's finger, 9 wide and 4 deep: 9/4 of a finger, set for zero at tt} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MH1 L=0.5 W=36 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lMH1d lab=H1}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMH1g lab=NB}
C {devices/lab_pin.sym} 420 30 0 1 {name=lMH1s lab=H2}
C {devices/lab_pin.sym} 420 0 0 1 {name=lMH1b lab=VSS}
T {in series} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MH2 L=0.5 W=36 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lMH2d lab=H2}
C {devices/lab_pin.sym} 780 0 0 0 {name=lMH2g lab=NB}
C {devices/lab_pin.sym} 820 30 0 1 {name=lMH2s lab=H3}
C {devices/lab_pin.sym} 820 0 0 1 {name=lMH2b lab=VSS}
T {in series} 850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MH3 L=0.5 W=36 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=lMH3d lab=H3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lMH3g lab=NB}
C {devices/lab_pin.sym} 1220 30 0 1 {name=lMH3s lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=lMH3b lab=VSS}
T {in series} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MS0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=lMS0d lab=TN}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lMS0g lab=TRIM0}
C {devices/lab_pin.sym} 1620 30 0 1 {name=lMS0s lab=T0_0}
C {devices/lab_pin.sym} 1620 0 0 1 {name=lMS0b lab=VSS}
T {bit 0 switch, on at TRIM0 = VDD} 1650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MU0_0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=lMU0_0d lab=T0_0}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMU0_0g lab=NB}
C {devices/lab_pin.sym} 20 230 0 1 {name=lMU0_0s lab=T0_1}
C {devices/lab_pin.sym} 20 200 0 1 {name=lMU0_0b lab=VSS}
T {1 of MNT's finger, 9 in series: 1/9 of its current a string} 50 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MU0_1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=lMU0_1d lab=T0_1}
C {devices/lab_pin.sym} 380 200 0 0 {name=lMU0_1g lab=NB}
C {devices/lab_pin.sym} 420 230 0 1 {name=lMU0_1s lab=T0_2}
C {devices/lab_pin.sym} 420 200 0 1 {name=lMU0_1b lab=VSS}
T {in series} 450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MU0_2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=lMU0_2d lab=T0_2}
C {devices/lab_pin.sym} 780 200 0 0 {name=lMU0_2g lab=NB}
C {devices/lab_pin.sym} 820 230 0 1 {name=lMU0_2s lab=T0_3}
C {devices/lab_pin.sym} 820 200 0 1 {name=lMU0_2b lab=VSS}
T {in series} 850 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MU0_3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=lMU0_3d lab=T0_3}
C {devices/lab_pin.sym} 1180 200 0 0 {name=lMU0_3g lab=NB}
C {devices/lab_pin.sym} 1220 230 0 1 {name=lMU0_3s lab=T0_4}
C {devices/lab_pin.sym} 1220 200 0 1 {name=lMU0_3b lab=VSS}
T {in series} 1250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=MU0_4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=lMU0_4d lab=T0_4}
C {devices/lab_pin.sym} 1580 200 0 0 {name=lMU0_4g lab=NB}
C {devices/lab_pin.sym} 1620 230 0 1 {name=lMU0_4s lab=T0_5}
C {devices/lab_pin.sym} 1620 200 0 1 {name=lMU0_4b lab=VSS}
T {in series} 1650 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MU0_5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=lMU0_5d lab=T0_5}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMU0_5g lab=NB}
C {devices/lab_pin.sym} 20 430 0 1 {name=lMU0_5s lab=T0_6}
C {devices/lab_pin.sym} 20 400 0 1 {name=lMU0_5b lab=VSS}
T {in series} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MU0_6 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=lMU0_6d lab=T0_6}
C {devices/lab_pin.sym} 380 400 0 0 {name=lMU0_6g lab=NB}
C {devices/lab_pin.sym} 420 430 0 1 {name=lMU0_6s lab=T0_7}
C {devices/lab_pin.sym} 420 400 0 1 {name=lMU0_6b lab=VSS}
T {in series} 450 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MU0_7 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=lMU0_7d lab=T0_7}
C {devices/lab_pin.sym} 780 400 0 0 {name=lMU0_7g lab=NB}
C {devices/lab_pin.sym} 820 430 0 1 {name=lMU0_7s lab=T0_8}
C {devices/lab_pin.sym} 820 400 0 1 {name=lMU0_7b lab=VSS}
T {in series} 850 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MU0_8 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=lMU0_8d lab=T0_8}
C {devices/lab_pin.sym} 1180 400 0 0 {name=lMU0_8g lab=NB}
C {devices/lab_pin.sym} 1220 430 0 1 {name=lMU0_8s lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=lMU0_8b lab=VSS}
T {in series} 1250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=lMS1d lab=TN}
C {devices/lab_pin.sym} 1580 400 0 0 {name=lMS1g lab=TRIM1}
C {devices/lab_pin.sym} 1620 430 0 1 {name=lMS1s lab=T1_0}
C {devices/lab_pin.sym} 1620 400 0 1 {name=lMS1b lab=VSS}
T {bit 1 switch, on at TRIM1 = VDD} 1650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MU1_0 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=lMU1_0d lab=T1_0}
C {devices/lab_pin.sym} -20 600 0 0 {name=lMU1_0g lab=NB}
C {devices/lab_pin.sym} 20 630 0 1 {name=lMU1_0s lab=T1_1}
C {devices/lab_pin.sym} 20 600 0 1 {name=lMU1_0b lab=VSS}
T {2 of MNT's finger, 9 in series: 1/9 of its current a string} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MU1_1 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=lMU1_1d lab=T1_1}
C {devices/lab_pin.sym} 380 600 0 0 {name=lMU1_1g lab=NB}
C {devices/lab_pin.sym} 420 630 0 1 {name=lMU1_1s lab=T1_2}
C {devices/lab_pin.sym} 420 600 0 1 {name=lMU1_1b lab=VSS}
T {in series} 450 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MU1_2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=lMU1_2d lab=T1_2}
C {devices/lab_pin.sym} 780 600 0 0 {name=lMU1_2g lab=NB}
C {devices/lab_pin.sym} 820 630 0 1 {name=lMU1_2s lab=T1_3}
C {devices/lab_pin.sym} 820 600 0 1 {name=lMU1_2b lab=VSS}
T {in series} 850 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MU1_3 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=lMU1_3d lab=T1_3}
C {devices/lab_pin.sym} 1180 600 0 0 {name=lMU1_3g lab=NB}
C {devices/lab_pin.sym} 1220 630 0 1 {name=lMU1_3s lab=T1_4}
C {devices/lab_pin.sym} 1220 600 0 1 {name=lMU1_3b lab=VSS}
T {in series} 1250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=MU1_4 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=lMU1_4d lab=T1_4}
C {devices/lab_pin.sym} 1580 600 0 0 {name=lMU1_4g lab=NB}
C {devices/lab_pin.sym} 1620 630 0 1 {name=lMU1_4s lab=T1_5}
C {devices/lab_pin.sym} 1620 600 0 1 {name=lMU1_4b lab=VSS}
T {in series} 1650 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MU1_5 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=lMU1_5d lab=T1_5}
C {devices/lab_pin.sym} -20 800 0 0 {name=lMU1_5g lab=NB}
C {devices/lab_pin.sym} 20 830 0 1 {name=lMU1_5s lab=T1_6}
C {devices/lab_pin.sym} 20 800 0 1 {name=lMU1_5b lab=VSS}
T {in series} 50 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MU1_6 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=lMU1_6d lab=T1_6}
C {devices/lab_pin.sym} 380 800 0 0 {name=lMU1_6g lab=NB}
C {devices/lab_pin.sym} 420 830 0 1 {name=lMU1_6s lab=T1_7}
C {devices/lab_pin.sym} 420 800 0 1 {name=lMU1_6b lab=VSS}
T {in series} 450 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 800 0 0 {name=MU1_7 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=lMU1_7d lab=T1_7}
C {devices/lab_pin.sym} 780 800 0 0 {name=lMU1_7g lab=NB}
C {devices/lab_pin.sym} 820 830 0 1 {name=lMU1_7s lab=T1_8}
C {devices/lab_pin.sym} 820 800 0 1 {name=lMU1_7b lab=VSS}
T {in series} 850 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=MU1_8 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=lMU1_8d lab=T1_8}
C {devices/lab_pin.sym} 1180 800 0 0 {name=lMU1_8g lab=NB}
C {devices/lab_pin.sym} 1220 830 0 1 {name=lMU1_8s lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 1 {name=lMU1_8b lab=VSS}
T {in series} 1250 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=lMS2d lab=TN}
C {devices/lab_pin.sym} 1580 800 0 0 {name=lMS2g lab=TRIM2}
C {devices/lab_pin.sym} 1620 830 0 1 {name=lMS2s lab=T2_0}
C {devices/lab_pin.sym} 1620 800 0 1 {name=lMS2b lab=VSS}
T {bit 2 switch, on at TRIM2 = VDD} 1650 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MU2_0 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=lMU2_0d lab=T2_0}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lMU2_0g lab=NB}
C {devices/lab_pin.sym} 20 1030 0 1 {name=lMU2_0s lab=T2_1}
C {devices/lab_pin.sym} 20 1000 0 1 {name=lMU2_0b lab=VSS}
T {4 of MNT's finger, 9 in series: 1/9 of its current a string} 50 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=MU2_1 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=lMU2_1d lab=T2_1}
C {devices/lab_pin.sym} 380 1000 0 0 {name=lMU2_1g lab=NB}
C {devices/lab_pin.sym} 420 1030 0 1 {name=lMU2_1s lab=T2_2}
C {devices/lab_pin.sym} 420 1000 0 1 {name=lMU2_1b lab=VSS}
T {in series} 450 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=MU2_2 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=lMU2_2d lab=T2_2}
C {devices/lab_pin.sym} 780 1000 0 0 {name=lMU2_2g lab=NB}
C {devices/lab_pin.sym} 820 1030 0 1 {name=lMU2_2s lab=T2_3}
C {devices/lab_pin.sym} 820 1000 0 1 {name=lMU2_2b lab=VSS}
T {in series} 850 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MU2_3 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=lMU2_3d lab=T2_3}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=lMU2_3g lab=NB}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=lMU2_3s lab=T2_4}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=lMU2_3b lab=VSS}
T {in series} 1250 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1000 0 0 {name=MU2_4 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=lMU2_4d lab=T2_4}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=lMU2_4g lab=NB}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=lMU2_4s lab=T2_5}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=lMU2_4b lab=VSS}
T {in series} 1650 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MU2_5 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=lMU2_5d lab=T2_5}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lMU2_5g lab=NB}
C {devices/lab_pin.sym} 20 1230 0 1 {name=lMU2_5s lab=T2_6}
C {devices/lab_pin.sym} 20 1200 0 1 {name=lMU2_5b lab=VSS}
T {in series} 50 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MU2_6 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=lMU2_6d lab=T2_6}
C {devices/lab_pin.sym} 380 1200 0 0 {name=lMU2_6g lab=NB}
C {devices/lab_pin.sym} 420 1230 0 1 {name=lMU2_6s lab=T2_7}
C {devices/lab_pin.sym} 420 1200 0 1 {name=lMU2_6b lab=VSS}
T {in series} 450 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=MU2_7 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=lMU2_7d lab=T2_7}
C {devices/lab_pin.sym} 780 1200 0 0 {name=lMU2_7g lab=NB}
C {devices/lab_pin.sym} 820 1230 0 1 {name=lMU2_7s lab=T2_8}
C {devices/lab_pin.sym} 820 1200 0 1 {name=lMU2_7b lab=VSS}
T {in series} 850 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MU2_8 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=lMU2_8d lab=T2_8}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=lMU2_8g lab=NB}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=lMU2_8s lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=lMU2_8b lab=VSS}
T {in series} 1250 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=lMS3d lab=TN}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=lMS3g lab=TRIM3}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=lMS3s lab=T3_0}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=lMS3b lab=VSS}
T {bit 3 switch, on at TRIM3 = VDD} 1650 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MU3_0 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=lMU3_0d lab=T3_0}
C {devices/lab_pin.sym} -20 1400 0 0 {name=lMU3_0g lab=NB}
C {devices/lab_pin.sym} 20 1430 0 1 {name=lMU3_0s lab=T3_1}
C {devices/lab_pin.sym} 20 1400 0 1 {name=lMU3_0b lab=VSS}
T {8 of MNT's finger, 9 in series: 1/9 of its current a string} 50 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1400 0 0 {name=MU3_1 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 1 {name=lMU3_1d lab=T3_1}
C {devices/lab_pin.sym} 380 1400 0 0 {name=lMU3_1g lab=NB}
C {devices/lab_pin.sym} 420 1430 0 1 {name=lMU3_1s lab=T3_2}
C {devices/lab_pin.sym} 420 1400 0 1 {name=lMU3_1b lab=VSS}
T {in series} 450 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1400 0 0 {name=MU3_2 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 1 {name=lMU3_2d lab=T3_2}
C {devices/lab_pin.sym} 780 1400 0 0 {name=lMU3_2g lab=NB}
C {devices/lab_pin.sym} 820 1430 0 1 {name=lMU3_2s lab=T3_3}
C {devices/lab_pin.sym} 820 1400 0 1 {name=lMU3_2b lab=VSS}
T {in series} 850 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1400 0 0 {name=MU3_3 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=lMU3_3d lab=T3_3}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=lMU3_3g lab=NB}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=lMU3_3s lab=T3_4}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=lMU3_3b lab=VSS}
T {in series} 1250 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1400 0 0 {name=MU3_4 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=lMU3_4d lab=T3_4}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=lMU3_4g lab=NB}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=lMU3_4s lab=T3_5}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=lMU3_4b lab=VSS}
T {in series} 1650 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MU3_5 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=lMU3_5d lab=T3_5}
C {devices/lab_pin.sym} -20 1600 0 0 {name=lMU3_5g lab=NB}
C {devices/lab_pin.sym} 20 1630 0 1 {name=lMU3_5s lab=T3_6}
C {devices/lab_pin.sym} 20 1600 0 1 {name=lMU3_5b lab=VSS}
T {in series} 50 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=MU3_6 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 1 {name=lMU3_6d lab=T3_6}
C {devices/lab_pin.sym} 380 1600 0 0 {name=lMU3_6g lab=NB}
C {devices/lab_pin.sym} 420 1630 0 1 {name=lMU3_6s lab=T3_7}
C {devices/lab_pin.sym} 420 1600 0 1 {name=lMU3_6b lab=VSS}
T {in series} 450 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1600 0 0 {name=MU3_7 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 1 {name=lMU3_7d lab=T3_7}
C {devices/lab_pin.sym} 780 1600 0 0 {name=lMU3_7g lab=NB}
C {devices/lab_pin.sym} 820 1630 0 1 {name=lMU3_7s lab=T3_8}
C {devices/lab_pin.sym} 820 1600 0 1 {name=lMU3_7b lab=VSS}
T {in series} 850 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1600 0 0 {name=MU3_8 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=lMU3_8d lab=T3_8}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=lMU3_8g lab=NB}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=lMU3_8s lab=VSS}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=lMU3_8b lab=VSS}
T {in series} 1250 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=lMS4d lab=TN}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=lMS4g lab=TRIM4}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=lMS4s lab=T4_0}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=lMS4b lab=VSS}
T {bit 4 switch, on at TRIM4 = VDD} 1650 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MU4_0 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=lMU4_0d lab=T4_0}
C {devices/lab_pin.sym} -20 1800 0 0 {name=lMU4_0g lab=NB}
C {devices/lab_pin.sym} 20 1830 0 1 {name=lMU4_0s lab=T4_1}
C {devices/lab_pin.sym} 20 1800 0 1 {name=lMU4_0b lab=VSS}
T {16 of MNT's finger, 9 in series: 1/9 of its current a string} 50 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1800 0 0 {name=MU4_1 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=lMU4_1d lab=T4_1}
C {devices/lab_pin.sym} 380 1800 0 0 {name=lMU4_1g lab=NB}
C {devices/lab_pin.sym} 420 1830 0 1 {name=lMU4_1s lab=T4_2}
C {devices/lab_pin.sym} 420 1800 0 1 {name=lMU4_1b lab=VSS}
T {in series} 450 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1800 0 0 {name=MU4_2 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=lMU4_2d lab=T4_2}
C {devices/lab_pin.sym} 780 1800 0 0 {name=lMU4_2g lab=NB}
C {devices/lab_pin.sym} 820 1830 0 1 {name=lMU4_2s lab=T4_3}
C {devices/lab_pin.sym} 820 1800 0 1 {name=lMU4_2b lab=VSS}
T {in series} 850 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1800 0 0 {name=MU4_3 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=lMU4_3d lab=T4_3}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=lMU4_3g lab=NB}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=lMU4_3s lab=T4_4}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=lMU4_3b lab=VSS}
T {in series} 1250 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1800 0 0 {name=MU4_4 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 1 {name=lMU4_4d lab=T4_4}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=lMU4_4g lab=NB}
C {devices/lab_pin.sym} 1620 1830 0 1 {name=lMU4_4s lab=T4_5}
C {devices/lab_pin.sym} 1620 1800 0 1 {name=lMU4_4b lab=VSS}
T {in series} 1650 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=MU4_5 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=lMU4_5d lab=T4_5}
C {devices/lab_pin.sym} -20 2000 0 0 {name=lMU4_5g lab=NB}
C {devices/lab_pin.sym} 20 2030 0 1 {name=lMU4_5s lab=T4_6}
C {devices/lab_pin.sym} 20 2000 0 1 {name=lMU4_5b lab=VSS}
T {in series} 50 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2000 0 0 {name=MU4_6 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 1 {name=lMU4_6d lab=T4_6}
C {devices/lab_pin.sym} 380 2000 0 0 {name=lMU4_6g lab=NB}
C {devices/lab_pin.sym} 420 2030 0 1 {name=lMU4_6s lab=T4_7}
C {devices/lab_pin.sym} 420 2000 0 1 {name=lMU4_6b lab=VSS}
T {in series} 450 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2000 0 0 {name=MU4_7 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 1 {name=lMU4_7d lab=T4_7}
C {devices/lab_pin.sym} 780 2000 0 0 {name=lMU4_7g lab=NB}
C {devices/lab_pin.sym} 820 2030 0 1 {name=lMU4_7s lab=T4_8}
C {devices/lab_pin.sym} 820 2000 0 1 {name=lMU4_7b lab=VSS}
T {in series} 850 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2000 0 0 {name=MU4_8 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=lMU4_8d lab=T4_8}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=lMU4_8g lab=NB}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=lMU4_8s lab=VSS}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=lMU4_8b lab=VSS}
T {in series} 1250 1980 0 0 0.2 0.2 {}
