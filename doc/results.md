Written by ctb/plots.py (`python3 -m ctb.plots`) from the sign-off runs named below. Do not edit it by hand.

# Results

## Buffer

Every row below comes from `signoff run signoff/cooltrimbuffer.toml`, which finished on 26
December 2026 at 23:39 UTC with the verdict OPEN. Besides these rows, its faults check
passed. In that run the input stage and the CMRR stage are simulated from the C-only
extraction of their drawn layout, and the bias generator, the trim DACs and the output
stage from their schematics with estimated wire loads. "extracted" marks a figure taken
with that netlist, and "model" one of the Python model.

| Row | Figure | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| function_typical | Staircase error at typical, codes zero | within 0.9 mV | 0.3154 mV | tt | extracted | met |
| function_corners | Staircase error at every corner, codes zero | within 2.5 mV | 0.3154 mV | tt | extracted | met |
| pretrim_offset_p | Offset of the p pair before trim, at 0.5 V | within 12 mV | -5.654 mV | ff_hot, sample 43 | extracted | met |
| pretrim_offset_n | Offset of the n pair before trim, at VDD-0.5 V | within 12 mV | -5.864 mV | ff_hot, sample 43 | extracted | met |
| residual_27c | Offset after trim at 27 C, 4.5 V and 5.5 V | 98 % of samples within 0.9 mV | 100 % (largest residual 0.466 mV) | tt, 27 C, 5.5 V, sample 16 | extracted | met |
| residual_temperature | Offset after trim at -20 C and 85 C with the 27 C codes | 98 % of samples within 2.5 mV | 100 % (largest residual 0.929 mV) | ff_hot, 85 C, sample 40 | extracted | met |
| gain_error | Gain error after trim, offset removed | within 0.1 % | 0.01054 % | tt, 27 C, 4.5 V, sample 2 | extracted | met |
| settling | Settling to 0.2 % after 1 V steps | 5 us or less | 3.768 us | ss_cold, 10 pF, codes +31 / -31 | extracted | met |
| phase_margin | Phase margin across the input range | 50 degrees or more | 78.73 degrees | ff_hot, ladder | extracted | met |
| quiescent | Largest supply current over the input range, trim DACs included | 24 uA or less | 23.38 uA | tt, INP 0.2 V, codes +31 / -31 | extracted | met |
| model_agreement | Model residual against the transistors | 0.2 mV or less | 0.0152 mV | tt, sample 31 | model | met |
| noise | Output noise, 100 Hz to 1 MHz | 120 uVrms or less | 114.5 uVrms | ff_hot, INP VDD/2, codes 0 / 0 | extracted | met (stretch) |
| cmrr | DC CMRR in each pair's own range | 70 dB or more | 86.92 dB | tt, sample 1 | extracted | met (stretch) |
| dac_step_typical | Trim step at typical | 0.43 to 0.53 mV | 0.4846 mV | tt | extracted | met |
| dac_step_corners | Trim step at every corner | 0.38 to 0.6 mV | 0.5683 mV | ff_hot | extracted | met |
| dac_range_typical | Trim range at typical | 14.4 mV or more | 14.91 mV | tt | extracted | met |
| dac_range_corners | Trim range at every corner | 12.5 mV or more | 12.86 mV | ss_cold | extracted | met |
| dac_monotonic | Smallest trim step over the mean step | 0.5 or more | 0.9776 | ff_hot | extracted | met |
| dac_tracking | Trim DAC split against the tail split, full scale | 2 % or less | 1.258 % | ss_cold | model | met |
| gain_margin | Gain margin across the input range | 10 dB or more | 11.65 dB | ff_hot, 10 pF | extracted | met |
| peaking | Closed-loop peaking at the crossover | 1 dB or less | 3.063e-12 dB | tt, ladder | extracted | met (stretch) |
| inner_phase_margin | Phase margin of the return ratio at N, at rest and slewing | 45 degrees or more | 3.427 degrees | ss_cold, 10 pF | extracted | not met, open: the return ratio at N reads 3.4 degrees at worst with 10 pF in the rising state at VDD-0.7 V at ss_cold (4.7 at tt, 5.9 at ff_hot), 15 to 35 degrees with 10 pF in the other states, and 24 to 37 degrees in the rising states with the ladder (signoff sim stability at the three corners, extracted core, with the lengthened output pair), against -0.4 degrees with the output pair at 0.5 um and -9.2 degrees before the output stage's rework; the three attempts recorded under out_of_reach show that 45 degrees in every state needs a booster on the CMRR output cascode beyond the supply budget |
| inner_gain_margin | Gain margin of the return ratio at N, at rest and slewing | 6 dB or more | 2.022 dB | ss_cold, 10 pF | extracted | not met, open: the return ratio at N reads 2.0 dB at worst with 10 pF in the rising state at VDD-0.7 V at ss_cold (2.8 at tt, 3.5 at ff_hot), and 7.6 dB or more in the rising states with the ladder (signoff sim stability at the three corners, extracted core, with the lengthened output pair), against -0.2 dB with the output pair at 0.5 um and -5.3 dB before the rework; the same three attempts |
| ringing | Ringing while OUT slews, every edge | 10 mV or less | 7.789 mV | tt, 10 pF, codes +31 / -31 | extracted | met |
| full_swing_settling | Settling to 0.2 % after full-swing steps | 10 us or less | 11.67 us | ss_cold, ladder, codes +31 / -31 | extracted | not met (stretch) |

