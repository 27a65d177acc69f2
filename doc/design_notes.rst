Design notes
============

Failures met while building the first cut, each with its cause and the fix. Every
figure here is from schematic transistors. Most come from scratch decks around
``ctb_buffer`` that were run while designing and are not kept in the repository. Each
section names its runs, and the figures of the finished first cut are those of the
sign-off run in the README.

Bias reference not reaching the sinks
-------------------------------------

The first bias cell put the IBIAS diode on the pin node but left the VBN port
unconnected, so every NMOS sink on VBN was off and the buffer sat at 0.97 V whatever
the input. The pin cannot simply be the VBN net either, because the cell has both as
ports. We now mirror the pin current into a PMOS diode (VBP) and regenerate VBN from
a local 0.5 uA NMOS diode, which also keeps noise picked up on the IBIAS line off the
NMOS sinks. It costs 0.5 uA. (Scratch operating point at tt, 27 C, before the DAC cell
existed.)

Mirror ratios off by the model bins
-----------------------------------

PMOS sources sized by width ratio from the 2.2 um bias diode came out 12 to 17 %
low (tail 1.71 uA instead of 2 uA), because the 5 V models are binned in width and
the wide sources sit in another bin than the narrow diode. ``nf`` fingers only
recovered part of it. The source widths are now set from simulated currents
(tail 10 um, folding sources 11.9 um, CMRR tail 7.9 um, all at L = 8 um). (Scratch
operating point and a three-device mirror deck, tt, 27 C.)

Output quiescent current twice the target
-----------------------------------------

With the bias-stack diodes sized as 1/7 of the output devices, the output pair ran
at 12.75 uA, because the translinear loops are not in deep weak inversion at these
current densities. The stack diodes were widened by 1.8 x to bring it to about 8 uA
(gm3 about 280 uS for both devices together). (Scratch operating point, tt, 27 C.)

Ten picofarads at ff_hot oscillating near the crossover
-------------------------------------------------------

With Cc2 = 0.4 pF and Rz near 1/gm3, the loop gain with 10 pF at ff_hot had a plateau
just above 0 dB between 1 and 3 MHz, so the unity-gain crossing moved out to 3.8 MHz
at -182 degrees (phase margin of about -2 degrees at 2.2 to 2.4 V). The ladder was
fine there. The nested-Miller rule of thumb, Cc2 of about 2 gm2 CL / gm3, asks for
about 1 pF with gm2 = 12 uS. A weaker CMRR pair allowed a smaller Cc2 for 10 pF but
cost the ladder 10 degrees. We took Cc2 = 1.15 pF with Rz = 8 kOhm, which leaves the
smallest margin at 61.6 degrees (ss_cold, ladder, 0.5 V) over the three corners, both
loads and eight levels. These figures come from a scratch loop-gain sweep (loop broken
by a large inductor, 1 F injection) at tt, ss_cold and ff_hot with Cc1 still at
4.5 pF. After the Cc1 change below, the ``stability`` bench of the sign-off run gives
56.0 degrees at worst. This is larger than the 0.3 to 0.5 pF of the plan, so node N
carries more capacitance through Cc2 and Rz.

DC solutions that ngspice does not find
---------------------------------------

At the n trim point (4.5 V) with the n DAC at code -31, Newton iteration, gmin
stepping and source stepping all failed, and ngspice then handed back the state of
its built-in 10 us transient fallback. That state still had the ladder charging,
with current in the 10 kOhm source resistor, and read -25.7 mV instead of -15.1 mV.
Nothing in the log marked it as an error. A 200 us transient gave -15.13 mV. (The
``dac`` deck of ``signoff sim ... dac --corner tt``, rerun with one operating point a
code, and a transient copy of it.) The trim
search hit the same wall at 85 C, where the sweep from 0.2 V to about 1.1 V failed
point after point.

The cause was nodes that carry only leakage. With the input low, the tail switch is
off, so the n pair's common source (also its body) floats. In each DAC the side that
the sign bit leaves idle has no current in its mirror or steering pair. We now bleed
about 25 nA into the n tail mirror from two long PMOS devices on VBP, and every DAC
feeds one unit into both side mirrors at all codes. The bleed puts about 1 % of the
p pair's gm on the n pair at the p trim point. The DAC pedestal is common mode. After
both changes the 85 C sweep at 5.5 V needs one gmin stepping (the first point) instead
of failing (scratch DC sweep, tt process at 85 C), and all 600 trim runs of the
sign-off run converge without the fallback.

