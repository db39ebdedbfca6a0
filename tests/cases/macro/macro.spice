* lynqor, extracted by Magic
.subckt lynqor VDD VSS IN OUT
X0 q IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 OUT q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
C0 IN VSS 9f
C1 q VSS 20f
C2 q IN 1f
C3 OUT VSS 2f
.ends lynqor
