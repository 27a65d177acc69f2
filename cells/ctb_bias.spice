* ctb_bias: cascode and switch bias from IBIAS
.subckt ctb_bias VDD VSS IBIAS VBP VCP VBN VCN VCS VSW

* reference diode
xmb0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA, gm/ID about 12

* VBP branch
xmb1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA, half of xmb0
xmb2 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ gm/ID 6 at 0.5 uA, unit of every PMOS source

* local VBN diode, off the pin
xmb10 VBN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 0.5 uA
xmb11 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 uA/um, as xmb0

* VCP branch
xmb3 VCP VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA
xmb4 VCP VCP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong inversion, one cascode VGS plus 0.5 V

* VCN branch
xmb5 VCN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 0.35 uA
xmb6 VCN VCN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ strong inversion, one cascode VGS plus 0.5 V

* VCS branch, for the CMRR output cascodes
* NC sits one cascode VGS below this line and N one output-NMOS VGS above VSS. From VCN the
* cascode kept under 0.1 V at ff_hot while OUT slewed up near the top rail, so this diode is
* twice as wide as xmb6 and holds NC about 0.2 V lower, where the CMRR mirror and xmsn
* still keep about 0.1 V of margin at ss_cold.
xmb12 VCS VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.6 l=8 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 0.35 uA
xmb13 VCS VCS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about 0.2 V below VCN

* bypass on VCS
* Cc2 drives NC, and the gate-source capacitance of the CMRR output cascode with the
* extracted NC coupling carries that swing onto this high-impedance line, which cost
* about 4 dB of gain margin on the extracted core.
xcvcs VCS VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, 0.2 pF already gives the full margin

* VSW branch
xmb7 VSW VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.2 l=8 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ 0.5 uA
xmb8 VSW VSW SW1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ two diodes, about 2.3 V
xmb9 SW1 SW1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 ad=0.35 as=0.35 pd=2.98 ps=2.98
.ends ctb_bias