The deck benches run in ngspice's HSPICE compatibility mode, which signoff sets, and
there the DAC bench still falls back to a transient at one code at tt and at five at
ff_hot (``dac`` logs of the sign-off run). Every DC deck therefore sets the fallback to a 2 ms transient
(``optran 1 1 1 1u 2m 0``), and the DAC bench fails when any point still shows more
than 1 uV across the input resistor. The trim search treats any fallback as a failure.

Settling at ss_cold
-------------------

With Cc1 = 4.5 pF the upward step across the crossover took 5.5 us at ss_cold with
either load, slew limited at about 0.35 V/us (``settle`` bench at every corner,
``signoff sim``). Cc1 went down to 3.9 pF, which brings
the slowest step to 4.1 us (ss_cold, 10 pF) and leaves the smallest phase margin at
56 degrees (ss_cold, ladder), both from the sign-off run in the README.

Unit fingers and the DAC reference
----------------------------------

Before drawing, the matched devices of the input stage and the CMRR stage were
rewritten as the layout's unit fingers, and every PMOS source of the core became a
count of the 2.2 x 8 um bias unit (the tail four, each folding source five, the CMRR
tail three). The first try made the DAC reference half a unit, two bias units in
series. It carried 0.228 uA instead of 0.25 uA, because the lower device sits with
its body on VDD and its source below it, so the body effect cuts its current. The
DAC step fell to 0.455 mV and the range to 14.1 mV at tt, under the 14.4 mV of
dac_range_typical (``signoff sim signoff/cooltrimbuffer.toml dac --corner tt
--samples 0``, schematic). The reference is now one whole bias unit (I_T/4) into a
64-unit diode, so every ratio from the tail to a DAC unit is a count. The step came
back to 0.481 to 0.485 mV and the range to 14.9 mV in the same run. It costs 0.25 uA
in each DAC.

Implant spacing in the drawn rows
---------------------------------

The first drawing put a p+ implant over each finger, with 0.42 um between
diffusions, and the KLayout deck reported 13 psdm.1 spacing errors in the CMRR stage
(``signoff run signoff/ctb_core.toml --only drc,lvs``). One implant, and one hvntm
layer for the 5 V nfets, now covers each row's diffusions.

Unbalanced wiring of matched nets
---------------------------------

On the first extraction the matched nets differed by 14 to 18 % (INP/INN by
9.3 fF, FPL/FPR 5.9 fF, FNL/FNR 6.2 fF, X1/M1 1.7 fF). With one fixed track order,
one net of each pair ran beside a different neighbour (INN beside VSW, FPR beside
PS), and the VSW column sat 0.5 um from the FNR column. The second row of every
group now takes the mirrored track order, the two tracks of a pair trade places at
the row centre, and the VSW column moved to 4.5 um from FNR. All four pairs are now
within 1 % (``signoff extract signoff/ctb_core.toml ctb_input_stage
ctb_cmrr_stage``, extracted).

Rows of the bottom mirror
-------------------------

Drawn as two rows of 16 um gates, the bottom mirror alone is about 41 um tall, and
the input stage would have come out near 107 um high against its 100 um budget. It
is one row, ``D A B B A B A A B D``, which keeps A and B on one centroid. For the
same reason the n pair and the substrate devices share the bottom band, so the
n-tail mirror and the bottom cascodes are mirrored about their own group's axis
rather than the cell's.

Loop gain of the wrong sign at ff_hot
-------------------------------------

Once the stability bench swept every 0.1 V, ff_hot failed from 2.7 V to 4.1 V with a
loop gain that was negative at DC, a range that the seven levels of the first cut had
stepped over. The floating NMOS xmfn of the output stage carries about 4.2 V from
drain to source there, and its impact-ionization current (6.3 nA of 265 nA) left
through its body on VSS. That current follows N, so N saw a net negative conductance.
A series-source probe at 3.0 V read a loop gain of -2.3e8 at 10 uHz (scratch
stability deck at ff_hot, schematic). The body of xmfn now sits on N and that of its
copy xms5 on S2, so the current returns to its own node and the loop gain reads
+2e7. Both devices will need an isolated p-well over deep n-well when the output
stage is drawn.

Output stage re-centred for 60 degrees
--------------------------------------

