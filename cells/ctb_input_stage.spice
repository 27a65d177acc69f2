* ctb_input_stage: complementary pairs, tail switch, folded cascode
.subckt ctb_input_stage VDD VSS INP INN VBP VCP VBN VCN VSW X1 M1 FPL FPR

* tail and switch
xmt PS VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ I_T 2 uA, width from simulation because it sits in another bin than xmb2
xmsw1 NT VSW PS PS sky130_fd_pr__pfet_g5v0d10v5 w=40 l=5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ width of the p pair, split 1:1 at INP = VSW
xmsw2 NT VSW PS PS sky130_fd_pr__pfet_g5v0d10v5 w=40 l=5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xmnt1 NT NT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ n tail mirror, gm/ID 8 at 2 uA
xmnt2 NS NT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* n tail bleed
* About 25 nA keeps the n pair and its tail barely on when the switch is off. Without it
* NS floats on leakage and DC analyses at reltol 1e-6 fail at 85 C.
xbl1 BL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two long devices in series for tens of nA
xbl2 NT VBP BL VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* p pair, body on its common source
xmp1 FPR INP PS PS sky130_fd_pr__pfet_g5v0d10v5 w=40 l=5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ gm/ID 16 at 1 uA, 200 um2 for 1.2 mV pair sigma
xmp2 FPL INN PS PS sky130_fd_pr__pfet_g5v0d10v5 w=40 l=5 ad=11.6 as=11.6 pd=80.6 ps=80.6

* n pair, body on its common source (deep n-well)
xmn1 FNR INP NS NS sky130_fd_pr__nfet_g5v0d10v5 w=17 l=6 ad=4.93 as=4.93 pd=34.6 ps=34.6 $ gm/ID 16 at 1 uA, 100 um2 for 1.2 mV pair sigma
xmn2 FNL INN NS NS sky130_fd_pr__nfet_g5v0d10v5 w=17 l=6 ad=4.93 as=4.93 pd=34.6 ps=34.6

* top folding sources
xmp3 FNL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=11.9 l=8 ad=3.451 as=3.451 pd=24.38 ps=24.38 $ gm/ID 6 at 2.25 uA (1.1 I_T), width from simulation
xmp4 FNR VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=11.9 l=8 ad=3.451 as=3.451 pd=24.38 ps=24.38

* top cascodes
xmp5 M1 VCP FNL VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 12 at 2.25 uA
xmp6 X1 VCP FNR VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom cascodes
xmn5 M1 VCN FPL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 10 to 14 over 1.25 to 3.25 uA
xmn6 X1 VCN FPR VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom mirror, diode side on M1
xmn3 FPL M1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 6 at 3.25 uA, 128 um2 to keep the p pair near 3 mV
xmn4 FPR M1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ctb_input_stage
