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
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=46.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=lR1p lab=VDD}
C {devices/lab_pin.sym} 0 30 0 1 {name=lR1m lab=ya1}
C {devices/lab_pin.sym} -20 0 0 0 {name=lR1b lab=VSS}
T {5 uA, Y carries no current} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2 W=0.35 L=46.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=lR2p lab=ya1}
C {devices/lab_pin.sym} 400 30 0 1 {name=lR2m lab=ya2}
C {devices/lab_pin.sym} 380 0 0 0 {name=lR2b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R3 W=0.35 L=46.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=lR3p lab=ya2}
C {devices/lab_pin.sym} 800 30 0 1 {name=lR3m lab=ya3}
C {devices/lab_pin.sym} 780 0 0 0 {name=lR3b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R4 W=0.35 L=46.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=lR4p lab=ya3}
C {devices/lab_pin.sym} 1200 30 0 1 {name=lR4m lab=Y}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lR4b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R5 W=0.35 L=40.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=lR5p lab=Y}
C {devices/lab_pin.sym} 1600 30 0 1 {name=lR5m lab=yb1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lR5b lab=VSS}
T {53 : 47 split, 0.47 VDD: room for G's load} 1650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R6 W=0.35 L=40.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=lR6p lab=yb1}
C {devices/lab_pin.sym} 0 230 0 1 {name=lR6m lab=yb2}
C {devices/lab_pin.sym} -20 200 0 0 {name=lR6b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R7 W=0.35 L=40.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 1 {name=lR7p lab=yb2}
C {devices/lab_pin.sym} 400 230 0 1 {name=lR7m lab=yb3}
C {devices/lab_pin.sym} 380 200 0 0 {name=lR7b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R8 W=0.35 L=40.97 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 1 {name=lR8p lab=yb3}
C {devices/lab_pin.sym} 800 230 0 1 {name=lR8m lab=VSS}
C {devices/lab_pin.sym} 780 200 0 0 {name=lR8b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 1 {name=lC1c0 lab=Y}
C {devices/lab_pin.sym} 1200 230 0 1 {name=lC1c1 lab=VSS}
T {3.6 pF, Y pole 0.5 MHz} 1250 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R9 W=5.73 L=31 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 1 {name=lR9p lab=VDD}
C {devices/lab_pin.sym} 1600 230 0 1 {name=lR9m lab=YR}
C {devices/lab_pin.sym} 1580 200 0 0 {name=lR9b lab=VSS}
T {1.8 kOhm from VDD, about 0.5 mA} 1650 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R11 W=5.73 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=lR11p lab=YR}
C {devices/lab_pin.sym} 0 430 0 1 {name=lR11m lab=yd}
C {devices/lab_pin.sym} -20 400 0 0 {name=lR11b lab=VSS}
T {YR = VGS + 0.25 V, R_th about 0.4 kOhm} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MDY L=0.5 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=lMDYd lab=yd}
C {devices/lab_pin.sym} 380 400 0 0 {name=lMDYg lab=yd}
C {devices/lab_pin.sym} 420 430 0 1 {name=lMDYs lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=lMDYb lab=VSS}
T {weak inversion: YR falls 40 mV from 0 to 85 C, as Z's window does} 450 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=50 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=lC2c0 lab=YR}
C {devices/lab_pin.sym} 800 430 0 1 {name=lC2c1 lab=VSS}
T {91 pF, 80 pF at cap low} 850 380 0 0 0.2 0.2 {}
