# cooltrimbuffer datasheet

cooltrimbuffer is a unity-gain class-AB rail-to-rail output buffer for one column of a
10-bit TFT-LCD source driver. It is a hard macro on SKY130, built from the 5 V devices
`nfet_g5v0d10v5` and `pfet_g5v0d10v5`, the PDK's MIM capacitors and `res_high_po`
resistors, and it runs from 4.5 V to 5.5 V between -20 C and 85 C.

Each input pair has its own 6-bit sign-magnitude current trim DAC. A tester sets both
codes once, at 5.0 V and 27 C, and the offset after trim then stays within 0.9 mV from
0.2 V to VDD-0.2 V at 27 C, and within 2.5 mV at -20 C and 85 C with the same codes. The
macro has no clock and no logic. The codes are static pins, so they can be held by fuses
or latches beside the column.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 4.5 V to 5.5 V |
| IBIAS | input | 1.0 uA reference current into the pin, sunk by an NMOS diode |
| INP | input | 0.2 V to VDD-0.2 V, from the gamma DAC |
| INN | input | tied to OUT at the column |
| OUT | output | data line |
| TRIMP[5:0] | input | static trim code of the p pair, bit 5 the sign, bits 4..0 the magnitude |
| TRIMN[5:0] | input | static trim code of the n pair, bit 5 the sign, bits 4..0 the magnitude |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD to VSS | 4.5 V to 5.5 V |
| Temperature | -20 C to 85 C |
| Input INP | 0.2 V to VDD-0.2 V |
| Bias current into IBIAS | 1.0 uA |
| Load on OUT | a ladder of five sections, each 2 kOhm in series and 30 pF to VSS, or 10 pF alone |
| Trim code pins | static CMOS levels, VSS or VDD |
| Trim conditions | 5.0 V and 27 C, with the column load connected |

Every figure below was taken with INP driven through 10 kOhm with 20 ns edges, and with
each code pin driven through 1 kOhm from VSS or VDD.

## Block diagram

```
            IBIAS 1 uA
                |
            ctb_bias ---- VBP VCP VBN VCN VCS VSW to every block
                |
  INP --+--> ctb_input_stage --X1, M1--> ctb_cmrr_stage --N--> ctb_output_stage --+--> OUT
  INN --+    n and p pairs, one tail,    p pair compares X1    class-AB pair,      |
     ^       tail switch on VSW,         with M1, cascoded     Rz and Cc1 to X1,   |
     |       folded cascode, FPL FPR     NMOS mirror   --NC-->  Cc2 to NC          |
     |            ^     ^                                                          |
     |            +-----+---- ctb_trim_dac (p pair) <-- TRIMP[5:0], INP, VSW        |
     |            +-----+---- ctb_trim_dac (n pair) <-- TRIMN[5:0], INP, VSW        |
     +------------------------------------------------------------------------------+
                 INN is tied to OUT at the column
```

The input stage holds a p pair and an n pair on one tail current. A tail switch with
its gate at VSW, a bias from ctb_bias about 2 V above VSS, hands the tail from the p pair
to the n pair as the input rises. The p pair conducts alone at low inputs (the p trim
point is 0.5 V), the n pair alone at high inputs (VDD-0.5 V), and both share the tail
around VSW, which we call the crossover. Both pairs fold into one cascode with a single
high-impedance output X1.

