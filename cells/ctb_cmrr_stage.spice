* ctb_cmrr_stage: p pair holding X1 at the level of M1
.subckt ctb_cmrr_stage VDD VSS X1 M1 VBP VCP VCS N NC

* cascoded tail
xmc5a CT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 1.5 uA, three bias units
xmc5b CT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmc5c CT VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmc6 CS VCP CT VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cascode for supply rejection

* pair, X1 on the diode side
xmc1a D1 X1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 16 at 0.75 uA a side, gm2 11 uS, which the noise at N needs
xmc1b D1 X1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc1c D1 X1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc1d D1 X1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc2a N M1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc2b N M1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc2c N M1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmc2d N M1 CS CS sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cascoded mirror, gates on D1 at the top of the diode side
xmc7a D1 VCS E1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ near the current density of xmc8, so E1 sits near NC
xmc7b D1 VCS E1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xmc8a N VCS NC VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.95 uA a finger with the class-AB sink, gm_c about 28 uS
xmc8b N VCS NC VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmc3a E1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/ID 10 at 0.75 uA
xmc3b E1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4a NC D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc4b NC D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ctb_cmrr_stage
