Design review
=============

The architecture was reviewed before any transistor work by readers who had only
the specification and the plan, and a second time later on the same two documents.
Nothing was simulated in either review. Each finding is listed below with the case
that showed it, how serious it was, what the design does about it and which run
keeps it covered. R1 to R12 come from the first review, N1 to N3 from the second.
S1 to S8 and L1 to L6 come from a third review, held when the first cut landed. Its
S-findings were read from the landed circuit and its waveforms, its L-findings from
the plan for the drawn core, the model and the datasheet. The T- and P-findings in the
second table come from a review of the drawn core's landing (T from the landed netlists,
GDS and benches, P from the plan's reading).

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - At the crossover both pairs run at half current, where gm/ID is about 1.2 times
       its full-current value. A threshold offset of +6 mV in each pair, trimmed to
       +12 / +12 steps, leaves about 1.2 mV, so 0.085 x (dVT_p + dVT_n) remains
       after any trim.
     - serious
     - Input devices sized for a pair sigma of 1.2 mV or less (pfet 40 x 5 um,
       nfet 17 x 6 um); the current sources carry the rest of the 3 mV budget.
       gm/ID stays near 16 so that the step is a binary fraction of the tail.
     - ``trim`` sweeps through the crossover in 10 mV steps (residual_27c,
       residual_temperature); ``pretrim`` prints the crossover offset
   * - R2
     - A trim run measured at its own corner would judge -20 C against 0.9 mV and
       never simulate 27 C at 4.5 V or 5.5 V.
     - serious
     - The trim command always trims at 5.0 V and 27 C and then measures at the
       row's supply and temperature, in the same ngspice process.
     - ``trim`` with the rows' ``at`` tables
   * - R3
     - A DAC reference that follows the tail split must recharge a long gate line,
       so the correction lags a step across the crossover by several microseconds.
     - serious
     - Fixed reference of I_T/8; the split is applied at the DAC output by a small
       steering pair on INP and VSW.
     - ``settle`` with codes +31 / -31 and a step across the crossover, both loads
   * - R4
     - Compensation worked out at the easy point. At ff_hot, at the crossover, with
       either load, a three-node estimate gave 29 to 46 degrees.
     - serious
     - Output pair near 8 uA, Rz with Cc2 from OUT to N, designed at ff_hot and the
       crossover. Simulation showed that Cc2 needs about 1.15 pF with 10 pF of load,
       and Cc1 went from 4.5 to 3.9 pF for settling at ss_cold (see the design
       notes). The smallest margin is 56 degrees (schematic, sign-off run in the
       README).
     - ``stability`` at seven levels including VSW and VSW +- 0.1 V, both loads,
       every corner; ``settle``
   * - R5
     - Folding sources with 0.3 V of headroom must run at gm/ID 10 or more and push
       the pre-trim sigma to about 4 mV, so 12 mV is only 3 sigma.
     - serious
     - Folding nodes about 0.5 V from the rails; sources and bottom mirror at gm/ID
       near 6 and with enough area.
     - ``pretrim`` at every corner, 50 samples
   * - R6
     - A model that weights only by the tail split predicts no crossover error,
       while the transistors carry 0.085 x (dVT_p + dVT_n).
     - serious
     - The model takes per-sample offsets, DAC steps, the split and gm from block
       runs in its own ngspice process.
     - model_agreement (model not built yet, listed as pending)
   * - R7
     - The n pair is trimmed at 4.5 V but works alone from about 2.5 V; with its
       body on VSS the step moves by about 5 %.
     - minor
     - Both pairs have their bodies on their own common source (n pair in deep
       n-well).
     - ``trim`` sweep; ``cmrr``
   * - R8
     - Five evenly spaced levels miss the crossover by 0.35 V.
     - minor
     - Levels at VSW and VSW +- 0.1 V, taken from the circuit's own VSW, and a
       settling step across the crossover.
     - ``stability``, ``settle``
   * - R9
     - A signed figure against a lone limit passes or fails for the wrong reason.
     - minor
     - gain_error has both limits; iq_ua is printed as a magnitude. The phase margin
       keeps its sign (N2).
     - the rows as locked; ``stability``
   * - R10
     - At reltol 1e-3 a DC solution near OUT = 4.3 V can stop 4 mV off.
     - minor
     - DC benches and the trim search run at reltol 1e-6 and vntol 1 nV.
     - pytest reads back a 1.000 mV source in series with INP
   * - R11
     - A binary search on the sign of the error can end a full step away.
     - minor
     - The search ends by comparing both neighbouring codes.
     - pytest with a synthetic offset of 0.4 step and readings in both orders
   * - R12
     - The 0.5 MHz fallback settles too slowly at ff_hot with high load.
     - minor
     - Raise gm3 before lowering the gain-bandwidth (folded into R4).
     - ``settle`` at every corner
   * - N1
     - No row checks the DAC range and step. A reference slip that makes the unit
       I_T/410 gives 0.30 mV steps and +-9.3 mV of range, yet every specification
       row can still pass because large offsets are rare in 50 samples.
     - serious
     - ``dac`` measures every code of both DACs at their trim points, with project
       rows on the step and the range at every corner.
     - ``dac`` rows dac_step_typical, dac_step_corners, dac_range_typical,
       dac_range_corners, dac_monotonic
   * - N2
     - A phase margin printed as a magnitude turns -60 degrees into 60 and passes.
     - serious
     - The margin is printed with its sign from the unwrapped phase; a loop that
       never crosses unity gain fails the deck.
     - ``stability``
   * - N3
     - The model covers only the static residual and its one row cannot show that
       gain error, drift (including the current part, which moves with gm of the
       folding sources) and settling are missing.
     - serious
     - The model, when built, must carry gain error, temperature drift with the
       current part, settling and noise, each compared with a transistor run.
     - not built yet, listed as pending
   * - S1
     - A sweep of 31 input levels gives 55.0 degrees at ss_cold with the ladder, where
       seven levels gave 56.0. Five degrees is all that is left before the layout adds
       capacitance at X1, N, M1 and the folding nodes.
     - serious
     - The stability bench sweeps every 0.1 V from 0.2 V to VDD-0.2 V plus VSW and
       VSW +- 0.05 V. The output stage was reworked for 60 degrees on the schematic
       before the core was drawn (design notes).
     - ``stability`` on the extracted core, both loads, every corner
   * - S2
     - Gain error was measured on the matched schematic with codes zero, where the
       specification states it after trim.
     - serious
     - The trim bench prints ``gain_error_pct``, the endpoint gain of the trimmed
       sweep less one, on every sample. The nominal ``gain`` bench is dropped.
     - gain_error on 50 samples at 27 C, 4.5 V and 5.5 V; pytest of the figure
   * - S3
     - CMRR judged on the matched schematic reads 130 dB and says nothing. On ten
       mismatch samples the same bench gives 85 to 104 dB.
     - serious
     - The stretch row runs 20 mismatch samples.
     - cmrr (stretch), 20 samples
   * - S4
     - The 5 V models are binned in width. Sources sized from simulated currents sit
       in other bins than their diodes, and a device drawn as fingers simulates as
       fingers once extracted, which moves the currents again.
     - serious
     - Every matched device of the core is written as the layout's unit fingers.
       Every PMOS source of the core and the DAC reference are counts of one bias
       unit, and each DAC diode has 64 units, so every ratio is a count.
     - every row on the extracted core; ``dac`` rows
   * - S5
     - Noise is 117.4 of 120 uVrms at ff_hot, with the bias reference devices among
       the largest contributors.
     - minor (stretch)
     - See the noise entry of the design notes.
     - noise (stretch)
   * - S6
     - CI did not regenerate the DAC netlist or build any layout from source.
     - minor
     - ``make check`` regenerates the DAC netlist and the GDS before the sign-off and
       fails when a committed generated file differs from its generator's output.
     - ``.ci/run``
   * - S7
     - Every deck repeated the twelve code-pin resistors and the load.
     - minor
     - One included fixture holds the column load and the code-pin drivers.
     - every bench
   * - S8
     - The dac deck fell back to a transient operating point at some codes.
     - minor
     - See the DAC entry of the design notes. The leak guard stays.
     - ``dac``
   * - L1
     - Model parameters taken from a deck of one block alone come from another part,
       because the kit draws mismatch per device in the order of the deck.
     - serious
     - The model bench loads exactly the trim fixture's deck for each sample, trims it,
       and reads every parameter through OUT, M1, VSW and a probe current into FPL, at
       27 C, -20 C and 85 C in place.
     - model_agreement on 50 samples at tt; pytest: the model's pre-trim offsets equal
       the fixture's operating points within 0.02 mV, a 1.000 mV series source reads
       back in the threshold parts and offsets, missing or garbled parameters stop it
   * - L2
     - The model's equation missed the DAC error at the chosen code, the DAC steering
       split and each pair's common-mode slope, and the slew rate from I_T/Cc1 is 20 %
       optimistic.
     - serious
     - The model uses each DAC's measured current at the chosen code, its own split
       measured at that code, a common-mode slope per pair, and the slew rate of a
       transistor transient.
     - model_agreement; the model bench's printed comparisons (gain error, residual at
       -20 C and 85 C, settling, noise); dac_tracking and its planted fault (steering
       pair at twice the width)
   * - L3
     - A dummy tied to a rail inside a well on another net forward-biases that well,
       and LVS drops shorted dummies without a word.
     - serious
     - Every dummy sits on its own diffusion island with gate, source and drain on its
       own well's body net (PS, NS, CS, or the rail of a rail well).
     - DRC and LVS of ``signoff/ctb_core.toml``; core_pretrim_offset on the extracted
       core
   * - L4
     - Nothing saw the common-centroid patterns. A row drawn ``S S A A B B S S``
       passes DRC and LVS and moves no simulated row.
     - serious
     - ``layout.measure`` reads the gate-area centroid of each side of every matched
       group from the GDS, and each matched net pair's capacitance from the
       extraction.
     - layout_centroid and layout_matched_nets; pytest on symmetric and swapped
       patterns in both orders; the planted layout fault (two exchanged fingers)
   * - L5
     - A datasheet would print the matched schematic's CMRR, a comparison curve with
       no circuit, and the core's area as the macro's.
     - serious
     - CMRR from the mismatch samples, no comparison curve without a transistor
       circuit, the macro's area as an estimate with its basis.
     - ``doc/datasheet.md``: CMRR quoted from the 20 mismatch samples of the cmrr row,
       no comparison curve, the core's area from the ``ctb_core`` run and the macro's
       as an estimate with its basis, every figure with its run and source (tables
       written by ``ctb/plots.py``, tested in ``tests/test_plots.py``)
   * - L6
     - The extracted core, the model bench and the core configuration push CI
       towards 30 minutes.
     - minor
     - CI time is counted on a fresh clone and given in the README. The input sweep
       keeps 10 mV steps only over the crossover. CI still takes 48 minutes, because
       every operating point of the trim search starts cold, and it stands in the
       pending list with the attempts made (design notes, cost of a trim run).
     - ``.ci/run``

