* wiring capacitance of matched nets, for the layout measurement's tests

* totals agree (3 fF each) but the neighbours differ
.subckt neighbour_differs INP INN VSW VSS
Cw0 INP VSW 2f
Cw1 INN VSW 0.1f
Cw2 INP VSS 1f
Cw3 INN VSS 2.9f
Cw4 INP INN 4f
.ends neighbour_differs

* each gate couples to its own drain strap: INP drains into FPR, INN into FPL
.subckt own_drain INP INN FPL FPR VSS
Cw0 INP FPR 2.3f
Cw1 INN FPL 2.3f
Cw2 INP FPL 0.4f
Cw3 INN FPR 0.4f
Cw4 INP VSS 1.2e-15
Cw5 VSS INN 1.21fF
Cw6 FPL__2 VSS 1p
Cw7 FPR VSS 1.01p
.ends own_drain

* both drawn cells, every neighbour alike on both sides
.subckt ctb_input_stage VDD VSS INP INN VBP VCP VCN VSW X1 M1 FPL FPR
Cw0 INP INN 28f
Cw1 INP NS 13.9f
Cw2 INN NS 13.95f
Cw3 INP FNL 2.3f
Cw4 INN FNR 2.4f
Cw5 FPL FPR 23.4f
Cw6 FPL M1 3.7f
Cw7 FPR X1 3.3f
Cw8 FPL PS 20.3f
Cw9 FPR PS 19.9f
Cw10 FNL FNR 23.6f
Cw11 FNL VDD 10.8f
Cw12 FNR VDD 10.6f
Cw13 FNL NS 5.1f
Cw14 FNR NS 5.2f
.ends ctb_input_stage

.subckt ctb_cmrr_stage VDD VSS X1 M1 VBP VCP VCS N NC
Cw0 X1 VSS 1.5f
Cw1 M1 VSS 1.4f
Cw2 X1 D1 2.2f
Cw3 M1 N 2.1f
Cw4 X1 M1 3f
.ends ctb_cmrr_stage
