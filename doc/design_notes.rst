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

Gain margin and peaking in the stability bench
----------------------------------------------

The stability bench now prints ``gain_margin_db`` at every level and ``peaking_db``
once, and the gain_margin row (10 dB or more) and the stretch peaking row (1 dB or
less) read them at both loads. The margin lines live in ``benches/loop_margin.inc``,
which the bench includes inside its control block. signoff copies the include into its
run deck, so the sign-off run executes the same lines. The margin is read where the
loop phase first passes -180 degrees above the unity crossing, interpolated between
sweep points. When the phase margin is negative the phase has already passed -180
degrees below unity, and the last crossing before unity gives a negative margin. A
loop whose phase never gets there is read at the top of the sweep, with a note in the
log. Peaking is the largest \|V(OUT)/V(INP)\| over its value at 10 uHz, with the loop
closed and the input at VSW.

``tests/test_loop_margin.py`` runs the same include on loops built from buffered RC
sections: three equal poles with A0 = 2, 4 and 16 (+12.04, +6.02 and -6.02 dB), two
poles whose phase never reaches -180 degrees (read at 1 MHz), and a negative DC gain,
which must fail. The peaking include is checked on second-order low-passes with Q of
0.5, 1 and 2 and a DC gain of 2. Each of these edits to the includes made the tests
fail before the includes were trusted: margin sign flipped, margin as a magnitude, no
interpolation, the crossing at -170 degrees, a negative margin read at unity, peaking
with its sign flipped, and peaking without the DC reference.

On the earlier output stage (Cc2 and Rz from OUT to N) the rows fail as they should. A run
on a copy of the earlier cells gave 4.71 dB and 2.15 dB of peaking at ff_hot with 10
pF (``signoff sim ... stability --corner ff_hot --schematic``, schematic). With a copy
of the bench whose loop gain had its sign flipped, every level stopped with the error
that the loop gain is not positive at DC (tt, 10 pF, schematic).

Compensation into the cascode source
------------------------------------

The CMRR stage now has an NMOS cascode in each branch of its mirror (xmc7 on the diode
side, xmc8 under N, gates on VCN), and Cc2 returns into NC, the source of xmc8. N then
carries no Miller capacitor, and Cc2 cannot feed OUT forward into N.

The first cut of this device list (xmc7 and xmc8 at 2/1 um, Cc2 0.8 pF with Rz 8.9
kOhm into NC) was no better than the earlier output stage with 10 pF: 3.72 dB at tt, 9.11
dB at ff_hot and 1.23 dB at ss_cold, where the closed loop peaked by 9.4 dB
(``build/comp_guess_tt``, ``comp_guess_ff_hot``, ``comp_guess_ss_cold``, schematic). A
scan of Cc2 near the 0.27 pF first estimated from gm_c (scratch loop-gain decks at 13
levels, schematic) made it worse still: 0.13 pF gave -9.1 dB and 0.25 pF gave -0.4 dB
at ff_hot, with 15 dB of peaking at tt. That was the first attempt.

The cause is M1. With the loop broken at INN, M1 follows INN at 0.97 V/V at low
frequency and still at 0.8 V/V at 1 MHz, because it is the diode node of the input
stage's bottom mirror, and the CMRR pair takes X1 - M1. So part of the signal reaches
N without passing the Cc1 integrator, and above about 1 MHz the loop gain lies near 0
dB instead of falling. The margin is then set by how fast the local loop X1, N, OUT,
Cc1 rolls off (near gm2 / (2 pi Cc2)) against the inner loop OUT, Cc2, NC, N, whose
pole pair gets its damping from gm_c / Cc2. A scratch deck that fed M1 to the CMRR
stage through a 16 kHz low-pass gave 19.5 dB with the first cut (tt, schematic), which
confirmed the path. We did not keep the filter, because M1 must follow the tail's
shift at the crossover.

Two changes help. xmsn, the class-AB sink, now takes its 0.5 uA from NC instead of N,
so the floating pair's current also flows through xmc8. That raises gm_c from 13 to 21
uS at tt for no supply current, and alone lifted the worst margin to 10.4 dB (scratch,
0.8 pF). The second attempt then made the CMRR pair weak (4 fingers of 0.5/8 um a
side, gm2 3.3 uS) with Cc2 0.52 pF and Rz 33 kOhm in series: 13.5 dB at worst, 67
degrees with the ladder and 3.90 us of settling, but 176 to 195 uVrms of noise against
120 (``build/comp_a1_stab_*``, ``comp_a1_settle_*``, ``comp_a1_noise``, schematic).
Current noise at N (the CMRR mirror, xmsn and its VBN diode) refers to the input
through gm2, so the pair went back to 3/2 um (gm2 11.2 uS).

The third attempt kept that pair and grew Cc2 instead. With gm2 at 11.2 uS, 1.17 pF
brings the local loop down near 1.5 MHz, and the inner pole pair stays well damped
because gm_c is large enough. A nulling resistor in series with Cc2 did nothing useful
here. With 1.17 pF, 2.9 kOhm changed the worst margin by 0.1 dB, and with 0.8 pF, 17
kOhm cut it from 10.4 to 6.1 dB and 33 kOhm let the closed loop peak by 10 dB (scratch
runs). So Rz moved to Cc1, where its zero near 5 MHz adds phase at the unity crossing.
It raises the ladder's phase margin by 2 to 6 degrees and lowers the noise by about 4
uVrms, for 0.4 dB of the worst gain margin (scratch, Cc1 still 3.9 pF). Cc1 went from
3.9 to 3.55 pF to win back settling, which was 4.17 us at ss_cold with 3.9 pF
(``build/comp_a3_settle_ss_cold``) against 4.08 us for the earlier output stage, both
schematic.

With these sizes (Cc2 1.17 pF, Rz 8.9 kOhm, no VCN bypass) every row of the touched
benches was met on the schematic, before the extracted core changed them again (next
section):

============  ======  =========  =========  ========  =========  =======  ==========
corner        load    gain       phase      peaking   settling   noise    Iq
                      margin     margin
============  ======  =========  =========  ========  =========  =======  ==========
tt            10 pF   14.02 dB   87.1 deg   0.00 dB   3.37 us    96.9     23.27 uA
tt            ladder  19.44 dB   83.9 deg   0.00 dB   3.35 us
ss_cold       10 pF   12.97 dB   88.7 deg   0.00 dB   3.84 us    96.7
ss_cold       ladder  20.14 dB   86.0 deg   0.00 dB   3.70 us
ff_hot        10 pF   12.98 dB   83.7 deg   0.00 dB   3.06 us    108.6
ff_hot        ladder  16.19 dB   78.1 deg   0.00 dB   3.04 us
============  ======  =========  =========  ========  =========  =======  ==========

The margins are the worst over every level of the sweep, noise (uVrms) and Iq are per
corner, and the closed loop no longer peaks at all. The runs are
``build/comp_final_stab_*``, ``comp_final_settle_*``, ``comp_final_noise`` and
``comp_final_supply``. The staircase error is 0.41 mV at worst (tt,
``comp_final_function``) and the CMRR 88.2 dB at worst (tt, sample 16,
``comp_final_cmrr``), all schematic. The earlier output stage read 112.0 uVrms of noise at
ff_hot and 0.40 mV of staircase error on the schematic.

At the crossover the loop gain at DC is +144 dB at ff_hot, +153 dB at tt and +157 dB
at ss_cold with zero phase, and no level reported a negative sign. An operating point
of the buffer at VSW (scratch, schematic) gives xmc8 a gm_c of 19.9, 16.3 and 22.2 uS
at tt, ff_hot and ss_cold, so the cascode path works up to gm_c / (2 pi Cc2) = 2.7,
2.5 and 2.7 MHz with Cc2 at 1.17, 1.03 and 1.31 pF, two to three and a half times the
unity crossing (0.76 to 1.25 MHz).

Two things remain thin. At ff_hot N sits at 0.61 V and NC at 0.49 V, so xmc8 runs with
0.12 V across it, at the edge of saturation. A longer cascode (1/2 um) that clears it
lost 2 to 9 dB of margin in scratch runs, because gm_c falls with it. Raising the
class-AB current to 0.9 uA to feed more of it through xmc8 gained 1 to 3 dB, but added
about 6 uVrms of noise, and xmsp and xmsn drifted up to 4 % apart over the corners,
which moved X1 from M1 by up to 5 mV (scratch). Taking the extra current from a 1.6:1
CMRR mirror instead of xmsn cut the noise to 100 uVrms but dropped the margin to 1.4
dB at ss_cold, because an unequal mirror turns the large common swing of X1 and M1
into current at N.

Compensation on the extracted core
----------------------------------

The sizes above held on the schematic but not once the redrawn CMRR stage was
extracted. The stability bench gave 9.03 dB at ss_cold with 10 pF, 10.78 dB at tt and
12.86 dB at ff_hot, the ss_cold figure at inputs from 3.3 V to 4.3 V (``signoff sim
signoff/cooltrimbuffer.toml stability``, runs ``build/lead_stab_*``, extracted core).
Scratch copies of those decks with groups of the CMRR stage's extracted capacitors
removed showed where the margin went. Without any of them it came back to 13.2 dB.
The CS well against the substrate (48 fF) cost 2.6 dB, and the NC and VCN capacitors
about 1.2 to 1.9 dB each. VCN is a high-impedance bias line (one 0.35 uA diode), and the
gate-source capacitance of xmc8 with 2.1 fF of extracted NC-VCN coupling puts the swing
that Cc2 drives into NC onto it. A bypass capacitor on VCN in ``ctb_bias`` brought every
corner to 13 dB or more. 0.2 pF was already enough, and 0.5 pF (a 16 x 16 um MIM
capacitor) is used.

The settle bench then found a limit cycle that no AC run shows. At ss_cold with 10 pF
the step from 1.93 V to 2.93 V never settled (19.9 us, the end of its window), and OUT
swung by 0.45 V at 17 MHz, with NC following OUT almost one to one through Cc2 and N
swinging between 0.69 V and 1.1 V (``build/v2_settle_ss_cold``, extracted core, and
the same without the bypass). The buffer held at 2.93 V from its operating point is
stable, so the step drives the class-AB pair into currents where the inner loop through
Cc2, NC and N has too much gain. Extra capacitance at N (50 or 150 fF) and a 5 kOhm
resistor in series with Cc2 made it worse. A smaller Cc2 stops it, because the inner
loop's gain above gm_c / (2 pi Cc2) scales with Cc2. With 1.0 pF and the VCN bypass
the stability bench gave 12.2 dB at ff_hot, but the full settle deck still oscillated
after the steps to 1.2 V and past the crossover at tt and ss_cold (``build/v3_settle_*``,
extracted core). With 0.82 pF (20 x 20 um) none of its steps at tt or ss_cold
oscillated (scratch copies of those decks). The smaller Cc2 costs margin at ff_hot,
which a shorter Rz (5 um, about 5.6 kOhm, zero near 8 MHz) partly wins back.

The final output stage has Cc1 3.55 pF with Rz 5.6 kOhm, Cc2 0.82 pF into NC, and the
0.5 pF bypass on VCN. On the extracted core the worst gain margin is 10.74 dB at
ff_hot, 12.50 dB at ss_cold and 12.34 dB at tt (10 pF in each case), the phase margin
78.5 degrees or more, no closed-loop peaking, and the settling 3.79 us at worst
(ss_cold), from ``signoff sim signoff/cooltrimbuffer.toml stability`` and ``settle`` at
each corner (``build/v4_stab_*``, ``build/v4_settle_*``). The sign-off run in the
README gives the figures of record.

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

Ringing while slewing
---------------------

The settling row passed while the buffer rang. Zoomed to their first microseconds, the
rising edges of the settle bench with 10 pF oscillated at 9 to 15 MHz as OUT slewed,
about 100 mV peak to peak on the step from 0.21 V to 1.21 V at ss_cold, and the ring
died before OUT entered the 0.2 % band. The settle bench now runs at 5 ns and adds
full-swing steps (0.2 V to VDD-0.2 V, and 0.2 V to 0.3 V past VSW, up and down, 20 us
each). For each of its ten edges it prints ``ringing_mv``, OUT less its centred 80 ns
running mean from 0.3 us after the edge until OUT covers 90 % of the step, taken as rms
times 2 sqrt 2, and ``overshoot_pct``. A sustained ring then reads its peak-to-peak and a
kink at the start or end of a slew a few mV. The window opens late because the wrong-way
kick in the first 50 ns is feedthrough of the bench's 20 ns source edge. The lines live
in ``benches/ringing.inc``, and ``tests/test_ringing.py`` runs them on records with a known
answer.

