Written by ctb/plots.py (`python3 -m ctb.plots`) from the sign-off runs named below. Do not edit it by hand.

# Results

## Buffer

Every row below comes from `signoff run signoff/cooltrimbuffer.toml`, which finished on 25
December 2026 at 14:22 UTC with the verdict PASS. Besides these rows, its faults check
passed. In that run the input stage and the CMRR stage are simulated from the C-only
extraction of their drawn layout, and the bias generator, the trim DACs and the output
stage from their schematics with estimated wire loads. "extracted" marks a figure taken
with that netlist, and "model" one of the Python model.

| Row | Figure | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| function_typical | Staircase error at typical, codes zero | within 0.9 mV | 0.3071 mV | tt | extracted | met |
| function_corners | Staircase error at every corner, codes zero | within 2.5 mV | 0.3071 mV | tt | extracted | met |
| pretrim_offset_p | Offset of the p pair before trim, at 0.5 V | within 12 mV | 6.295 mV | ff_hot, sample 13 | extracted | met |
| pretrim_offset_n | Offset of the n pair before trim, at VDD-0.5 V | within 12 mV | -6.889 mV | ff_hot, sample 35 | extracted | met |
| residual_27c | Offset after trim at 27 C, 4.5 V and 5.5 V | 98 % of samples within 0.9 mV | 100 % (largest residual 0.439 mV) | ff_hot, 27 C, 4.5 V, sample 50 | extracted | met |
| residual_temperature | Offset after trim at -20 C and 85 C with the 27 C codes | 98 % of samples within 2.5 mV | 100 % (largest residual 1.134 mV) | ff_hot, 85 C, sample 31 | extracted | met |
| gain_error | Gain error after trim, offset removed | within 0.1 % | -0.01092 % | tt, 27 C, 4.5 V, sample 46 | extracted | met |
| settling | Settling to 0.2 % after 1 V steps | 5 us or less | 4.066 us | ss_cold, 10 pF | extracted | met |
| phase_margin | Phase margin across the input range | 50 degrees or more | 61.82 degrees | ff_hot, ladder | extracted | met |
| quiescent | Supply current, trim DACs included | 24 uA or less | 23.27 uA | tt | extracted | met |
| model_agreement | Model residual against the transistors | 0.2 mV or less | 0.0127 mV | tt, sample 40 | model | met |
| noise | Output noise, 100 Hz to 1 MHz | 120 uVrms or less | 116.5 uVrms | ff_hot | extracted | met (stretch) |
| cmrr | DC CMRR in each pair's own range | 70 dB or more | 85.08 dB | tt, sample 16 | extracted | met (stretch) |
| dac_step_typical | Trim step at typical | 0.43 to 0.53 mV | 0.485 mV | tt | extracted | met |
| dac_step_corners | Trim step at every corner | 0.38 to 0.6 mV | 0.5696 mV | ff_hot | extracted | met |
| dac_range_typical | Trim range at typical | 14.4 mV or more | 14.91 mV | tt | extracted | met |
| dac_range_corners | Trim range at every corner | 12.5 mV or more | 12.86 mV | ss_cold | extracted | met |
| dac_monotonic | Smallest trim step over the mean step | 0.5 or more | 0.9775 | ff_hot | extracted | met |
| dac_tracking | Trim DAC split against the tail split, full scale | 2 % or less | 1.248 % | ss_cold | model | met |

## Drawn core

Every row below comes from `signoff run signoff/ctb_core.toml`, which finished on 25
December 2026 at 14:22 UTC with the verdict PASS. Besides these rows, its drc, lvs, pex
and faults checks passed. It checks the drawn cells for DRC, LVS and extraction, and
simulates the extracted core with the other blocks as schematics.

| Row | Figure | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| core_pretrim_offset | Offset before trim of the drawn core alone | within 12 mV | -6.623 mV | tt, sample 35 | extracted | met |
| layout_centroid | Centroid distance of every matched group | 0.01 um or less | 0 um | all 7 groups, x and y | drawn layout | met |
| layout_matched_nets | Wiring mismatch of matched nets, of its allowance | 1 or less | 0.5024 | FNL/FNR, 56.3 and 56.9 fF | extracted | met |
| ctb_input_stage.area_um2 | Drawn area | budget 100 x 100 um | 9,310 um2 (96.2 x 96.8 um) |  | drawn layout | met |
| ctb_cmrr_stage.area_um2 | Drawn area | budget 40 x 50 um | 1,259 um2 (31.6 x 39.8 um) |  | drawn layout | met |

## Area

Only the input stage and the CMRR stage are drawn. The other blocks are estimated from the
schematics of the buffer run. Their gate area, and the body area of the resistors, is
multiplied by 5.43, the ratio of drawn area to gate area of the drawn core (dummies
included). The MIM capacitors count at their plate area. Wiring between the blocks is not
included.

| Part | Basis | Area (um2) |
|---|---|---|
| ctb_input_stage | drawn layout | 9,310 |
| ctb_cmrr_stage | drawn layout | 1,259 |
| ctb_bias | 127 um2 of gate, times 5.43 | 690 |
| ctb_output_stage | 124 um2 of gate and resistor, times 5.43 | 672 |
| ctb_output_stage xcc1 | MIM plate 44 x 44 um, 3.87 pF at 2 fF/um2 | 1,936 |
| ctb_output_stage xcc2 | MIM plate 20 x 20 um, 0.80 pF at 2 fF/um2 | 400 |
| ctb_trim_dac, 2 instances | 2 x 2,666 um2 of gate, times 5.43 | 28,933 |
| whole macro | estimate | 43,200 (about 208 um square) |