## Drawn core

Every row below comes from `signoff run signoff/ctb_core.toml`, which finished on 26
December 2026 at 23:40 UTC with the verdict PASS. Besides these rows, its drc, lvs, pex
and faults checks passed. It checks the drawn cells for DRC, LVS and extraction, and
simulates the extracted core with the other blocks as schematics.

| Row | Figure | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| core_pretrim_offset | Offset before trim of the drawn core alone | within 12 mV | -5.864 mV | ff_hot, sample 43 | extracted | met |
| layout_centroid | Centroid distance of every matched group | 0.01 um or less | 0 um | all 11 groups, x and y | drawn layout | met |
| layout_moments | Second moments of both sides of every matched group | 1 % or less | 0 % |  | drawn layout | met |
| layout_gate_metal | Metal over a matched gate against its mirror image | 0.05 um2 or less | 0 um2 |  | drawn layout | met |
| layout_end_fingers | End fingers off their well's body net | 0 or less | 0 |  | drawn layout | met |
| layout_matched_nets | Coupling mismatch of matched nets per neighbour, of its allowance | 1 or less | 0.8709 | C(FPL, M1) 3.71 fF, C(FPR, X1) 3.28 fF | extracted | met |
| ctb_input_stage.area_um2 | Drawn area | budget 100 x 100 um | 9,790 um2 (98.8 x 99.1 um) |  | drawn layout | met |
| ctb_cmrr_stage.area_um2 | Drawn area | budget 40 x 50 um | 1,800 um2 (39.5 x 45.6 um) |  | drawn layout | met |

## Area

Only the input stage and the CMRR stage are drawn. The other blocks are estimated from the
schematics of the buffer run. Their gate area, and the body area of the resistors, is
multiplied by 5.25, the ratio of drawn area to gate area of the drawn core (dummies
included). The MIM capacitors count at their plate area. Wiring between the blocks is not
included.

| Part | Basis | Area (um2) |
|---|---|---|
| ctb_input_stage | drawn layout | 9,790 |
| ctb_cmrr_stage | drawn layout | 1,800 |
| ctb_bias | 157 um2 of gate, times 5.25 | 823 |
| ctb_bias xcvcs | MIM plate 16 x 16 um, 0.51 pF at 2 fF/um2 | 256 |
| ctb_output_stage | 144 um2 of gate and resistor, times 5.25 | 756 |
| ctb_output_stage xcc1 | MIM plate 42 x 42 um, 3.53 pF at 2 fF/um2 | 1,764 |
| ctb_output_stage xcc2 | MIM plate 21 x 21 um, 0.88 pF at 2 fF/um2 | 441 |
| ctb_trim_dac, 2 instances | 2 x 2,666 um2 of gate, times 5.25 | 28,000 |
| whole macro | estimate | 43,630 (about 209 um square) |
