* ctb_output_stage: floating class-AB push-pull with nested Miller compensation
.subckt ctb_output_stage VDD VSS N NC X1 OUT VBP VBN

* output pair
* Neither device is at the minimum length. At 0.5 um, drain-induced barrier lowering moved
* the pair's current with OUT (7.2 uA at mid-range, 9.5 uA with OUT 0.2 V above VSS), and
* the supply current went over its limit near VSS. The lengths are a compromise, because
* longer devices load P and N and cost gain margin with 10 pF. With OUT near VDD, xmon's
* impact ionization still adds about 0.7 uA to the supply current.
xmop OUT P VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=45 l=0.75 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ 6.7 to 7.6 uA over the input range at tt, moderate inversion for gm3
xmon OUT N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.575 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ shorter than xmop, so the pair's current stays flat over the range

* control source and sink
* xmsn draws from NC, so the floating pair's current also runs through the CMRR output
* cascode and more than doubles its gm_c. At 0.5 uA the NC pole sat near 3.5 MHz and xmfp
* starved while OUT slewed up into 10 pF, and the inner loop rang at 9 to 15 MHz.
xmspa P VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ two bias units, 1 uA
xmspb P VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.64 as=0.64 pd=4.98 ps=4.98
xmsna NC VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two VBN units, 1 uA
xmsnb NC VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* floating pair
* xmfn sits in its own p-well on N (deep n-well). It carries about 4.2 V drain to source, and at
* ff, 85 C its impact-ionization current (2 % of its drain current) left through VSS. That current
* follows N, which gave N a net negative conductance and a loop gain of the wrong sign at DC.
* With the body on N it returns to N.
xmfp N VGP P VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.5 uA at mid-range
xmfn P VGN N N sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.5 uA at mid-range

* PMOS bias stack
xms1 S1 S1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4.8 l=0.75 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ length of xmop, width from simulation for about 7.1 uA in the pair at mid-range
xms2 VGP VGP S1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmfp
xms3 VGP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA

* NMOS bias stack
xms4 S2 S2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.9 l=0.575 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ length of xmon, NMOS side of the same loop
xms5 VGN VGN S2 S2 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xmfn, body on its source as well
xms6 VGN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 0.5 uA

* compensation
* Cc2 returns into the source of the CMRR output cascode, so N carries no Miller capacitor.
* The nulling resistor sits with Cc1, because in series with Cc2 it only cost gain margin.
xrz OUT Z VSS sky130_fd_pr__res_high_po w=0.35 l=5 $ Rz about 5.6 kOhm, zero near 8 MHz; 7.8 kOhm cost gain margin
xcc1 Z X1 sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ Cc1 3.55 pF, slew 0.56 V/us from I_T
xcc2 OUT NC sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ Cc2 0.9 pF for the gain margin at ff, 4.5 V, 85 C; 1.0 pF rings on rising edges at ss_cold
.ends ctb_output_stage