On the circuit as it stood the ringing row failed with 10 pF at ss_cold (33, 32 and
60 mV on the rising 1 V edges, 457 mV on the full-swing rise) and at tt (up to 34 mV),
while ff_hot read 3.7 mV at worst, every falling edge 3.6 mV or less and every edge with
the ladder 2.7 mV or less (``signoff sim signoff/cooltrimbuffer.toml settle`` at each
corner, extracted core). Overshoot after the 90 % point stayed under 0.2 %. Note that the
figure is an rms over the whole window, so a burst confined to the start of a long slew
reads low (178 mV peak to peak in the first 0.3 us of the full-swing rise at tt read
29 mV). The final design still shows such a burst. With 10 pF every rising edge rings
for its first 0.4 to 0.5 us, and OUT less its 80 ns mean spans 33 to 122 mV peak to peak
between 0.1 and 0.6 us after the edge (122 mV on the full-swing rise at ss_cold), where
the design before this rework spanned 74 to 439 mV. These spans come from the sign-off
run's step records (``step_response.txt`` of the settle bench at each corner, read by a
scratch script), and the ringing row, whose window opens at 0.3 us, reads 7.4 mV at
worst on the same edges. The burst stands in the pending list.

Full-swing steps take 9.1 to 11.7 us to settle, against the 10 us of the stretch row,
because a 4.1 V step slews at I_T / Cc1 for most of that time.

Return ratio at N
-----------------

The break at INN cannot see the loop that rings, because the Cc2 path through NC and
xmc8 stays closed behind it. The stability bench therefore also breaks the loop on N with
two injections (Tian's method, in Middlebrook's form), between the CMRR stage's output
and the output stage's input, where the outer loop and both compensation paths open at
once. ``ctb_buffer.spice`` holds the blocks in ``ctb_buffer_blocks`` with NX and N on
separate pins, and ``ctb_buffer`` ties them. The nets that benches probe are pins too,
so the trim fixture's sweeps came out identical to nine digits on two mismatch samples at
tt before and after the split (``signoff sim signoff/cooltrimbuffer.toml pretrim trim
--corner tt --samples 2``, extracted core).

With N open, the input stage and Cc1 close a positive loop through OUT, so the return
ratio at N has two right-half-plane poles and its phase climbs to about +270 degrees
before it crosses unity near 10 MHz. The phase is shifted by whole turns to put that
crossing between -360 and 0 degrees, and ``tests/test_tian.py`` shows on a test loop with
two such poles that the margin's sign then follows the closed loop's stability.

The margins are read at rest and in operating points that stand for the middle of a
rising and a falling 1 V step at 0.7 V, VSW and VDD-0.7 V. In these, DC sources draw the
load's and Cc1's currents from OUT and carry Cc2's into NC, at the slew rate and load
current of a 5 ns transient of that step. At ss_cold with 10 pF such a state matched the
transient mid-slew within a few percent (xmop 8.91 against 8.98 uA, N 0.851 against
0.849 V, decks run while designing, extracted core). The state keeps the input pairs
linear, with their full transconductance, so the outer path still contributes to the
return ratio there, as it does not while the pairs are saturated in a real slew.

On the circuit as it stood (``signoff sim signoff/cooltrimbuffer.toml stability`` at the
three corners, extracted core) the rising state at VDD-0.7 V with 10 pF read -6.3
degrees at tt and -9.2 degrees and -5.3 dB at ss_cold, and a 10 ns current pulse into N
in that state at tt grew into a 68 mV limit cycle. At rest the margin with 10 pF was
only 14 to 36 degrees, and with the ladder the rising states read 19 to 28 degrees near
30 MHz, although no edge of the settle bench excites that pair. The bench took about
90 to 100 s of CPU a run instead of 57 to 68 s, mostly in cold operating points before
each ac run.

Output stage that slews without ringing
---------------------------------------

