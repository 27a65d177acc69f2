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
            ctb_bias ---- VBP VCP VBN VCN VSW to every block
                |
  INP --+--> ctb_input_stage --X1, M1--> ctb_cmrr_stage --N--> ctb_output_stage --+--> OUT
  INN --+    n and p pairs, one tail,    p pair compares X1    class-AB pair,      |
     ^       tail switch on VSW,         with M1, NMOS mirror  Cc1 to X1,          |
     |       folded cascode, FPL FPR                           Cc2 and Rz to N     |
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

Figures from the sign-off run of the first cut (`signoff run signoff/cooltrimbuffer.toml`,
corners tt, ss_cold and ff_hot, 50 fixed mismatch seeds where the row asks for them).
Every figure is from schematic transistors with estimated wire loads. No layout is
drawn yet, so the rows that the specification judges on the extracted core are shown
on the schematic.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| function_typical | within 0.9 mV | 0.079 mV | tt |
| function_corners | within 2.5 mV | 0.26 mV | ss_cold |
| pretrim_offset_p | within 12 mV | -5.39 mV | ff_hot, sample 31 |
| pretrim_offset_n | within 12 mV | -6.58 mV | ff_hot, sample 31 |
| residual_27c | 98 % within 0.9 mV | 100 % (largest residual 0.44 mV) | ss_cold, 5.5 V |
| residual_temperature | 98 % within 2.5 mV | 100 % (largest residual 0.86 mV) | ff_hot, 85 C |
| gain_error | within 0.1 % | -1.3e-5 % | ff_hot |
| settling | 5 us or less | 4.13 us | ss_cold, 10 pF |
| phase_margin | 50 degrees or more | 56.0 degrees | ss_cold, ladder |
| quiescent | 24 uA or less | 22.1 uA | tt |
| model_agreement | 0.2 mV or less | not built | |
| noise (stretch) | 120 uVrms or less | 117.4 uVrms | ff_hot |
| cmrr (stretch) | 70 dB or more | 130.5 dB | ff_hot |

The project adds its own rows on the trim DACs, measured at every code at both trim
points:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| dac_step_typical | 0.43 to 0.53 mV | 0.480 to 0.483 mV | tt |
| dac_step_corners | 0.38 to 0.60 mV | 0.425 to 0.554 mV | ss_cold, ff_hot |
| dac_range_typical | 14.4 mV or more | 14.88 mV | tt |
| dac_range_corners | 12.5 mV or more | 13.19 mV | ss_cold |
| dac_monotonic | smallest step 0.5 of the mean or more | 0.977 | ff_hot |

Open items are listed in `signoff/pending`, which CI prints. They are the Python
model and its agreement row, the core layout with its checks, the two planted faults
that wait for those parts, the datasheet, and the runs at the crossings of the
specification's ranges.

## Using it

```
make demo     # staircase at typical, then one mismatch sample trimmed and swept
make check    # CI's test command: pytest, then the whole sign-off
make gmid     # gm/ID, ID/W, gm/gds and ft tables of both devices under build/gmid
make sim BENCH=stability CORNER=ff_hot   # one bench at one corner while designing
```

`signoff` is a tool that the project needs on the path. Its last line is the verdict,
and only SIGNOFF PASS is signed off. While the items in `signoff/pending` are open it
ends with SIGNOFF OPEN. `make check` fails on SIGNOFF FAIL or SIGNOFF ERROR. The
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
0.2 V to VDD-0.2 V in 10 mV steps at the row's supply and temperature. It measures the
p trim point again at the end and fails if the sample has moved.

In the sign-off run above, one sample took 8.0 s on average and 15.5 s at most, with
eight samples running at once on eight cores. The whole spec check took 13 minutes, and
`.ci/run` took 13.7 minutes from a fresh clone with an empty HOME (pytest, the sign-off
run and both planted faults).

## Layout of the repository

| Path | Content |
|---|---|
| `cells/` | one SPICE subcircuit for each block, and the top level `ctb_buffer.spice` |
| `cells/ctb_trim_dac.py` | writes `ctb_trim_dac.spice`, whose unit mirrors are too regular to keep by hand |
| `benches/` | plain ngspice testbenches, one for each figure group |
| `ctb/` | gm/ID sweeps, the trim search and its link to libngspice |
| `tests/` | pytest of the search and the measurement, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |
