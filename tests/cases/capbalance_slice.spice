* part of a drwb_sa extraction in the form that Magic writes, for the capacitance balance tests
.subckt drwb_sa RBL RBLB VDD VSS
X0 IN INB TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.5
X1 INB IN TAIL VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.5
X2 RBL RS_B IN VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X3 RBLB RS_B INB VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 IN VSS 1.2e-16
C1 INB VSS 1.25e-16
C2 IN INB 3.4e-17
C3 IN a_120_n44# 2.1e-16
C4 INB a_130_n44# 2.05e-16
C5 RBL IN 4.2e-17
C6 RBLB INB 4e-17
C7 TAIL VSS 5.1e-16
C8 IN D 0.31f
C9 INB DD 0.3f
C10 RS_B VDD 1.7e-16
.ends