The loop that rings runs from OUT to N through Cc2, NC and the CMRR output cascode xmc8,
and through Rz, Cc1, X1 and the CMRR pair, with N and OUT acting as two integrators. With
0.5 uA of class-AB control current the NC pole, gm_c / (2 pi (Cc2 + C_NC)), sat near
3.5 MHz, and while OUT slewed up the floating PMOS xmfp starved, which lowered the P pole
as well. The attempts below were scratch runs of ``signoff sim`` on copies of the design
(settle bench with 10 pF at tt, ss_cold and ff_hot, stability bench with 10 pF at ff_hot,
extracted core, other blocks as schematics). The ringing figures of the first five come
from the definition above applied to the 10 ns records of the earlier settle bench.

* Control current 0.8 uA: ringing fell from 64 to 24 mV at worst, but the output pair
  dropped from 9.5 to 6.8 uA at tt, because the floating pair takes more of the
  translinear loop's voltage, and the gain margin at ff_hot fell to 7.9 dB.
* The same with the stack diodes xms1 and xms4 narrowed to bring the output pair back to
  8.8 uA: 19 mV on the 3.3 V to 4.3 V edge at ss_cold, 9.9 dB.
* 1.0 uA: 5.5 mV, 9.8 dB. Cc2 at 1.0 pF with it gave 11.5 dB but 20 mV at ss_cold,
  and Rz at 7.8 kOhm cost gain margin (9.7 dB).
* 1.2 uA with Cc2 0.9 pF: 3.7 mV and 11.2 dB. But with OUT at 4.0 V while slewing up
  at ff_hot, xmc8 kept only 0.09 V from drain to source (N 0.55 V, NC 0.46 V), under
  its saturation voltage.
* The CMRR output cascodes on their own bias VCS, 0.2 V below VCN: N - NC became 0.21 V
  there, and the gain margin at ff_hot rose to 12.9 dB, because a saturated cascode
  isolates N again. The bypass capacitor moved with them from VCN to VCS.

A reading of that fix before it was built (design review, W1 to W7) asked for the
control devices as whole units, which moved X1 away from M1 by 19 mV as drawn, and warned
that the noise would rise with the control current. The design takes two bias units on
each side, 1.0 uA, with xms1 at 9 um and xms4 at 5 um for about 8.3 uA in the output
pair at tt. In the scratch runs of that design the ringing read 6.6 mV at worst (ss_cold,
10 pF, the 1 V rise near the top rail), the gain margin 12.6 dB at ff_hot and 11.2 dB at
ff, 4.5 V, 85 C, the settling 3.77 us, the noise 114 uVrms at ff_hot and the supply
current 23.0 uA at tt (schematic transistors with the extracted core). The sign-off run
in the README gives the figures of record.

Inner margins still short
-------------------------

In the sign-off run of this design (README) the return ratio at N reads 12 to 38 degrees
with 10 pF in most states, and -0.4 to 3.3 degrees in the rising state at VDD-0.7 V. The
ladder's rising states read 20 to 33 degrees and its other states 68 degrees or more. The
CMRR output cascode keeps 0.19 V or more from drain to source in every state at ff_hot. The settle
bench shows no ring in any of these states, which the linear input pairs of the DC state
partly explain, but the rows hold 45 degrees and 6 dB. Three attempts are recorded in
``doc/attempts``, and the rows carry them as out of reach.

* More control current (``inner_margins_control_current.rst``): 1.5 uA with the output
  pair held at 8.2 uA lifts the worst state to 7 degrees and 4 dB, but the noise reaches
  123.0 uVrms against the 120 uVrms stretch row.
* Cc2, Rz and a direct capacitor (``inner_margins_compensation.rst``): Rz changes
  nothing, a smaller Cc2 gives up the outer gain margin (4.2 dB at ff_hot with 0.45 pF),
  and 0.5 pF straight from OUT to the CMRR side of N costs 4.8 dB of outer margin and
  14 uVrms while the rising state near the top rail stays at 10 degrees.
* A booster on xmc8 (``inner_margins_booster.rst``): an ideal one lifts every checked
  state to 45 degrees only with a gain near 10 that holds beyond 50 MHz, together with Cc2
  at 0.6 pF, which is about 2 uA of booster current and more than the budget has left.

The high rising state also depends on xmfp, which starves near the top rail because the
output NMOS's drain-induced barrier lowering pulls N down there. A different inner
compensation, not a resized one, is what these rows need.