Review of the drawn core's landing
----------------------------------

The findings below that the compensation and the core's layout answer. The others of
that review (the model, the datasheet and the CI time) are still open.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - T6
     - Metal-2 columns crossed matched gates of one side only (the bottom mirror's
       xmn4 under FPR and NT, the n pair, the CMRR pair). Metal over a gate shifts its
       current and the kit models none of it.
     - serious
     - Every column runs beside the groups, and a matched pair leaves its group
       between two tracks of the group's body net. No metal crosses any matched gate.
     - layout_gate_metal (li, metal 1 and metal 2 over each gate against its
       mirror-image gate, 0.05 um2); pytest with a 0.14 x 10 um wire over one finger
   * - T7
     - The centroid row found fingers by labels that the layout script wrote, so a
       wiring swap that LVS accepts read 0.0000.
     - serious
     - ``layout/measure.py`` finds every finger by its extracted gate, source, drain
       and well nets (KLayout's net extraction), names inner nets from the schematic,
       and stops when a finger's nets and the table of matched groups disagree. The
       script writes no device labels.
     - layout_centroid; the planted fault that exchanges the wiring of one xmp1 and
       one xmp2 finger in place (6 um in x); pytest with the wiring swap and with
       the labels of the old script left in place
   * - T8
     - Matched nets passed on their totals while their neighbours differed (FNR
       coupled 1.56 fF to VSW, FNL 0.06 fF).
     - minor
     - Tracks of other nets leave a group on the side away from the matched pair, and
       every coupling is compared per neighbour.
     - layout_matched_nets, C(A, n) against C(B, n') from the C-only extraction;
       pytest with equal totals and one differing neighbour
   * - T9
     - The folding-source and tail rows were mirror-swapped, not symmetric, and the
       n-tail mirror and the CMRR tail had no dummies and no common centroid.
     - minor
     - The folding sources and tail are one symmetric row; the n-tail mirror is two
       fingers a side in two mirrored rows; the CMRR tail sits between its dummies.
       Every group ends in dummies on its well's body net.
     - layout_centroid, layout_moments (x2 and y2 about the common centroid, 1 %),
       layout_end_fingers
   * - T10
     - With 10 pF the gain margin was 5.4 dB at ff_hot and the closed loop peaked by
       2.8 dB.
     - serious
     - Cascodes in the CMRR mirror and Cc2 from OUT into the output cascode's source
       (NC), the class-AB sink on NC, Rz moved in series with Cc1 (design notes,
       compensation into the cascode source).
     - gain_margin at every corner, both loads and every level of the stability
       bench; the stretch peaking row; pytest of the measurement on three-pole loops
       with known margins, one of them negative; crossing_gain_margin in ``make crossings``,
       9.3 dB at ff, 4.5 V, 85 C and open in the pending list
   * - T14
     - core_pretrim_offset ran at tt only, because the row named no corners.
     - minor
     - The row names tt, ss_cold and ff_hot.
     - core_pretrim_offset in ``signoff/ctb_core.toml``
   * - P3
     - A metal-over-gate bound of 1 % or 0.5 um2 passes a 0.14 x 10 um wire over one
       p-pair finger, and end dummies read from the drawing's order cannot tell a
       dummy from an active finger wired in its place.
     - serious
     - Metal compared per layer, finger against mirror-image finger, within 0.05 um2;
       end fingers classified by their extracted nets.
     - pytest: a one-sided wire, an end dummy swapped with its neighbour, an end
       dummy of another size and a row without dummies all fail
   * - P4
     - Coupling compared with the same neighbour fails a correct layout, because each
       gate couples to its own drain strap, and a one-row ``A B B A`` fails second
       moments within 1 %.
     - serious
     - C(A, n) compared with C(B, n'), n' the mirror partner; groups drawn as two
       mirrored rows or one balanced row.
     - pytest: own-drain straps pass with the partner map and fail without it; a
       balanced row passes the moments and a one-row ``A B B A`` fails
   * - P5
     - A Miller capacitor from OUT into the folded cascode closes the outer loop, and
       the CMRR diode has the wrong sign.
     - serious
     - Cc2 into the source of the NMOS cascode under N. The loop gain is positive at
       DC at every level, and gm_c / (2 pi Cc2) sits at 2.5 to 2.7 MHz, above the
       unity crossing (design notes).
     - gain_margin; the stability bench's sign check at DC, shown failing on a copy
       with the loop's sign flipped

Review of the compensation rework
---------------------------------

The reworked output stage and the redrawn core were read at their landing, with the settle
bench run at tt and ss_cold on the extracted core and the schematic, a held-out set of
full-swing and crossover steps at three corners, and the stability bench at ff, 4.5 V,
85 C. The U-findings come from those runs. One reader then worked the slewing state
through the circuit by reading (V-findings), and a third reading of the output-stage fix
before it was built gave the W-findings.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - U1
     - OUT rang at 9 to 15 MHz while it slewed upward into 10 pF, about 100 mV peak
       to peak on 0.21 V to 1.21 V at ss_cold and 0.7 V on a step to 2.71 V. It died
       before the 0.2 % band, so the settling row passed and no row saw it.
     - serious
     - Class-AB control current from 0.5 to 1.0 uA, which also flows through the CMRR
       output cascode, the cascode on its own bias VCS, Cc2 0.9 pF (design notes). A
       burst of 33 to 122 mV in the first half microsecond of each rising edge with
       10 pF remains and stands in the pending list.
     - ringing, on every edge of the settle bench with both loads at every corner
   * - U2
     - The crossings ran no settle bench.
     - minor
     - The crossings run it with a settling and a ringing row.
     - crossing_settling, crossing_ringing in ``make crossings``
   * - U3
     - crossing_gain_margin read 9.31 dB with 10 pF at ff, 4.5 V, 85 C.
     - minor
     - The same rework. The cascode's own bias gave most of it back.
     - crossing_gain_margin in ``make crossings``
   * - U4
     - The schematic half of the crossings record was the earlier output stage's.
     - minor
     - Rerun on the schematic and the extracted core.
     - ``doc/crossings.rst``
   * - U5
     - At ff_hot xmc8 kept 0.12 to 0.21 V from drain to source, and under 0.1 V with
       OUT high while slewing up.
     - minor
     - NC now sits about 0.2 V lower, from the VCS line, so xmc8 keeps 0.19 V or more
       at ff_hot and the CMRR mirror keeps about 0.1 V above its saturation voltage
       at ss_cold.
     - cascode_vds_v, printed by the stability bench in every state
   * - V1
     - A break at X1 alone cannot see the loop that rings, because the Cc2 path stays
       closed behind it.
     - serious
     - Two-injection break on N between the CMRR stage and the output stage.
     - inner_phase_margin, inner_gain_margin; pytest on bilateral and right-half-plane
       test loops
   * - V2
     - Margins taken at rest do not describe the slewing state.
     - serious
     - Operating points with DC sources for the load's, Cc1's and Cc2's currents at the
       slew rate and load current of a transient of each step.
     - the same rows, rising and falling states at three levels
   * - V3
     - The plan did not name the loop or the knob.
     - serious
     - The NC pole and the floating PMOS's current are the knobs. More control current
       raises both, and a smaller Cc2 trades the outer gain margin away.
     - ringing; design notes
   * - V4
     - A bound on moves against the step's direction fails every design on the 20 ns
       edge's feedthrough and misses a ring on a steep ramp.
     - serious
     - OUT less its 80 ns running mean, from 0.3 us after the edge, rms times 2 sqrt 2.
     - ringing; pytest on a known ring, a decaying ring, a kink and a clean exponential
   * - V5
     - The budget cannot buy the fix through gm_c alone, and a smaller Cc2 costs the
       outer gain margin at ff_hot.
     - serious
     - Confirmed: Cc2 0.6 pF gave 6.5 dB at ff_hot. The control current rose within
       the budget (23.0 uA at tt, schematic run of the design).
     - quiescent, gain_margin
   * - W1
     - The fix was first judged on the older settle bench, without full-swing edges.
     - serious
     - Rerun on the settle bench with its full-swing edges at three corners.
     - ringing
   * - W2
     - The inner-loop margins of the fix were not measured, and the NC pole stays
       below the inner crossing by hand.
     - serious
     - Measured: the return ratio at N still reads under 45 degrees in most states.
       It stays in the pending list (design notes).
     - inner_phase_margin, inner_gain_margin
   * - W3
     - More control current from the VBN chain raises the output noise.
     - minor
     - 1.0 uA rather than 1.3 uA; the noise stays under the stretch limit.
     - noise
   * - W4
     - Control devices of 5.4 and 4.8 um sit in other width bins than their
       references, which put 19 mV between X1 and M1.
     - minor
     - Two whole units each.
     - the core's offset rows
   * - W5
     - NC rises with temperature while N falls, so xmc8's margin is thinnest at
       ff_hot near VDD-0.2 V.
     - minor
     - cascode_vds_v is printed in every state of the stability bench.
     - stability bench log
   * - W6
     - Skewed corners, the other supply end and the passives were not run on the fix.
     - minor
     - ``make crossings`` reruns them with the settle bench.
     - ``doc/crossings.rst``
   * - W7
     - The new top-level nets VCS and NC had no estimated wire loads.
     - minor
     - 30 fF and 20 fF added.
     - every bench
   * - X1
     - The supply bench read INP at VDD/2 only. Near VSS the output pair's
       barrier lowering took the supply current to 25.3 uA at tt.
     - minor
     - Longer output devices and stack diodes. The bench reads five levels.
     - quiescent
   * - X2
     - The results gave the noise and ringing figures without the input level and
       codes that their benches set.
     - minor
     - Both benches print them, and the results name them.
     - noise, ringing
