* matched nets with known wiring capacitance
.subckt ctb_input_stage VDD VSS INP INN VBP VCP VCN VSW X1 M1 FPL FPR
xm1 FNL INP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.25 l=6
+ ad=1.2325 as=1.2325 pd=9.08 ps=9.08
xm2 FNR INN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.25 l=6 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
Cw0 INP VSS 2.5f
Cw1 VSS INN 2.4e-15
Cw2 INP INN 0.1fF
Cw3 FPL VSS 1p
Cw4 FPR 0 1.01p
Cw5 FNL VSS 0.000004n $ 4 fF in nF
Cw6 FNR VSS 4e-9u
Cw7 FNL__2 VDD 3E-15
Cw8 FNR VDD 0.0000000000032m
.ends ctb_input_stage

.subckt ctb_cmrr_stage VDD VSS X1 M1 VBP VCP N
Cw0 X1 VSS 1.5f
Cw1 M1 VSS 1.2f
.ends ctb_cmrr_stage
