* block alpha, extracted
.subckt alpha VDD VSS A Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A VSS 3f
C1 Y VSS 4e-15
C2 Y A 1f
.ends alpha
