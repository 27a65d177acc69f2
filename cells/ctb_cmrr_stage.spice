* ctb_cmrr_stage: p pair holding X1 at the level of M1
.subckt ctb_cmrr_stage VDD VSS X1 M1 VBP VCP N

* cascoded tail
xmc5a CT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 1.5 uA, three bias units
xmc5b CT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmc5c CT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmc6 CS VCP CT VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode for supply rejection

* pair, X1 on the diode side
xmc1a D1 X1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 16 at 0.75 uA
xmc1b D1 X1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc1c D1 X1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc1d D1 X1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc2a N M1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc2b N M1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc2c N M1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc2d N M1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* mirror
xmc3a D1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 10 at 0.75 uA
xmc3b D1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4a N D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4b N D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ctb_cmrr_stage
