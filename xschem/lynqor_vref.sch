v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schgen.py from lynqor_vref.dev; edit the table} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=YR}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=NB}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=46.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=lR1p lab=VDD}
C {devices/lab_pin.sym} 0 30 0 1 {name=lR1m lab=ya1}
C {devices/lab_pin.sym} -20 0 0 0 {name=lR1b lab=VSS}
T {5 uA, Y carries no current} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2 W=0.35 L=46.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=lR2p lab=ya1}
C {devices/lab_pin.sym} 400 30 0 1 {name=lR2m lab=ya2}
C {devices/lab_pin.sym} 380 0 0 0 {name=lR2b lab=VSS}
T {as R1: the upper arm in four equal strips} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R3 W=0.35 L=46.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=lR3p lab=ya2}
C {devices/lab_pin.sym} 800 30 0 1 {name=lR3m lab=ya3}
C {devices/lab_pin.sym} 780 0 0 0 {name=lR3b lab=VSS}
T {as R1: the upper arm in four equal strips} 850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R4 W=0.35 L=46.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=lR4p lab=ya3}
C {devices/lab_pin.sym} 1200 30 0 1 {name=lR4m lab=Y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lR4b lab=VSS}
T {as R1: the upper arm in four equal strips} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R5 W=0.35 L=40.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=lR5p lab=Y}
C {devices/lab_pin.sym} 1600 30 0 1 {name=lR5m lab=yb1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lR5b lab=VSS}
T {53 : 47 split, 0.47 VDD: room for G's load} 1650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R6 W=0.35 L=40.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=lR6p lab=yb1}
C {devices/lab_pin.sym} 0 230 0 1 {name=lR6m lab=yb2}
C {devices/lab_pin.sym} -20 200 0 0 {name=lR6b lab=VSS}
T {as R5: the lower arm in four equal strips} 50 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R7 W=0.35 L=40.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 1 {name=lR7p lab=yb2}
C {devices/lab_pin.sym} 400 230 0 1 {name=lR7m lab=yb3}
C {devices/lab_pin.sym} 380 200 0 0 {name=lR7b lab=VSS}
T {as R5: the lower arm in four equal strips} 450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R8 W=0.35 L=40.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 1 {name=lR8p lab=yb3}
C {devices/lab_pin.sym} 800 230 0 1 {name=lR8m lab=VSS}
C {devices/lab_pin.sym} 780 200 0 0 {name=lR8b lab=VSS}
T {as R5: the lower arm in four equal strips} 850 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 1 {name=lC1c0 lab=Y}
C {devices/lab_pin.sym} 1200 230 0 1 {name=lC1c1 lab=VSS}
T {3.6 pF, Y pole 0.5 MHz} 1250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R9 W=1.41 L=212 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 1 {name=lR9p lab=VDD}
C {devices/lab_pin.sym} 1600 230 0 1 {name=lR9m lab=P}
C {devices/lab_pin.sym} 1580 200 0 0 {name=lR9b lab=VSS}
T {20 uA, 27 x the first R9 (1.8 kOhm)} 1650 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R11 W=1.41 L=72.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=lR11p lab=P}
C {devices/lab_pin.sym} 0 430 0 1 {name=lR11m lab=yd}
C {devices/lab_pin.sym} -20 400 0 0 {name=lR11b lab=VSS}
T {R11 : R9 sets YR, the ratio to trim (taps on R11): 20 mV over the first divider} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MDY L=0.5 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=lMDYd lab=yd}
C {devices/lab_pin.sym} 380 400 0 0 {name=lMDYg lab=yd}
C {devices/lab_pin.sym} 420 430 0 1 {name=lMDYs lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=lMDYb lab=VSS}
T {half the first diode's density: YR falls 37 mV from 0 to 85 C, as the first divider did} 450 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MRC L=2 W=5.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=lMRCd lab=P}
C {devices/lab_pin.sym} 780 400 0 0 {name=lMRCg lab=NB}
C {devices/lab_pin.sym} 820 430 0 1 {name=lMRCs lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=lMRCb lab=VSS}
T {local NB copy, 10 uA: takes MR's current back out of P; L 2, 11 um2: 1.7 % sigma against MBR} 850 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MBR L=2 W=5.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=lMBRd lab=pr}
C {devices/lab_pin.sym} 1180 400 0 0 {name=lMBRg lab=NB}
C {devices/lab_pin.sym} 1220 430 0 1 {name=lMBRs lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=lMBRb lab=VSS}
T {as MRC: MR's 10 uA; their mismatch moves P by 12 kOhm each} 1250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=MPRD L=4 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=lMPRDd lab=pr}
C {devices/lab_pin.sym} 1580 400 0 0 {name=lMPRDg lab=pr}
C {devices/lab_pin.sym} 1620 370 0 1 {name=lMPRDs lab=VDD}
C {devices/lab_pin.sym} 1620 400 0 1 {name=lMPRDb lab=VDD}
T {weak inversion: MPR saturated with 0.23 V at ss_cold; 640 um2 for matching} 1650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPR L=4 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=lMPRd lab=VGR}
C {devices/lab_pin.sym} -20 600 0 0 {name=lMPRg lab=pr}
C {devices/lab_pin.sym} 20 570 0 1 {name=lMPRs lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=lMPRb lab=VDD}
T {as MPRD, 10 uA into MR} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MR L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=lMRd lab=VGR}
C {devices/lab_pin.sym} 380 600 0 0 {name=lMRg lab=VGR}
C {devices/lab_pin.sym} 420 630 0 1 {name=lMRs lab=P}
C {devices/lab_pin.sym} 420 600 0 1 {name=lMRb lab=YR}
T {M1's finger at 1/15 of its current; in M1's p-well, 6 um2} 450 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RF W=0.35 L=690 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 1 {name=lRFp lab=VGR}
C {devices/lab_pin.sym} 800 630 0 1 {name=lRFm lab=VG}
C {devices/lab_pin.sym} 780 600 0 0 {name=lRFb lab=VSS}
T {640 kOhm, no DC} 850 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=lCFc0 lab=VG}
C {devices/lab_pin.sym} 1200 630 0 1 {name=lCFc1 lab=VSS}
T {7 pF: 35 kHz, P's and MR's noise kept off YR} 1250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=MBD L=2 W=5.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=lMBDd lab=pdr}
C {devices/lab_pin.sym} 1580 600 0 0 {name=lMBDg lab=NB}
C {devices/lab_pin.sym} 1620 630 0 1 {name=lMBDs lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 1 {name=lMBDb lab=VSS}
T {as MBR: I1 tracks MR's current, so M1 runs at MR's density} 1650 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=DB1 L=2 W=1.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=lDB1d lab=VSS}
C {devices/lab_pin.sym} -20 800 0 0 {name=lDB1g lab=VSS}
C {devices/lab_pin.sym} 20 830 0 1 {name=lDB1s lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=lDB1b lab=VSS}
T {end finger of the NB copies' strip, off, on its end column VSS} 50 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=DB2 L=2 W=1.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=lDB2d lab=VSS}
C {devices/lab_pin.sym} 380 800 0 0 {name=lDB2g lab=VSS}
C {devices/lab_pin.sym} 420 830 0 1 {name=lDB2s lab=VSS}
C {devices/lab_pin.sym} 420 800 0 1 {name=lDB2b lab=VSS}
T {end finger at the other side} 450 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MPD L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 830 0 1 {name=lMPDd lab=pdr}
C {devices/lab_pin.sym} 780 800 0 0 {name=lMPDg lab=pdr}
C {devices/lab_pin.sym} 820 770 0 1 {name=lMPDs lab=VDD}
C {devices/lab_pin.sym} 820 800 0 1 {name=lMPDb lab=VDD}
T {unit diode} 850 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=RPF W=0.35 L=690 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 770 0 1 {name=lRPFp lab=pdr}
C {devices/lab_pin.sym} 1200 830 0 1 {name=lRPFm lab=PD}
C {devices/lab_pin.sym} 1180 800 0 0 {name=lRPFb lab=VSS}
T {640 kOhm, no DC} 1250 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 800 0 0 {name=CPF model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1600 770 0 1 {name=lCPFc0 lab=VDD}
C {devices/lab_pin.sym} 1600 830 0 1 {name=lCPFc1 lab=PD}
T {3.6 pF: 70 kHz, the diode's noise kept off A} 1650 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MPA L=1 W=136 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=lMPAd lab=A}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lMPAg lab=PD}
C {devices/lab_pin.sym} 20 970 0 1 {name=lMPAs lab=VDD}
C {devices/lab_pin.sym} 20 1000 0 1 {name=lMPAb lab=VDD}
T {17 units, 170 uA: I1; M2 keeps about 155 uA at 0 uA, where R_Z takes some back out of YR, and YR its 25 ohm at ss_hot} 50 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=M1 L=0.5 W=180 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=lM1d lab=A}
C {devices/lab_pin.sym} 380 1000 0 0 {name=lM1g lab=VG}
C {devices/lab_pin.sym} 420 1030 0 1 {name=lM1s lab=YR}
C {devices/lab_pin.sym} 420 1000 0 1 {name=lM1b lab=YR}
T {own p-well, body on YR; W 180: its noise at YR 46 uV, wider raises Z at ss_hot} 450 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=MSF L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=lMSFd lab=VDD}
C {devices/lab_pin.sym} 780 1000 0 0 {name=lMSFg lab=A}
C {devices/lab_pin.sym} 820 1030 0 1 {name=lMSFs lab=B}
C {devices/lab_pin.sym} 820 1000 0 1 {name=lMSFb lab=VSS}
T {follower: A sits VGS above B, room for M1 and MPA} 850 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MSB L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=lMSBd lab=B}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=lMSBg lab=NB}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=lMSBs lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=lMSBb lab=VSS}
T {two NB units, 20 uA: B's pole near 1 GHz} 1250 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1000 0 0 {name=M2 L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=lM2d lab=YR}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=lM2g lab=B}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=lM2s lab=VSS}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=lM2b lab=VSS}
T {sinks I1 + i_pd; short: small C at B} 1650 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RS W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=10}
C {devices/lab_pin.sym} 0 1170 0 1 {name=lRSp lab=YR}
C {devices/lab_pin.sym} 0 1230 0 1 {name=lRSm lab=YC}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lRSb lab=VSS}
T {10 ohm in series with C2: damps the loop's inductance against C2; L 0.51, the kit's shortest body that its DRC takes (0.35 um)} 50 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=50 spiceprefix=X}
C {devices/lab_pin.sym} 400 1170 0 1 {name=lC2c0 lab=YC}
C {devices/lab_pin.sym} 400 1230 0 1 {name=lC2c1 lab=VSS}
T {91 pF, 80 pF at cap low} 450 1180 0 0 0.2 0.2 {}
