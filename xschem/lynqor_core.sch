v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schgen.py from lynqor_core.dev; edit the table} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=YR}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=X}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=Z}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=G}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=GC}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=NB}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=NQ}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=PQ}
C {devices/iopin.sym} -400 -380 0 0 {name=p12 lab=NC}
C {devices/iopin.sym} -400 -360 0 0 {name=p13 lab=PC}
C {devices/iopin.sym} -400 -340 0 0 {name=p14 lab=TN}
C {devices/iopin.sym} -400 -320 0 0 {name=p15 lab=HD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 L=0.5 W=56 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMN1d lab=HD}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMN1g lab=Y}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMN1s lab=TAILN}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMN1b lab=VSS}
T {Y side, into the local PMOS diode through MHC; 28 um2 for offset} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN2 L=0.5 W=56 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lMN2d lab=TN}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMN2g lab=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=lMN2s lab=TAILN}
C {devices/lab_pin.sym} 420 0 0 1 {name=lMN2b lab=VSS}
T {X side, 28 um2 a side, gm/ID about 15} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=DN1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lDN1d lab=HD}
C {devices/lab_pin.sym} 780 0 0 0 {name=lDN1g lab=VSS}
C {devices/lab_pin.sym} 820 30 0 1 {name=lDN1s lab=HD}
C {devices/lab_pin.sym} 820 0 0 1 {name=lDN1b lab=VSS}
T {end finger of the pair's strip, off} 850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=DN2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=lDN2d lab=HD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lDN2g lab=VSS}
C {devices/lab_pin.sym} 1220 30 0 1 {name=lDN2s lab=HD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=lDN2b lab=VSS}
T {end finger at the other side} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MNT L=0.5 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=lMNTd lab=TAILN}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lMNTg lab=NB}
C {devices/lab_pin.sym} 1620 30 0 1 {name=lMNTs lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=lMNTb lab=VSS}
T {16 NB units, 160 uA} 1650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNC L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=lMNCd lab=G}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMNCg lab=NC}
C {devices/lab_pin.sym} 20 230 0 1 {name=lMNCs lab=TN}
C {devices/lab_pin.sym} 20 200 0 1 {name=lMNCb lab=VSS}
T {cascode, short: small Cgs on TN} 50 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MP1 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=lMP1d lab=VSS}
C {devices/lab_pin.sym} 380 200 0 0 {name=lMP1g lab=Y}
C {devices/lab_pin.sym} 420 170 0 1 {name=lMP1s lab=TAILP}
C {devices/lab_pin.sym} 420 200 0 1 {name=lMP1b lab=VDD}
T {small: every X gate loads X} 450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MP2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=lMP2d lab=TN}
C {devices/lab_pin.sym} 780 200 0 0 {name=lMP2g lab=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=lMP2s lab=TAILP}
C {devices/lab_pin.sym} 820 200 0 1 {name=lMP2b lab=VDD}
T {small: every X gate loads X} 850 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=DP1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=lDP1d lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=lDP1g lab=VDD}
C {devices/lab_pin.sym} 1220 170 0 1 {name=lDP1s lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=lDP1b lab=VDD}
T {end finger of the pair's strip, off} 1250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=DP2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=lDP2d lab=VSS}
C {devices/lab_pin.sym} 1580 200 0 0 {name=lDP2g lab=VDD}
C {devices/lab_pin.sym} 1620 170 0 1 {name=lDP2s lab=VSS}
C {devices/lab_pin.sym} 1620 200 0 1 {name=lDP2b lab=VDD}
T {end finger at the other side} 1650 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MDL L=1 W=325 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=lMDLd lab=DL}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMDLg lab=PLD}
C {devices/lab_pin.sym} 20 370 0 1 {name=lMDLs lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=lMDLb lab=VDD}
T {diode, 102 uA at tt: MN1 and the half-scale; 26 fingers of 12.5 um} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MDC L=0.5 W=80 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 1 {name=lMDCd lab=PLD}
C {devices/lab_pin.sym} 380 400 0 0 {name=lMDCg lab=Y}
C {devices/lab_pin.sym} 420 370 0 1 {name=lMDCs lab=DL}
C {devices/lab_pin.sym} 420 400 0 1 {name=lMDCb lab=VDD}
T {cascode on Y at the P pair's density: MDL's drain DL sits at TAILP, within 45 mV of G over corners} 450 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=RPL W=0.35 L=54 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 370 0 1 {name=lRPLp lab=PLD}
C {devices/lab_pin.sym} 800 430 0 1 {name=lRPLm lab=PL}
C {devices/lab_pin.sym} 780 400 0 0 {name=lRPLb lab=VSS}
T {50 kOhm: the copies see DC only} 850 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=ML L=1 W=150 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 1 {name=lMLd lab=G}
C {devices/lab_pin.sym} 1180 400 0 0 {name=lMLg lab=PL}
C {devices/lab_pin.sym} 1220 370 0 1 {name=lMLs lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 1 {name=lMLb lab=VDD}
T {G's load, 47 uA at tt, VSD 0.23 V at ss_cold, as MDL's} 1250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=MS L=1 W=100 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=lMSd lab=SD}
C {devices/lab_pin.sym} 1580 400 0 0 {name=lMSg lab=PL}
C {devices/lab_pin.sym} 1620 370 0 1 {name=lMSs lab=VDD}
C {devices/lab_pin.sym} 1620 400 0 1 {name=lMSb lab=VDD}
T {source below the cascode: MN2's current less ML's and MP2's, 32 uA at tt} 1650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPT L=1 W=125 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=lMPTd lab=TAILP}
C {devices/lab_pin.sym} -20 600 0 0 {name=lMPTg lab=PL}
C {devices/lab_pin.sym} 20 570 0 1 {name=lMPTs lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=lMPTb lab=VDD}
T {P tail, 40 uA} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MSC L=0.5 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=lMSCd lab=TN}
C {devices/lab_pin.sym} 380 600 0 0 {name=lMSCg lab=Y}
C {devices/lab_pin.sym} 420 570 0 1 {name=lMSCs lab=SD}
C {devices/lab_pin.sym} 420 600 0 1 {name=lMSCb lab=VDD}
T {MS's cascode at MDC's density: SD sits at DL, not at TN} 450 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=DD1 L=1 W=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=lDD1d lab=VDD}
C {devices/lab_pin.sym} 780 600 0 0 {name=lDD1g lab=VDD}
C {devices/lab_pin.sym} 820 570 0 1 {name=lDD1s lab=VDD}
C {devices/lab_pin.sym} 820 600 0 1 {name=lDD1b lab=VDD}
T {end finger of row D's strip, off, on its end column VDD} 850 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=DD2 L=1 W=12.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 1 {name=lDD2d lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=lDD2g lab=VDD}
C {devices/lab_pin.sym} 1220 570 0 1 {name=lDD2s lab=VDD}
C {devices/lab_pin.sym} 1220 600 0 1 {name=lDD2b lab=VDD}
T {end finger at the other side} 1250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=DD3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=lDD3d lab=SD}
C {devices/lab_pin.sym} 1580 600 0 0 {name=lDD3g lab=VDD}
C {devices/lab_pin.sym} 1620 570 0 1 {name=lDD3s lab=SD}
C {devices/lab_pin.sym} 1620 600 0 1 {name=lDD3b lab=VDD}
T {end finger of MSC's strip, off, on its end column SD} 1650 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=DD4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=lDD4d lab=DL}
C {devices/lab_pin.sym} -20 800 0 0 {name=lDD4g lab=VDD}
C {devices/lab_pin.sym} 20 770 0 1 {name=lDD4s lab=DL}
C {devices/lab_pin.sym} 20 800 0 1 {name=lDD4b lab=VDD}
T {end finger of MDC's strip, off, on its end column DL} 50 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MHC L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=lMHCd lab=PLD}
C {devices/lab_pin.sym} 380 800 0 0 {name=lMHCg lab=NC}
C {devices/lab_pin.sym} 420 830 0 1 {name=lMHCs lab=HD}
C {devices/lab_pin.sym} 420 800 0 1 {name=lMHCb lab=VSS}
T {cascode on NC near MNC's density: HD, MN1's drain, sits at TN as MN2's does} 450 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 800 0 0 {name=RC W=1.41 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 770 0 1 {name=lRCp lab=G}
C {devices/lab_pin.sym} 800 830 0 1 {name=lRCm lab=GCC}
C {devices/lab_pin.sym} 780 800 0 0 {name=lRCb lab=VSS}
T {2.3 kOhm: zero near the X pole} 850 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=CC model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 1 {name=lCCc0 lab=GCC}
C {devices/lab_pin.sym} 1200 830 0 1 {name=lCCc1 lab=VSS}
T {55 fF sets the follower loop's crossover} 1250 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 800 0 0 {name=MC L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=lMCd lab=F}
C {devices/lab_pin.sym} 1580 800 0 0 {name=lMCg lab=GC}
C {devices/lab_pin.sym} 1620 830 0 1 {name=lMCs lab=X}
C {devices/lab_pin.sym} 1620 800 0 1 {name=lMCb lab=X}
T {own p-well, body on X; gm 2.4 mS at 106 uA, ss_cold} 1650 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MX L=1 W=78 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=lMXd lab=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lMXg lab=NQ}
C {devices/lab_pin.sym} 20 1030 0 1 {name=lMXs lab=SX}
C {devices/lab_pin.sym} 20 1000 0 1 {name=lMXb lab=VSS}
T {I_X: 39 NQ units, MC keeps 106 uA at 100 uA, ss_cold} 50 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=RX1 W=1.41 L=11.45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 970 0 1 {name=lRX1p lab=SX}
C {devices/lab_pin.sym} 400 1030 0 1 {name=lRX1m lab=VSS}
C {devices/lab_pin.sym} 380 1000 0 0 {name=lRX1b lab=VSS}
T {two strips, 1.46 kOhm: 0.5 V of degeneration at tt, as wide as RQ2} 450 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=RX2 W=1.41 L=11.45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 970 0 1 {name=lRX2p lab=SX}
C {devices/lab_pin.sym} 800 1030 0 1 {name=lRX2m lab=VSS}
C {devices/lab_pin.sym} 780 1000 0 0 {name=lRX2b lab=VSS}
T {second strip} 850 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=MF L=0.5 W=542 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=lMFd lab=F}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=lMFg lab=PQ}
C {devices/lab_pin.sym} 1220 970 0 1 {name=lMFs lab=SF}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=lMFb lab=VDD}
T {I_F: 45.5 PQ units, VSD,sat near 0.12 V} 1250 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1000 0 0 {name=RF1 W=1.41 L=7.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 970 0 1 {name=lRF1p lab=VDD}
C {devices/lab_pin.sym} 1600 1030 0 1 {name=lRF1m lab=SF}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=lRF1b lab=VSS}
T {four strips, 512 ohm: 0.2 V of degeneration at tt, as wide as RQ4} 1650 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RF2 W=1.41 L=7.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=lRF2p lab=VDD}
C {devices/lab_pin.sym} 0 1230 0 1 {name=lRF2m lab=SF}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lRF2b lab=VSS}
T {second strip} 50 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RF3 W=1.41 L=7.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 1 {name=lRF3p lab=VDD}
C {devices/lab_pin.sym} 400 1230 0 1 {name=lRF3m lab=SF}
C {devices/lab_pin.sym} 380 1200 0 0 {name=lRF3b lab=VSS}
T {third strip} 450 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=RF4 W=1.41 L=7.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 1 {name=lRF4p lab=VDD}
C {devices/lab_pin.sym} 800 1230 0 1 {name=lRF4m lab=SF}
C {devices/lab_pin.sym} 780 1200 0 0 {name=lRF4b lab=VSS}
T {fourth strip} 850 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MZ L=0.35 W=192 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=lMZd lab=Z}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=lMZg lab=PC}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=lMZs lab=F}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=lMZb lab=VDD}
T {common gate, F to Z} 1250 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M0 L=1 W=13 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=lM0d lab=Z}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=lM0g lab=NQ}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=lM0s lab=S0}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=lM0b lab=VSS}
T {I_0: 6.5 NQ units wide, about 22 % above their current (R0), fingers as MX's, MZ's floor on falling edges, takes I_F - I_X} 1650 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=R0 W=1.41 L=26.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1370 0 1 {name=lR0p lab=S0}
C {devices/lab_pin.sym} 0 1430 0 1 {name=lR0m lab=VSS}
C {devices/lab_pin.sym} -20 1400 0 0 {name=lR0b lab=VSS}
T {0.5 V of degeneration at tt; L 26.8 (34.15 for 6.5 units) sets I_0 about 22 % higher: Z 36 mV lower at ss_hot, so that F - Z keeps MZ its 0.15 V at 100 uA while ZB keeps 0.12 V at 0 uA} 50 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1400 0 0 {name=RZ W=1.41 L=10.42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1370 0 1 {name=lRZp lab=YR}
C {devices/lab_pin.sym} 400 1430 0 1 {name=lRZm lab=Z}
C {devices/lab_pin.sym} 380 1400 0 0 {name=lRZb lab=VSS}
T {R_Z about 2.5 kOhm: 66.3 dBOhm at ff_cold, 69.2 at ss_hot, inside 66 to 69.5 at the crossings too} 450 1380 0 0 0.2 0.2 {}
