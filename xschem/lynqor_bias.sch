v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schgen.py from lynqor_bias.dev; edit the table} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=NB}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=PB}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=NQ}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=PQ}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=NC}
C {devices/iopin.sym} -400 -460 0 0 {name=p8 lab=PC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM3d lab=n2}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM3g lab=n2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM3s lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM3b lab=VDD}
T {long L mirror, low DIBL, 160 um2 for matching} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M4 L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=lM4d lab=nbi}
C {devices/lab_pin.sym} 380 0 0 0 {name=lM4g lab=n2}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lM4s lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=lM4b lab=VDD}
T {long L mirror, low DIBL, 160 um2 for matching} 450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MREF L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=lMREFd lab=nbi}
C {devices/lab_pin.sym} 780 0 0 0 {name=lMREFg lab=nbi}
C {devices/lab_pin.sym} 820 30 0 1 {name=lMREFs lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=lMREFb lab=VSS}
T {long l, wide bin} 850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M2 L=4 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=lM2d lab=n2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lM2g lab=nbi}
C {devices/lab_pin.sym} 1220 30 0 1 {name=lM2s lab=rs}
C {devices/lab_pin.sym} 1220 0 0 1 {name=lM2b lab=VSS}
T {k = 4 beta ratio} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RB W=1.41 L=33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=lRBp lab=rs}
C {devices/lab_pin.sym} 1600 30 0 1 {name=lRBm lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lRBb lab=VSS}
T {7.7 kOhm sets an NB unit at 10.0 uA at tt (9.6 at L 34), 7.6 uA at ss_cold, 11.9 at ff_cold} 1650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MSP L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=lMSPd lab=x}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMSPg lab=VSS}
C {devices/lab_pin.sym} 20 170 0 1 {name=lMSPs lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=lMSPb lab=VDD}
T {weak pull-up, 1 ua} 50 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MSD L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=lMSDd lab=x}
C {devices/lab_pin.sym} 380 200 0 0 {name=lMSDg lab=nbi}
C {devices/lab_pin.sym} 420 230 0 1 {name=lMSDs lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=lMSDb lab=VSS}
T {core copy lets go} 450 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MSU L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=lMSUd lab=n2}
C {devices/lab_pin.sym} 780 200 0 0 {name=lMSUg lab=x}
C {devices/lab_pin.sym} 820 230 0 1 {name=lMSUs lab=nbi}
C {devices/lab_pin.sym} 820 200 0 1 {name=lMSUb lab=VSS}
T {small kick device} 850 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MB1 L=4 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=lMB1d lab=nbu}
C {devices/lab_pin.sym} 1180 200 0 0 {name=lMB1g lab=n2}
C {devices/lab_pin.sym} 1220 170 0 1 {name=lMB1s lab=VDD}
C {devices/lab_pin.sym} 1220 200 0 1 {name=lMB1b lab=VDD}
T {3x core copy, 30 ua} 1250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=MB2 L=0.5 W=9 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=lMB2d lab=nbu}
C {devices/lab_pin.sym} 1580 200 0 0 {name=lMB2g lab=nbu}
C {devices/lab_pin.sym} 1620 230 0 1 {name=lMB2s lab=VSS}
C {devices/lab_pin.sym} 1620 200 0 1 {name=lMB2b lab=VSS}
T {three units, wide bin} 1650 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MB4 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=lMB4d lab=pbu}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMB4g lab=pbu}
C {devices/lab_pin.sym} 20 370 0 1 {name=lMB4s lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=lMB4b lab=VDD}
T {pb unit} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MB5 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=lMB5d lab=pbu}
C {devices/lab_pin.sym} 380 400 0 0 {name=lMB5g lab=NC}
C {devices/lab_pin.sym} 420 430 0 1 {name=lMB5s lab=pbc}
C {devices/lab_pin.sym} 420 400 0 1 {name=lMB5b lab=VSS}
T {cascode, vds near mref} 450 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MB3 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=lMB3d lab=pbc}
C {devices/lab_pin.sym} 780 400 0 0 {name=lMB3g lab=nbi}
C {devices/lab_pin.sym} 820 430 0 1 {name=lMB3s lab=VSS}
C {devices/lab_pin.sym} 820 400 0 1 {name=lMB3b lab=VSS}
T {core copy, 10 ua} 850 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MQ1 L=4 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 1 {name=lMQ1d lab=nqu}
C {devices/lab_pin.sym} 1180 400 0 0 {name=lMQ1g lab=n2}
C {devices/lab_pin.sym} 1220 370 0 1 {name=lMQ1s lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 1 {name=lMQ1b lab=VDD}
T {4 core copies, 40 uA} 1250 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MQ2 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=lMQ2d lab=dq2}
C {devices/lab_pin.sym} 1580 400 0 0 {name=lMQ2g lab=nqu}
C {devices/lab_pin.sym} 1620 430 0 1 {name=lMQ2s lab=SQ2}
C {devices/lab_pin.sym} 1620 400 0 1 {name=lMQ2b lab=VSS}
T {4 NQ units: I_X / 9 at the density of MX, sized for matching} 1650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MQ4 L=0.5 W=45.72 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=lMQ4d lab=dq4}
C {devices/lab_pin.sym} -20 600 0 0 {name=lMQ4g lab=pqu}
C {devices/lab_pin.sym} 20 570 0 1 {name=lMQ4s lab=SQ4}
C {devices/lab_pin.sym} 20 600 0 1 {name=lMQ4b lab=VDD}
T {4 PQ units: I_F / 10.5 at the density of MF} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MQ3 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=lMQ3d lab=pqu}
C {devices/lab_pin.sym} 380 600 0 0 {name=lMQ3g lab=nqu}
C {devices/lab_pin.sym} 420 630 0 1 {name=lMQ3s lab=SQ3}
C {devices/lab_pin.sym} 420 600 0 1 {name=lMQ3b lab=VSS}
T {4 NQ units feed the PQ units, so I_F tracks I_X + I_0} 450 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MC1 L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 1 {name=lMC1d lab=ncu}
C {devices/lab_pin.sym} 780 600 0 0 {name=lMC1g lab=n2}
C {devices/lab_pin.sym} 820 570 0 1 {name=lMC1s lab=VDD}
C {devices/lab_pin.sym} 820 600 0 1 {name=lMC1b lab=VDD}
T {core copy, 10 ua} 850 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MC2 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=lMC2d lab=ncu}
C {devices/lab_pin.sym} 1180 600 0 0 {name=lMC2g lab=ncu}
C {devices/lab_pin.sym} 1220 630 0 1 {name=lMC2s lab=rnc}
C {devices/lab_pin.sym} 1220 600 0 1 {name=lMC2b lab=VSS}
T {nc diode, cascode size} 1250 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=RNC W=0.69 L=115 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 1 {name=lRNCp lab=rnc}
C {devices/lab_pin.sym} 1600 630 0 1 {name=lRNCm lab=VSS}
C {devices/lab_pin.sym} 1580 600 0 0 {name=lRNCb lab=VSS}
T {54 kOhm, 0.54 V lift: TN near 0.45 V at ss_cold} 1650 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RPC W=2.85 L=99 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=lRPCp lab=VDD}
C {devices/lab_pin.sym} 0 830 0 1 {name=lRPCm lab=rpc}
C {devices/lab_pin.sym} -20 800 0 0 {name=lRPCb lab=VSS}
T {11.3 kOhm at 40 uA: F near VDD - 0.37 V at 100 uA} 50 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MC3 L=0.35 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 1 {name=lMC3d lab=pcu}
C {devices/lab_pin.sym} 380 800 0 0 {name=lMC3g lab=pcu}
C {devices/lab_pin.sym} 420 770 0 1 {name=lMC3s lab=rpc}
C {devices/lab_pin.sym} 420 800 0 1 {name=lMC3b lab=VDD}
T {PC diode at the density of MZ at 100 uA} 450 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 800 0 0 {name=MC4 L=4 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=lMC4d lab=pcu}
C {devices/lab_pin.sym} 780 800 0 0 {name=lMC4g lab=nbi}
C {devices/lab_pin.sym} 820 830 0 1 {name=lMC4s lab=VSS}
C {devices/lab_pin.sym} 820 800 0 1 {name=lMC4b lab=VSS}
T {4 core copies, 40 uA, sized for matching} 850 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=RFNC W=0.35 L=1080 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 770 0 1 {name=lRFNCp lab=ncu}
C {devices/lab_pin.sym} 1200 830 0 1 {name=lRFNCm lab=NC}
C {devices/lab_pin.sym} 1180 800 0 0 {name=lRFNCb lab=VSS}
T {1 MOhm, no DC} 1250 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 800 0 0 {name=CFNC model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 1600 770 0 1 {name=lCFNCc0 lab=NC}
C {devices/lab_pin.sym} 1600 830 0 1 {name=lCFNCc1 lab=VSS}
T {10.8 pF, 15 kHz corner: NC carries no noise of the diode to the cascodes} 1650 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=RFPC W=0.35 L=1080 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 1 {name=lRFPCp lab=pcu}
C {devices/lab_pin.sym} 0 1030 0 1 {name=lRFPCm lab=PC}
C {devices/lab_pin.sym} -20 1000 0 0 {name=lRFPCb lab=VSS}
T {1 MOhm, no DC} 50 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=CFPC model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 400 970 0 1 {name=lCFPCc0 lab=VDD}
C {devices/lab_pin.sym} 400 1030 0 1 {name=lCFPCc1 lab=PC}
T {10.8 pF, 15 kHz corner: MZ's gate line, its noise reaches Z} 450 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=RFNB W=0.35 L=690 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 970 0 1 {name=lRFNBp lab=nbu}
C {devices/lab_pin.sym} 800 1030 0 1 {name=lRFNBm lab=NB}
C {devices/lab_pin.sym} 780 1000 0 0 {name=lRFNBb lab=VSS}
T {640 kOhm, no DC} 850 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=CFNB model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 1 {name=lCFNBc0 lab=NB}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=lCFNBc1 lab=VSS}
T {10.8 pF in six 30 um units (the kit's largest): 23 kHz corner} 1250 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1000 0 0 {name=RFPB W=0.35 L=690 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 970 0 1 {name=lRFPBp lab=pbu}
C {devices/lab_pin.sym} 1600 1030 0 1 {name=lRFPBm lab=PB}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=lRFPBb lab=VSS}
T {640 kOhm, no DC} 1650 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CFPB model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=lCFPBc0 lab=VDD}
C {devices/lab_pin.sym} 0 1230 0 1 {name=lCFPBc1 lab=PB}
T {10.8 pF in six 30 um units (the kit's largest): 23 kHz corner} 50 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=RFNQ W=0.35 L=690 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 1 {name=lRFNQp lab=nqu}
C {devices/lab_pin.sym} 400 1230 0 1 {name=lRFNQm lab=NQ}
C {devices/lab_pin.sym} 380 1200 0 0 {name=lRFNQb lab=VSS}
T {640 kOhm, no DC} 450 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CFNQ model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=lCFNQc0 lab=NQ}
C {devices/lab_pin.sym} 800 1230 0 1 {name=lCFNQc1 lab=VSS}
T {10.8 pF in six 30 um units (the kit's largest): 23 kHz corner} 850 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RFPQ W=0.35 L=690 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=lRFPQp lab=pqu}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=lRFPQm lab=PQ}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=lRFPQb lab=VSS}
T {640 kOhm, no DC} 1250 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CFPQ model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=lCFPQc0 lab=VDD}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=lCFPQc1 lab=PQ}
T {10.8 pF in six 30 um units (the kit's largest): 23 kHz corner} 1650 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1400 0 0 {name=RQ2 W=1.41 L=55.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1370 0 1 {name=lRQ2p lab=SQ2}
C {devices/lab_pin.sym} 0 1430 0 1 {name=lRQ2m lab=VSS}
C {devices/lab_pin.sym} -20 1400 0 0 {name=lRQ2b lab=VSS}
T {13.0 kOhm, 8.9 x R_X, 0.5 V at tt; as wide as RB and R_X} 50 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1400 0 0 {name=RQ3 W=1.41 L=55.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1370 0 1 {name=lRQ3p lab=SQ3}
C {devices/lab_pin.sym} 400 1430 0 1 {name=lRQ3m lab=VSS}
C {devices/lab_pin.sym} 380 1400 0 0 {name=lRQ3b lab=VSS}
T {as RQ2} 450 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1400 0 0 {name=RQ4 W=1.41 L=21.34 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1370 0 1 {name=lRQ4p lab=VDD}
C {devices/lab_pin.sym} 800 1430 0 1 {name=lRQ4m lab=SQ4}
C {devices/lab_pin.sym} 780 1400 0 0 {name=lRQ4b lab=VSS}
T {5.19 kOhm, 10.1 x R_F, 0.2 V at tt; as wide as R_F's strips} 850 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1400 0 0 {name=RQ5 W=1.41 L=43.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1370 0 1 {name=lRQ5p lab=nqu}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=lRQ5m lab=dq2}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=lRQ5b lab=VSS}
T {0.4 V: MQ2 sees the drain voltage of MX} 1250 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1400 0 0 {name=MQ7 L=0.35 W=100 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=lMQ7d lab=pqu}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=lMQ7g lab=PC}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=lMQ7s lab=dq4}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=lMQ7b lab=VDD}
T {gate on PC like MZ: MQ4's drain sits at F's level} 1650 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=DP1 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=lDP1d lab=VDD}
C {devices/lab_pin.sym} -20 1600 0 0 {name=lDP1g lab=VDD}
C {devices/lab_pin.sym} 20 1570 0 1 {name=lDP1s lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 1 {name=lDP1b lab=VDD}
T {end finger of the n2 strip (M3 M4 MB1 MQ1 MC1), off, on its end column VDD} 50 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=DP2 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1630 0 1 {name=lDP2d lab=VDD}
C {devices/lab_pin.sym} 380 1600 0 0 {name=lDP2g lab=VDD}
C {devices/lab_pin.sym} 420 1570 0 1 {name=lDP2s lab=VDD}
C {devices/lab_pin.sym} 420 1600 0 1 {name=lDP2b lab=VDD}
T {end finger at the other side} 450 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1600 0 0 {name=DN1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 1 {name=lDN1d lab=VSS}
C {devices/lab_pin.sym} 780 1600 0 0 {name=lDN1g lab=VSS}
C {devices/lab_pin.sym} 820 1630 0 1 {name=lDN1s lab=VSS}
C {devices/lab_pin.sym} 820 1600 0 1 {name=lDN1b lab=VSS}
T {end finger of the nbi strip (MREF M2 MSD MB3 MC4), off, on its end column VSS} 850 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1600 0 0 {name=DN2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=lDN2d lab=VSS}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=lDN2g lab=VSS}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=lDN2s lab=VSS}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=lDN2b lab=VSS}
T {end finger at the other side} 1250 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1600 0 0 {name=DN3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=lDN3d lab=rs}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=lDN3g lab=VSS}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=lDN3s lab=VSS}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=lDN3b lab=VSS}
T {joins the copies' VSS sources to M2's sources on rs in the nbi strip, off: leaks pA beside 10 uA} 1650 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=DN4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=lDN4d lab=rs}
C {devices/lab_pin.sym} -20 1800 0 0 {name=lDN4g lab=VSS}
C {devices/lab_pin.sym} 20 1830 0 1 {name=lDN4s lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 1 {name=lDN4b lab=VSS}
T {the same at M2's other side} 50 1780 0 0 0.2 0.2 {}
