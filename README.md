# cooltrimbuffer

cooltrimbuffer is a trimmed class-AB rail-to-rail output buffer for one column of a
10-bit TFT-LCD source driver, delivered as a hard macro on SKY130. It is built from
`nfet_g5v0d10v5` and `pfet_g5v0d10v5` only, with the PDK's MIM capacitors and
`res_high_po` resistors, and runs from 4.5 V to 5.5 V between -20 C and 85 C. Each
input pair has its own 6-bit sign-magnitude current trim DAC, set once by the tester
at 5.0 V and 27 C, so that the offset after trim stays within 0.9 mV from 0.2 V to
VDD-0.2 V.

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

The input stage folds both pairs into one cascode summing circuit. The CMRR stage
holds the high-impedance node X1 at the level of the mirror node M1, so both halves
of the folded cascode see the same drain voltages at every input level and supply.
Each trim DAC injects a binary fraction of the tail current into the bottom folding
nodes, weighted by the same tail split as its pair, so its correction turns off with
that pair.

## Results

The tables below are pasted from `doc/results.md`, which `make datasheet` writes from
the last sign-off runs of both configurations, so they always agree with the datasheet
(`doc/datasheet.md`). Each row gives its limit, the worst value of the run and where it
was found, and whether it comes from the extracted core, the drawn layout or the Python
model. signoff itself prints the buffer's rows as met on the schematic, because three
blocks are not drawn.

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

The crossings of the specification's ranges (skewed processes, each extreme process at the
other end of the supply, passives against transistors) are run outside CI by `make
crossings`. They include the settle bench with its settling and ringing rows. In their
last runs, on the schematic and on the extracted core with the present output stage,
every row was met apart from the quiescent current, which the specification bounds at
typical only, and `doc/crossings.rst` gives the figures.

Open items are listed in `signoff/pending`, which CI prints. They are the margins of the
return ratio at N (the rows inner_phase_margin and inner_gain_margin, with their three
recorded attempts), a burst of ringing in the first half microsecond of each rising edge
with 10 pF that the ringing row's window leaves out, the full-swing settling stretch row, the DAC deck's transient fallback
at one crossing, and the CI time. The two inner-margin rows are specification rows of
the project's configuration, so while they are open the buffer's configuration ends in
SIGNOFF OPEN; the project's own keys do not open the verdict.

## Loop checks

The stability bench breaks the loop in two places. At INN a series source gives the
outer loop's phase and gain margins at every 0.1 V and around the crossover. On N,
between the CMRR stage and the output stage, a two-injection break (Tian's method) opens
every loop at once, including the inner one through Cc2 and NC, and is read at rest and
in DC states that stand for the middle of a rising and a falling 1 V step at 0.7 V, VSW
and VDD-0.7 V. The settle bench, with codes +31 and -31, prints the ringing of OUT on
every edge, full-swing steps included, because a ring that lives only while OUT slews
dies before the settling band.
The top level holds the blocks in `ctb_buffer_blocks`, with the CMRR stage's output and
the output stage's input on separate pins, and `ctb_buffer` ties them.

## Using it

```
make demo     # staircase at typical, then one mismatch sample trimmed and swept
make check    # CI's test command: pytest, generated files, then every configuration in signoff/
make layout   # GDS of the drawn core under build/layout
make crossings  # the crossings of the specification's ranges, outside CI
make gmid     # gm/ID, ID/W, gm/gds and ft tables of both devices under build/gmid
make sim BENCH=stability CORNER=ff_hot   # one bench at one corner while designing
make datasheet  # plots and results table of doc/datasheet.md from the last sign-off runs
make ramp     # the 1024-level ramp on the model, recorded in doc/ramp.rst
```

`signoff` is a tool that the project needs on the path. Its last line is the verdict,
and only SIGNOFF PASS is signed off. While a specification row in `signoff/pending` is
open and unmet it ends with SIGNOFF OPEN. Before the sign-off, `make check` rebuilds the DAC netlist and the
layout from their generators and fails when a committed generated file differs from
what its generator writes now. It fails on SIGNOFF FAIL or SIGNOFF ERROR of either
configuration. The
Python packages come from `requirements.txt`, and `.ci/run` installs them into a
virtual environment of its own under `build/`.

The macro has no clocked logic (the trim codes are static pins, inverted locally in
each DAC), so there is no logic testbench or digital flow.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 4.5 V to 5.5 V |
| IBIAS | input | 1.0 uA reference current into the pin |
| INP | input | 0.2 V to VDD-0.2 V, from the gamma DAC |
| INN | input | tied to OUT at the column |
| OUT | output | data line |
| TRIMP[5:0], TRIMN[5:0] | input | static trim codes, bit 5 the sign, bits 4..0 the magnitude |

A code c = (-1)^sign x magnitude moves OUT by about c x 0.48 mV, positive upward.

## Trim

The tester trims the p pair with the input at 0.5 V and the n code at zero, then the
n pair at 4.5 V, both at 5.0 V and 27 C. Each search halves the code range on the sign
of the measured error and ends by comparing both neighbouring codes, because the sign
alone can end a full step away. The trim bench (`python3 -m ctb.trim`) runs that
search in one ngspice process for each mismatch sample and then sweeps the input from
0.2 V to VDD-0.2 V at the row's supply and temperature, in 10 mV steps from 1.6 V to
2.9 V, where the pairs hand over at every corner, and about 50 mV elsewhere. It measures the
p trim point again at the end and fails if the sample has moved.

The same sweep gives the gain error after trim, the endpoint gain less one.

In the sign-off run of the model's landing, a trim sample took 23.0 s on average and
39.8 s at most, with eight samples running at once on eight cores, and a model bench
sample 73.5 s on average. Each operating point of the search starts cold and needs about
a thousand Newton iterations of gmin stepping with the unit-finger core, three times the
cost of the first cut. `.ci/run` took 48 minutes (2,905 s) from a fresh clone of the
model's commit with an empty HOME on 8 cores (pytest, the generated files, both sign-off
configurations, each ending in SIGNOFF PASS, and the four planted faults). On the commit
with the gain margin row and the reworked core it took 62 minutes (3,709 s), with a
`make crossings` run sharing the cores for its first 23 minutes. On the commit with the
ringing and inner-margin checks it took 57 minutes (3,392 s, fresh clone, empty HOME, with
nothing else running). On the commit with the lengthened output pair it took 74 minutes
(4,467 s, fresh clone, empty HOME, with nothing else running), with trim samples of 35 s
on average, and 74 minutes again (4,416 s) on the commit whose noise and settle benches
print their input level and codes. Eight trim runs of the earlier and the present output stage, run side by side
(`signoff sim signoff/cooltrimbuffer.toml trim --corner tt --samples 2` on each), took
310 s and 319 s of CPU, so most of that rise came from the machine. The settle
bench costs about 95 s of CPU a run (5 ns steps over 262 us), the stability bench about
100 s (the states at N) and the supply bench about 60 s (five levels and five code pairs
in one transient). All are over the specification's aim of 30 minutes, and the CI time
stands in the pending list.

