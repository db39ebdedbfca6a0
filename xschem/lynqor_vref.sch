v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -380 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -160 -340 0 0 {name=p3 lab=Y}
C {devices/opin.sym} -160 -320 0 0 {name=p4 lab=YR}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R1 W=0.35 L=46.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l2 lab=ya1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R2 W=0.35 L=46.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l4 lab=ya1}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l5 lab=ya2}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R3 W=0.35 L=46.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l7 lab=ya2}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l8 lab=ya3}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R4 W=0.35 L=46.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l10 lab=ya3}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l11 lab=Y}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R5 W=0.35 L=44.33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} 0 30 0 1 {name=l14 lab=yb1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R6 W=0.35 L=44.33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 1 {name=l16 lab=yb1}
C {devices/lab_pin.sym} 0 130 0 1 {name=l17 lab=yb2}
C {devices/lab_pin.sym} -20 100 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R7 W=0.35 L=44.33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l19 lab=yb2}
C {devices/lab_pin.sym} 0 230 0 1 {name=l20 lab=yb3}
C {devices/lab_pin.sym} -20 200 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R8 W=0.35 L=44.33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l22 lab=yb3}
C {devices/lab_pin.sym} 0 330 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l24 lab=VSS}
T {5 uA, Y carries no current} 60 -420 0 0 0.2 0.2 {}
T {51 : 49 split, 0.49 VDD} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l25 lab=Y}
C {devices/lab_pin.sym} 200 30 0 1 {name=l26 lab=VSS}
T {3.6 pF, Y pole 0.5 MHz} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -100 0 0 {name=R9 W=2.85 L=33.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l28 lab=YR}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 100 0 0 {name=R10 W=2.85 L=26.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 70 0 1 {name=l30 lab=YR}
C {devices/lab_pin.sym} 500 130 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 480 100 0 0 {name=l32 lab=VSS}
T {R_th 1.73 kOhm, 235 uA} 560 -120 0 0 0.2 0.2 {}
T {low by 50 uA x R_th} 560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=50 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l33 lab=YR}
C {devices/lab_pin.sym} 700 30 0 1 {name=l34 lab=VSS}
T {91 pF, 80 pF at cap low} 740 -10 0 0 0.2 0.2 {}
