v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by scripts/schgen.py from lynqor_obuf.dev; edit the table} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=ZB}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=PB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M2 L=0.5 W=460 nf=46 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=lM2d lab=OUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM2g lab=PB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lM2s lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=lM2b lab=VDD}
T {46 PB units, 460 uA} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1 L=0.2 W=266 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=lM1d lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=lM1g lab=ZB}
C {devices/lab_pin.sym} 420 -30 0 1 {name=lM1s lab=OUT}
C {devices/lab_pin.sym} 420 0 0 1 {name=lM1b lab=OUT}
T {own well, body = source; L 0.2 W 266 in place of L 0.3 W 400 at one W/L: two thirds of the gate, well and column metal, the OUT pole 1.5 GHz at the slow corners drawn} 450 -20 0 0 0.2 0.2 {}
