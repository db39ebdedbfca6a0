v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=NB}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=PB}
C {devices/opin.sym} -400 -520 0 0 {name=p5 lab=NQ}
C {devices/opin.sym} -400 -500 0 0 {name=p6 lab=PQ}
C {devices/opin.sym} -400 -480 0 0 {name=p7 lab=NC}
C {devices/opin.sym} -400 -460 0 0 {name=p8 lab=PC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M3 L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l1 lab=n2}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l4 lab=n2}
T {long l mirror, low dibl} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M4 L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l5 lab=nbi}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l8 lab=n2}
T {long l mirror, low dibl} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MREF L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=nbi}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l12 lab=nbi}
T {long l, wide bin} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=2 W=32 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=n2}
C {devices/lab_pin.sym} 20 230 0 1 {name=l14 lab=rs}
C {devices/lab_pin.sym} 20 200 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l16 lab=nbi}
T {k = 4 beta ratio} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RB W=1.41 L=34 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l17 lab=rs}
C {devices/lab_pin.sym} 0 430 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l19 lab=VSS}
T {7.9 kohm sets 10 ua} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MSP L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l20 lab=x}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l23 lab=VSS}
T {weak pull-up, 1 ua} 660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -200 0 0 {name=MSD L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l24 lab=x}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l27 lab=nbi}
T {core copy lets go} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MSU L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l28 lab=n2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l29 lab=nbi}
C {devices/lab_pin.sym} 620 0 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l31 lab=x}
T {small kick device} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MB1 L=2 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l32 lab=nbu}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l35 lab=n2}
T {3x core copy, 30 ua} 1260 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=MB2 L=0.5 W=9 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l36 lab=nbu}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l39 lab=nbu}
T {three units, wide bin} 1260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MB4 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l40 lab=pbu}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l43 lab=pbu}
T {pb unit} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MB5 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l44 lab=pbu}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l45 lab=pbc}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l47 lab=NC}
T {cascode, vds near mref} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MB3 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l48 lab=pbc}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l51 lab=nbi}
T {core copy, 10 ua} 1260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -400 0 0 {name=MQ1 L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l52 lab=nqu}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l55 lab=n2}
T {core copy, 10 ua} 1860 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MQ2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l56 lab=nqu}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l59 lab=nqu}
T {nq unit} 1860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MQ4 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l60 lab=pqu}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l63 lab=pqu}
T {pq unit} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=MQ3 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l64 lab=pqu}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l67 lab=nbi}
T {core copy, 10 ua} 1860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -400 0 0 {name=MC1 L=2 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l68 lab=NC}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l71 lab=n2}
T {core copy, 10 ua} 2460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -200 0 0 {name=MC2 L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l72 lab=NC}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l73 lab=rnc}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l75 lab=NC}
T {nc diode, cascode size} 2460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RNC W=0.69 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l76 lab=rnc}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l78 lab=VSS}
T {37 kohm, 0.37 v lift} 2460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=CNC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l79 lab=NC}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l80 lab=VSS}
T {1 pf to vss} 2460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 -400 0 0 {name=RPC W=0.69 L=83 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -430 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 3000 -370 0 1 {name=l82 lab=rpc}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l83 lab=VSS}
T {39 kohm, 0.39 v drop} 3060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -200 0 0 {name=MC3 L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -170 0 1 {name=l84 lab=PC}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=l85 lab=rpc}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l87 lab=PC}
T {pc diode, mz size} 3060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MC4 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l88 lab=PC}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l91 lab=nbi}
T {core copy, 10 ua} 3060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 200 0 0 {name=CPC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 170 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 3000 230 0 1 {name=l93 lab=PC}
T {1 pf to vdd} 3060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 -400 0 0 {name=RFNB W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -430 0 1 {name=l94 lab=nbu}
C {devices/lab_pin.sym} 3600 -370 0 1 {name=l95 lab=NB}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l96 lab=VSS}
T {300 kohm, no dc} 3660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -400 0 0 {name=CFNB model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 4200 -430 0 1 {name=l97 lab=NB}
C {devices/lab_pin.sym} 4200 -370 0 1 {name=l98 lab=VSS}
T {2 pf, 270 khz corner} 4260 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 -150 0 0 {name=RFPB W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -180 0 1 {name=l99 lab=pbu}
C {devices/lab_pin.sym} 3600 -120 0 1 {name=l100 lab=PB}
C {devices/lab_pin.sym} 3580 -150 0 0 {name=l101 lab=VSS}
T {300 kohm, no dc} 3660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -150 0 0 {name=CFPB model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 4200 -180 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 4200 -120 0 1 {name=l103 lab=PB}
T {2 pf, 270 khz corner} 4260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 100 0 0 {name=RFNQ W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 70 0 1 {name=l104 lab=nqu}
C {devices/lab_pin.sym} 3600 130 0 1 {name=l105 lab=NQ}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l106 lab=VSS}
T {300 kohm, no dc} 3660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 100 0 0 {name=CFNQ model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 4200 70 0 1 {name=l107 lab=NQ}
C {devices/lab_pin.sym} 4200 130 0 1 {name=l108 lab=VSS}
T {2 pf, 270 khz corner} 4260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 350 0 0 {name=RFPQ W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 320 0 1 {name=l109 lab=pqu}
C {devices/lab_pin.sym} 3600 380 0 1 {name=l110 lab=PQ}
C {devices/lab_pin.sym} 3580 350 0 0 {name=l111 lab=VSS}
T {300 kohm, no dc} 3660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 350 0 0 {name=CFPQ model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 4200 320 0 1 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 4200 380 0 1 {name=l113 lab=PQ}
T {2 pf, 270 khz corner} 4260 340 0 0 0.2 0.2 {}
T {about 20 ff wire per line} 3600 600 0 0 0.2 0.2 {}