While this was built, a scratch script that resized the stack diodes wrote into the
working copy of the output stage instead of the copy under test, and the first sign-off
run of this design had xms1 at 6 um and xms4 at 3.4 um. Its quiescent current
read 25.6 uA at tt and failed the 24 uA row, which is how it was found. The stack diodes
are back at 9 um and 5 um, and the attempts above say which ones they ran with.

Output pair current near the rails
----------------------------------

The supply bench used to read the supply current with INP at VDD/2 only (22.99 uA at tt),
where the output pair runs at its lowest current. Near the rails it was higher. With both
codes zero, DC operating points of the buffer at tt gave 24.8 uA at INP 0.2 V and 23.4 uA
at VDD-0.2 V, and a DAC at full scale adds about 0.5 uA. The bench now reads the current
at 0.2 V, 1.0 V, VDD/2, VDD-1.0 V and VDD-0.2 V, each with codes zero and the four pairs
of full-scale codes, and on that circuit it failed at 25.33 uA (INP 0.2 V, codes -31 /
+31, ``signoff sim signoff/cooltrimbuffer.toml supply --corner tt``, extracted core).

The cause was the output pair's length. At 0.5 um both devices show strong drain-induced
barrier lowering (gds/ID about 0.3 /V in xmop), while the translinear loops set their gate
voltages against stack diodes at a drain voltage of one VGS. With OUT at 0.2 V, xmop has
4.8 V across it and xmon is close to the edge of saturation, so the floating pair's split
moved from 0.44 / 0.53 uA (xmfp / xmfn) at VDD/2 to 0.87 / 0.10 uA and the pair's current
rose from 7.25 to 9.5 uA. With both output devices and both stack diodes at 1 um and
their widths doubled, the pair's current stayed between 3.8 and 4.5 uA over the whole
range.

The attempts below ran ``signoff sim`` on copies of the design (stability, settle and
supply benches at the three corners, extracted core, other blocks from their schematics),
with DC sweeps of the whole buffer for the current profiles. The start-of-slew burst is
OUT less its centred 80 ns mean, peak to peak from 0.1 to 0.6 us after each rising edge
with 10 pF, read from the settle bench's step records by a scratch script (122.2 mV at
worst on the old circuit, full-swing rise at ss_cold).

* Both output devices at 1 um (120 and 60 um wide) with the stack diodes at the same
  length, set for 7.2 uA: the supply current stayed under 22.6 uA with codes zero, the
  worst state of the return ratio at N rose by about 10 degrees and the burst fell to
  83 mV. But the gain margin with 10 pF fell from 12.6 to 6.1 dB at ff_hot, because four
  times the gate area loads P and N. Left out.
* xmop at 60 / 0.75 um with xmon at 30 / 0.5 um: the pair's current now rose toward VDD,
  where xmon's barrier lowering and impact ionization act, to 23.8 uA with codes zero at
  VDD-0.2 V (DC), too close to the limit once a DAC is at full scale. Gain margin 11.1 dB.
* xmop at 40 / 0.7 um with xmon at 22 / 0.55 um: 23.77 uA at worst and 12.1 dB, but the
  burst read 133 mV at ss_cold and tt and 122 mV at ff_hot, against 122, 109 and 77 mV
  before. With xmon at 0.575 um it read 138 mV at ss_cold. Both left out.
* xmop at 45 / 0.75 um and xmon at 24 / 0.575 um, with xms1 at 4.8 / 0.75 um and xms4 at
  3.9 / 0.575 um: the pair carries 7.6 uA at INP 0.2 V, 7.1 uA at VDD/2 and 6.7 uA at
  VDD-0.2 V. The supply current reads 23.38 uA at worst (INP 0.2 V, codes +31 / -31),
  the gain margin 11.65 dB (ff_hot, 10 pF), the return ratio at N 3.4 degrees and 2.0 dB
  in its worst state (ss_cold, 10 pF, rising at VDD-0.7 V) against -0.4 degrees and
  -0.2 dB, the burst 120.5 mV, the ringing row 7.8 mV at tt against 7.4 mV at ss_cold,
  and the full-swing settling is unchanged at 11.67 us. This is the design.

Longer output devices load P and N, which is what costs gain margin with 10 pF. Near VDD,
xmon's impact ionization still adds about 0.7 uA to the supply current, which the length
of 0.575 um leaves as it is. The sign-off run in the README gives the figures of record.
