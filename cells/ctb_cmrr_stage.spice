* ctb_cmrr_stage: p pair holding X1 at the level of M1
.subckt ctb_cmrr_stage VDD VSS X1 M1 VBP VCP N

* cascoded tail
xmc5 CT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=7.9 l=8 ad=2.291 as=2.291 pd=16.38 ps=16.38 $ 1.5 uA, 3 x bias unit
xmc6 CS VCP CT VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode for supply rejection

* pair, X1 on the diode side
xmc1 D1 X1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/ID 16 at 0.75 uA
xmc2 N M1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* mirror
xmc3 D1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 10 at 0.75 uA
xmc4 N D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ctb_cmrr_stage
