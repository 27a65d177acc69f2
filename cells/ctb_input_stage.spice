* ctb_input_stage: complementary pairs, tail switch, folded cascode
.subckt ctb_input_stage VDD VSS INP INN VBP VCP VCN VSW X1 M1 FPL FPR

* tail and switch
xmta PS VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ I_T 2 uA, four bias units
xmtb PS VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmtc PS VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmtd PS VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmsw1a NT VSW PS PS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fingers of the p pair, split 1:1 at INP = VSW
xmsw1b NT VSW PS PS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsw1c NT VSW PS PS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsw1d NT VSW PS PS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsw2a NT VSW PS PS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsw2b NT VSW PS PS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsw2c NT VSW PS PS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsw2d NT VSW PS PS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnt1a NT NT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ n tail mirror, gm/ID 8 at 2 uA, two fingers a side at 1 uA each
xmnt1b NT NT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnt2a NS NT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnt2b NS NT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58

* n tail bleed
* About 25 nA keeps the n pair and its tail barely on when the switch is off. Without it
* NS floats on leakage and DC analyses at reltol 1e-6 fail at 85 C.
xbl1 BL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two long devices in series for tens of nA
xbl2 NT VBP BL VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* p pair, body on its common source
xmp1a FPR INP PS PS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 16 at 1 uA, 200 um2 for 1.2 mV pair sigma
xmp1b FPR INP PS PS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1c FPR INP PS PS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1d FPR INP PS PS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2a FPL INN PS PS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2b FPL INN PS PS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2c FPL INN PS PS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2d FPL INN PS PS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* n pair, body on its common source (deep n-well)
xmn1a FNR INP NS NS sky130_fd_pr__nfet_g5v0d10v5 w=4.25 l=6 ad=1.2325 as=1.2325 pd=9.08 ps=9.08 $ gm/ID 16 at 1 uA, 100 um2 for 1.2 mV pair sigma
xmn1b FNR INP NS NS sky130_fd_pr__nfet_g5v0d10v5 w=4.25 l=6 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
xmn1c FNR INP NS NS sky130_fd_pr__nfet_g5v0d10v5 w=4.25 l=6 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
xmn1d FNR INP NS NS sky130_fd_pr__nfet_g5v0d10v5 w=4.25 l=6 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
xmn2a FNL INN NS NS sky130_fd_pr__nfet_g5v0d10v5 w=4.25 l=6 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
xmn2b FNL INN NS NS sky130_fd_pr__nfet_g5v0d10v5 w=4.25 l=6 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
xmn2c FNL INN NS NS sky130_fd_pr__nfet_g5v0d10v5 w=4.25 l=6 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
xmn2d FNL INN NS NS sky130_fd_pr__nfet_g5v0d10v5 w=4.25 l=6 ad=1.2325 as=1.2325 pd=9.08 ps=9.08

* top folding sources
xmp3a FNL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2.5 uA, five bias units, 1.25 I_T
xmp3b FNL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmp3c FNL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmp3d FNL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmp3e FNL VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmp4a FNR VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmp4b FNR VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmp4c FNR VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmp4d FNR VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmp4e FNR VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.638 as=0.638 pd=4.98 ps=4.98

* top cascodes
xmp5 M1 VCP FNL VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 12 at 2.25 uA
xmp6 X1 VCP FNR VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom cascodes
xmn5 M1 VCN FPL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 10 to 14 over 1.25 to 3.25 uA
xmn6 X1 VCN FPR VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bottom mirror, diode side on M1
xmn3a FPL M1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 6 at 3.5 uA, 128 um2 to keep the p pair near 3 mV
xmn3b FPL M1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3c FPL M1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3d FPL M1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4a FPR M1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4b FPR M1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4c FPR M1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4d FPR M1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ctb_input_stage
