* ctb_buffer: top level of the trimmed class-AB buffer

* blocks, N split
* The CMRR stage's output (NX) and the output stage's input (N) are separate pins, so that the
* stability bench can break the loop between them, and NC is a pin for that bench's slewing
* current. VSW, X1, M1, FPL and FPR are pins so that benches keep probing them through
* ctb_buffer as xbuf.vsw and so on.
.subckt ctb_buffer_blocks VDD VSS IBIAS INP INN OUT
+ TRIMP5 TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN5 TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0
+ NX N NC VSW X1 M1 FPL FPR

xbias VDD VSS IBIAS VBP VCP VBN VCN VCS VSW ctb_bias
xinput VDD VSS INP INN VBP VCP VCN VSW X1 M1 FPL FPR ctb_input_stage
xtrimp VDD VSS VBP VCP INP VSW FPL VSS FPR VSS TRIMP5 TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 ctb_trim_dac
xtrimn VDD VSS VBP VCP INP VSW VSS FPL VSS FPR TRIMN5 TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0 ctb_trim_dac
xcmrr VDD VSS X1 M1 VBP VCP VCS NX NC ctb_cmrr_stage
xoutput VDD VSS N NC X1 OUT VBP VBN ctb_output_stage

* estimated wire loads
* These stand for the routes between blocks at the top level, which are not drawn. The
* wiring inside the input stage and the CMRR stage comes from their extraction.
cwinp INP VSS 40f
cwinn INN VSS 30f
cwout OUT VSS 40f
cwx1 X1 VSS 20f
cwm1 M1 VSS 20f
cwn N VSS 20f
cwfpl FPL VSS 30f
cwfpr FPR VSS 30f
cwvsw VSW VSS 30f
cwvbp VBP VSS 60f
cwvcp VCP VSS 30f
cwvcs VCS VSS 30f
cwnc NC VSS 20f
.ends ctb_buffer_blocks

* the buffer, N tied
.subckt ctb_buffer VDD VSS IBIAS INP INN OUT
+ TRIMP5 TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN5 TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0
xblocks VDD VSS IBIAS INP INN OUT
+ TRIMP5 TRIMP4 TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN5 TRIMN4 TRIMN3 TRIMN2 TRIMN1 TRIMN0
+ N N NC VSW X1 M1 FPL FPR ctb_buffer_blocks
.ends ctb_buffer