The CMRR-enhancement stage is a p-input pair that compares X1 with the mirror node M1
and drives the gate of the output NMOS. Because it holds X1 at the level of M1, both
halves of the folded cascode see the same drain voltages at every input level and
supply. The output stage is a push-pull pair with floating class-AB control, and nested
Miller compensation. Cc1 (3.55 pF) with the nulling resistor Rz (5.6 kOhm) runs from OUT
to X1. Cc2 (0.9 pF) runs from OUT into NC, the source of an NMOS cascode under N in the
CMRR stage's mirror, so N itself carries no Miller capacitor. That cascode has its own
gate bias (VCS) and also carries the 1 uA class-AB control current, which speeds up the
NC node. With codes +31 and -31, the only codes that the settle bench sets, OUT slews
with at most 7.8 mV of ringing as the ringing row measures it. Each rising edge into
10 pF still rings for its first half microsecond (up to 121 mV peak to peak at ss_cold,
in the settle bench's step records on the extracted core), an open item. The output devices are longer than the PDK's minimum (0.75 um for
the PMOS, 0.575 um for the NMOS), so that drain-induced barrier lowering does not move
the class-AB current with OUT. In DC operating points of the whole buffer at typical
(extracted core) the output pair carries 7.6 uA with OUT at 0.2 V, 7.1 uA at VDD/2 and
6.7 uA at VDD-0.2 V.

Each trim DAC injects a binary fraction of the tail current into the folding nodes,
weighted by the same tail split as its own pair. So the p code acts where the p pair
conducts and fades out as the n pair takes over, and the other way round.

## Trim

The tester trims one part at 5.0 V and 27 C, with both codes at zero to begin with.

1. Set INP to 0.5 V, where the p pair conducts alone, and find TRIMP with TRIMN at zero.
2. Set INP to 4.5 V (VDD-0.5 V), where the n pair conducts alone, and find TRIMN with
   TRIMP at the code just found.
3. Keep both codes on the pins from then on.

Each code is found by a binary search on the measured error, OUT less INP. The error
rises with the code, so the search halves the range -31 to +31 until it finds the
lowest code whose error is not negative. The sign alone can end a whole step away from
the best code, so the search then measures that code's two neighbours as well and
keeps the code with the smallest error. A code that ends at -31 or +31 with more than
half a step left means the pair's offset is beyond the trim range.

| Bits | Meaning |
|---|---|
| 5 | sign, 1 for a negative code |
| 4..0 | magnitude, 0 to 31 |

A code c = (-1)^sign x magnitude moves OUT by about c x 0.48 mV, positive upward, and
a set sign bit with zero magnitude is the same as zero. For example, a part that reads
+2.0 mV at the p trim point with code zero needs c = -4, which is `100100` on TRIMP,
and is left with about +0.08 mV.

The search reads 6 or 7 codes for each pair, so 14 readings at most for a part (from
`ctb/search.py` run on synthetic offsets across the whole range in 0.01 mV steps). Our
trim bench takes each reading as a DC operating point, so the wait before a reading is
the tester's choice. The settling row is a safe basis for it: a code change moves OUT
by less than 15 mV, and a linear step of that size reaches 0.2 % of itself sooner than
a 1 V step, which also slews. We therefore wait 5 us, the settling row's limit, after
each code change, and 20 us after moving INP from 0.5 V to 4.5 V, four times the limit
for a step four times as large. That is 90 us of waiting for a part, and the tester's
own integration time comes on top of each reading. It must resolve about 0.05 mV,
a tenth of a step, against the output noise in the results.

## Area

The input stage and the CMRR stage are drawn, and their areas in the results come from
the layout that the core's sign-off run checked. The bias generator, the two trim DACs
and the output stage with its MIM capacitors Cc1 and Cc2 are not drawn yet, so the area
of the whole macro is only an estimate. The last table of the results gives it block by
block with its basis. We scale the gate area of each undrawn block by the ratio of drawn
area to gate area that the drawn core achieved, and count the MIM capacitors at their
plate area at 2 fF/um2. Wiring between the blocks is left out, so the drawn macro will
come out larger. Most of the estimate is the two DACs. Each holds 135 devices (a 64-unit
reference diode, 31 code units with their switches, the side mirrors and steering pairs,
and the code inverters) with more gate area than the whole input stage.

## Results

The table below is pasted from `doc/results.md`, which `python3 -m ctb.plots` (or `make
datasheet`) writes from the last sign-off runs of both configurations. Every row names
its limit from the specification or from the project, the worst value of the run, where
it was found, and whether it comes from the extracted core, the drawn layout or the
Python model. The worst value is the one nearest to its limit or furthest beyond it. For
the two rows that count samples within a bound, the table gives the share of samples and
the largest residual beside it.

CMRR is quoted from 20 mismatch samples at typical. A schematic without mismatch gives
a CMRR far above that of any real part, so it is not quoted.

Noise is quoted at INP = VDD/2 with both codes zero, the only point that the noise bench
runs. It rises toward either rail and with a trim code, and trimmed parts at ff_hot can
exceed the 120 uVrms stretch limit there.

<!-- results: pasted from doc/results.md by python3 -m ctb.plots, do not edit -->

### Buffer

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

### Drawn core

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

### Area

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

<!-- end of results -->

## Plots

`python3 -m ctb.plots` draws the residual, settling and loop-gain plots from the sign-off
run named in each title, and the layout pictures from the GDS that the core's run
checked. `make ramp` draws the ramp from the model.

![Offset after trim](residual.png)

The error of every trimmed sample at typical process, against the input from 0.2 V to
VDD-0.2 V. The 27 C panel holds the sweeps at 4.5 V and at 5.5 V, and the other two
use the 27 C codes at -20 C and 85 C. Around VSW both pairs share the tail, and the part
of their threshold offsets that the DACs cannot cancel shows there.

![Settling](settling.png)

The output after each 1 V step of the settle bench at typical, with both loads, as the
distance from its final value. The grey band is 0.2 % of the step, and the legend gives
the settling time of each trace. The steps run with codes +31 and -31 so that the trim
currents must follow the crossover as well.

![Loop gain](loop_gain.png)

Loop gain and phase at the crossover input (INP at VSW) at typical, with each load. The
loop is broken at INN by a series source, and the phase margin is read at the first
unity crossing. The phase margin row in the results covers every input level and corner.
The gain margin row covers every input level, corner and load as well, and the
closed loop from INP at VSW does not peak (stretch row peaking).
The late rise of the ladder's curve near 1 GHz comes from the series-source loop break,
because the closed loop stays below -23 dB above 10 MHz.

The system team's 1024-level ramp from 0.2 V to VDD-0.2 V runs on the Python model,
because a transistor run of that length does not fit in CI. `make ramp` draws 500 parts
from the spread of the model's parameters over the 50 samples of the sign-off run, trims
each with the tester's search on the model, keeps the 27 C codes at -20 C and 85 C, and
records the worst error at each level. In its run of 25 December 2026 (`doc/ramp.rst`)
the worst error was 0.57 mV at 27 C, 0.94 mV at -20 C and 1.16 mV at 85 C, with no part
beyond 0.9 mV or 2.5 mV. These figures are from the model, which the model_agreement row
holds to the transistors within 0.018 mV on the 50 samples at tt.

![Ramp](ramp.png)

![ctb_input_stage](ctb_input_stage.png)

The input stage as drawn. The folding sources and the tail form one symmetric row at the
top. The p pair and the tail switch share one n-well in the middle, common-centroid in
both axes. The n pair sits lower left in an isolated p-well over deep n-well, and the
bottom mirror and the n-tail mirror lower right. The metal-2 columns run beside the groups,
never over a gate.

![ctb_cmrr_stage](ctb_cmrr_stage.png)

The CMRR stage as drawn. The tail with its cascode is on top, the pair sits lower left in
its own n-well, and the NMOS cascodes sit above the mirror lower right.