## Model

`ctb/model.py` predicts one trimmed part's error from its parameters:

    e(V) = [ alpha_p I_p + alpha_n I_n + g_p v_p + g_n v_n - a_p D_p(c_p) - a_n D_n(c_n) ]
           / (g_p + g_n) + k_p + k_n + e_0

with I the current part and v the threshold part of each pair's offset, alpha the tail
split, g the pairs' transconductances, D each DAC's current at its code, a each DAC's own
split and k each pair's common-mode slope. The model bench (`python3 -m ctb.modelbench`)
loads exactly the trim fixture's deck for each mismatch sample, trims it as the tester
does, and reads every parameter from that part through OUT, M1, VSW and a small probe
current into FPL, at 27 C, -20 C and 85 C. It prints the largest difference between the
model's residual and the transistors' at 27 C (model_agreement), the parameters, and the
differences in gain error, residual at -20 C and 85 C, settling and noise. It writes each
sample's parameters to `parameters.json` in its run folder, and `make ramp` draws 500 new
parts from their spread and runs the system team's 1024-level ramp on them
(`doc/ramp.rst`).

## Drawn core

`layout/core.py` draws `ctb_input_stage` and `ctb_cmrr_stage` with gdstk, every matched
device as fingers of one unit in common-centroid rows that end in dummies on their own
well's body net, and a tap ring around every well. It reads the finger sizes from the
cells' schematics. The n pair sits in an isolated p-well over deep n-well. Metal-2
columns run beside the groups, never over a gate, and a matched pair leaves its group
between two tracks of the group's body net. Both cells are checked by Magic, KLayout and
netgen through `signoff/ctb_core.toml`, and their C-only extraction replaces the
schematics in every bench of the buffer.

No simulated row sees a pattern, so `layout/measure.py` measures the drawing. It finds
every finger by its connectivity with KLayout's net extraction (gate, source, drain and
well), names the inner nets from the schematic, and checks the fingers against its table
of matched groups. For each group it prints the centroid distance and the second moments
of both sides, the metal over each gate against its mirror-image gate, and the nets of
each end finger, and from the extraction it compares each matched net's coupling to every
neighbour with its partner's coupling to the mirror neighbour. `layout/plot.py` draws
the two pictures below from the same GDS.

![ctb_input_stage](doc/ctb_input_stage.png)
![ctb_cmrr_stage](doc/ctb_cmrr_stage.png)

## Layout of the repository

| Path | Content |
|---|---|
| `cells/` | one SPICE subcircuit for each block, and the top level `ctb_buffer.spice` |
| `cells/ctb_trim_dac.py` | writes `ctb_trim_dac.spice`, whose unit mirrors are too regular to keep by hand |
| `benches/` | plain ngspice testbenches, one for each figure group, and `column.inc`, the column load and code-pin drivers that they include |
| `layout/` | the gdstk script of the core, the measurement of its matching, the layout plots |
| `ctb/` | gm/ID sweeps, the trim search and its link to libngspice, the model, its bench and the ramp, the datasheet's plots and results table |
| `tests/` | pytest of the search and the measurements, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the buffer and the drawn core, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs, kept out of CI |
| `doc/` | the datasheet with its results table and plots, the design review, the design notes and the crossing results |