The body ties raised the quiescent current to 23.8 uA at tt, and widening the stack
diodes xms1 (17 um) and xms4 (8.6 um) brought it to 23.3 uA. The smallest margin on
the schematic was 54.2 degrees (ss_cold, ladder), held back by Cc2 at 1.15 pF. At
0.8 pF the ss_cold ladder margin went to 65.8 degrees and the 10 pF margin at ff_hot
stayed at 67.4 degrees, with settling 4.1 us at worst (ss_cold, 10 pF). A larger Cc1
also helped (64.6 degrees with 48 um sides) but slows the slew, so it was left at
3.9 pF. (``signoff sim signoff/cooltrimbuffer.toml stability`` and ``settle`` at the
three corners with both loads, schematic.)

CMRR fault on the extracted core
--------------------------------

The planted fault that exchanged the CMRR stage's inputs patched the stage's
schematic. Once the stage is simulated from its extraction that patch changes no
bench, and function_typical read 0.307 mV with it (``signoff sim ... function`` on a
patched copy). The fault now exchanges X1 and M1 on the stage's instance in
``ctb_buffer``, which the benches still read, and function_typical sees OUT latch at
the rail.

Gmin stepping in every DC sweep
-------------------------------

Every point of every DC sweep needs ngspice's dynamic gmin stepping, even with 1 mV
steps. It stays without the DACs, without the code drivers, without the n-tail bleed,
and with reltol 1e-4, vntol 1 uV or itl2 1000 (scratch decks at tt, schematic). The
dac deck no longer falls back to a transient operating point at tt, ss_cold or ff_hot,
but on the schematic it did at four codes at ss, 5.5 V, -20 C (crossings run). The
cause is not found, and the item stays in the pending list.

Noise
-----

Noise at ff_hot fell from 117.4 to 112.0 uVrms with the new output stage (``noise``
bench, schematic). The largest contributors are the bias devices xmb1 (36.7 uV),
xmb0 (26.5 uV) and xmb11 (23.4 uV). Four times their area gave 113.5 uVrms, so their
noise is not flicker noise. Narrower and longer devices (w 2 and 1 at l 16) gave
110.1 uVrms but cut the supply current by 1.45 uA and would re-centre every current,
so they were not taken.

Cost of a trim run
------------------

With the unit-finger core a trim run took 25.7 s on average (40.4 s at most) in the
sign-off run, against 8.0 s for the first cut, and the whole run took 43 minutes. Each
cold operating point of the search needs about a thousand Newton iterations of gmin
stepping, twice the first cut's, and each iteration costs more with the larger matrix
(``rusage`` of scratch trim fixtures at tt, schematic). Swapping blocks between the two
versions put most of it on the input stage's fingers. A ``.nodeset`` on the bias nets,
X1, M1, N, FPL and FPR halved the search time and gave the same codes and residuals
to 3 nV, but a nodeset on the output stage's node P made one operating point fail, and
options such as ``noopiter``, ``itl1``, ``gminsteps`` and ``rshunt`` saved nothing. No
nodeset is used yet, and the CI time stands in the pending list.

We then tried to read the search's errors from one DC sweep of the code, so that each
code would start from the last one's solution instead of from scratch. Every code
point fell back to gmin stepping, because the code pins jump between the rails, and
the sweep of all 63 codes took 90 s against 7 s for the search's six or seven cold
operating points (scratch fixture on the extracted core, tt, sample 3). Code pins that
ramp smoothly between neighbouring codes in 0.1 steps were slower still (134 s).
``itl2``, ``gminfactor`` and ``abstol`` changed nothing, and source stepping alone
never converged. What helped a little: the input sweep now takes 10 mV steps only from
1.6 V to 2.9 V, where the crossover lies at every corner and temperature (VSW reads
2.08 V to 2.42 V), and about 50 mV elsewhere, 207 points instead of 461. The trim
checks that VSW stays at least 0.3 V inside that window. The codes and residuals of
four sign-off samples came out the same to 0.1 uV.

Gain margin with 10 pF
----------------------

