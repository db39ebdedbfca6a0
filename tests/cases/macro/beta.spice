* block beta, extracted
.subckt beta VDD VSS A Y
X0 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
C0 A VSS 6f
C1 Y VSS 2f
.ends beta
