* ctb_trim_dac: 6-bit sign-magnitude trim DAC, written by cells/ctb_trim_dac.py
.subckt ctb_trim_dac VDD VSS VBP VCP INP VSW AL BL AR BR C5 C4 C3 C2 C1 C0

* code inverters
xip0 c0b C0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, drives two switch gates
xin0 c0b C0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip1 c1b C1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 c1b C1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip2 c2b C2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 c2b C2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip3 c3b C3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3 c3b C3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip4 c4b C4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin4 c4b C4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip5 c5b C5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin5 c5b C5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference, I_T/4
xpr nr VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ one bias unit, as each of the tail's four
xprc ng VCP nr VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps the reference off VDD

* reference diode, 64 units
xnd0 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7.8 nA, gm/ID 18, 3 % sigma per unit
xnd1 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd2 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd3 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd4 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd5 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd6 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd7 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd8 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd9 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd10 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd11 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd12 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd13 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd14 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd15 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd16 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd17 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd18 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd19 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd20 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd21 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd22 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd23 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd24 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd25 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd26 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd27 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd28 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd29 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd30 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd31 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd32 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd33 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd34 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd35 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd36 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd37 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd38 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd39 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd40 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd41 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd42 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd43 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd44 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd45 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd46 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd47 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd48 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd49 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd50 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd51 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd52 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd53 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd54 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd55 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd56 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd57 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd58 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd59 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd60 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd61 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd62 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd63 ng ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* unit mirrors, 2^k units for bit k
xnu0_0 d0 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DNL sigma 0.17 LSB at the 15/16 carry
xnu1_0 d1 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu1_1 d1 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu2_0 d2 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu2_1 d2 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu2_2 d2 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu2_3 d2 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3_0 d3 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3_1 d3 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3_2 d3 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3_3 d3 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3_4 d3 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3_5 d3 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3_6 d3 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu3_7 d3 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_0 d4 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_1 d4 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_2 d4 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_3 d4 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_4 d4 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_5 d4 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_6 d4 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_7 d4 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_8 d4 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_9 d4 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_10 d4 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_11 d4 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_12 d4 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_13 d4 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_14 d4 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnu4_15 d4 ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* side pedestals
* One unit into each side at every code keeps the idle side's mirror and steering pair
* biased. Left floating, those nodes stall DC analyses. Both sides get it, so it is common mode.
xnpl xl ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpr xr ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* magnitude switches
* A cleared bit still sinks its current from VDD, so the reference diode never sees a change.
xsm0 sum C0 d0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsv0 VDD c0b d0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm1 sum C1 d1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsv1 VDD c1b d1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm2 sum C2 d2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsv2 VDD c2b d2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm3 sum C3 d3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsv3 VDD c3b d3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsm4 sum C4 d4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsv4 VDD c4b d4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sign switches, C5 low steers to the left sum
xssl xl c5b sum VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 244 nA at gm/ID 22
xssr xr C5 sum VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* left side mirror and steering pair
* The steering pair is kept small so that its common node follows INP within 1 us.
xp1l yl xl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 11 to 19 over the code range
xp1cl xl VCP yl VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2l zl xl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2cl sl VCP zl VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ side current moves under 0.06 % over the input range
xpal AL INP sl sl sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same current per square as the p pair at full code
xpbl BL VSW sl sl sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* right side mirror and steering pair
xp1r yr xr VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp1cr xr VCP yr VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2r zr xr VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2cr sr VCP zr VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpar AR INP sr sr sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpbr BR VSW sr sr sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends ctb_trim_dac