The stability bench reads the phase margin at the first unity crossing, and with 10 pF
that margin is large (66 degrees at ff_hot). The loop gain then falls only slowly past
unity and its phase drops through -180 degrees near 3 MHz, so the gain margin with
10 pF is only 5.4 dB at ff_hot, 6.0 dB at tt and 7.4 dB at ss_cold near the crossover,
against 14 to 17 dB with the ladder. A closed-loop AC run from INP shows the same thing
as 2.8 dB of peaking at 2.5 MHz at ff_hot and 1.6 dB at tt (scratch fixture on the
extracted core, nominal, INP at VSW). Above 10 MHz the closed loop stays below -23 dB,
so the second unity crossing that the datasheet's loop-gain plot shows near 350 MHz
comes from the series-source loop break, not from a pole pair near the axis. Cc2 was
lowered from 1.15 pF to 0.8 pF for the ladder's phase margin, and a scan of Cc2 (0.8,
1.0 and 1.2 pF) against Rz (5, 8 and 12 kOhm) shows the trade plainly. The best gain
margin with 10 pF at ff_hot, 8.7 dB at 1.2 pF and 12 kOhm, costs the ladder 6 degrees
(53.7 degrees at ff_hot, 58.6 at ss_cold), and no pair reaches 10 dB with the ladder
above 55 degrees (same scratch fixture). More gain margin needs more output-stage gm
rather than another Cc2. No row covers the gain margin, the settling row still passes
with 10 pF, and the compensation is listed for rework in the pending list.

Model parameters
----------------

The model bench takes every parameter from the part that it trims, through OUT, M1,
VSW and a 20 nA probe into FPL. Four first attempts disagreed with the transistors,
each on seed 1, seed 3 or the nominal part at tt on the extracted core.

* A DAC's split measured at +31 served a p code of -7 badly (0.10 mV on seed 3),
  because each sign has its own steering pair, and a steering pair's split is steeper
  the less current it carries (code 8 and code 31 differ by up to 1.8 %). The bench now
  measures each DAC's split at the tester's own code and sign, and at +31 only for code 0.
  Seed 3 then agreed to 0.008 mV.
* Scaling the mirror current linearly between the two trim points put the tail split up
  to 1.7 % off, because the tail current itself drifts with the common mode. Each pair's
  alone level is now a straight line fitted in its own range (VSW-0.9 V to VSW-0.5 V and
  VSW+0.55 V to VSW+0.95 V) and carried into the crossover.
* The error that a one-sided probe leaves moves the pairs' common source and so the tail
  split, which made the mirror's conductance jump from 14 to 25 uS at the crossover. The
  mirror's own slope along the sweep is now taken back out.
* The pairs see V + e/2, not V, so G and the split are placed at that level. It matters
  most for large opposite offsets (about 0.27 mV by estimate for +-10 mV).

The tail split read from the mirror agreed with device currents to 0.16 % on the nominal
schematic and 0.19 % on seed 1 (scratch deck, the only place where device names were
used). On the 50 samples at tt the model then agreed with the transistors to 0.013 mV at
worst (``signoff sim signoff/cooltrimbuffer.toml model --corner tt``).

The same run shows how well the DACs' steering pairs follow the tail split at the
tester's codes: 2.1 % to 7.1 %, the larger figures at small codes, and up to 0.16 mV
(sample 31, codes 13 and 8) against the 0.15 mV that the offset budget gives this term.
The residual rows still pass. Only at full scale does the split stay within 2 %, which
is what the dac_tracking row checks on a part without mismatch.

The model's settling comes out 0.6 to 1.1 us shorter than the transistors', because the
transistor step has a slow tail of about 1 us that a two-pole loop cannot show. The
comparison is printed by the model bench and gates nothing.

ngspice in the model bench
--------------------------

A transient's operating point takes a source's DC value, not its waveform at time zero,
so the step's start level is set as the DC value before ``tran``. ``setplot noise1``
failed inside the bench's libngspice session, so the bench reads the integral from the
current plot and the density from the plot listed just before it. Every DC sweep starts
with about three points of gmin stepping (3.7 s), and so does every outer step of a
nested sweep, so the bench is planned by the number of sweeps it starts, and the DACs
are not measured again at -20 C and 85 C. Their currents there follow the tail current
read from the mirror, which agreed with a full-scale step at each temperature within
0.5 % on seeds 1 and 3.

Datasheet plots
---------------

A ``let`` vector made in the operating point's plot cannot be read inside the plot that
``ac`` creates, so an ``if`` on it never fired in the stability deck. The deck keeps that
choice in a ``set`` variable now (checked with ``signoff sim ... stability --corner tt
--samples 0``). signoff renames the port labels in its copy of each drawn cell, and gdstk
stamps a write time into every GDS, so the layout pictures are drawn from
``build/layout`` only after each drawn layer matches the run's copy in polygon count and
area. The settle deck also moves its input between steps (for example 0.2 V to 1.78 V),
and those moves are not measured, so the plot keeps only the 1 V edges.
