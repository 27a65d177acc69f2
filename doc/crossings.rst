Crossings
=========

The sign-off corners pair each process with one supply and one temperature (ss with
4.5 V and -20 C, ff with 5.5 V and 85 C). The crossings take the other combinations
that the specification's ranges allow: the skewed processes at the trim conditions, each
extreme process at the other end of the supply, and each extreme process with the
passives of the opposite corner. They run once, outside CI, with no mismatch samples,
on the five short benches (function, pretrim, dac, stability, supply).

The rows sit in ``crossings/ctb_crossings.toml``, outside ``signoff/``, so that CI does
not pick them up. They carry the specification's corner limits where the specification
gives one, and the project's own corner rows for the trim DACs. The quiescent current is
printed as a stretch row for comparison only, because the specification bounds it at
typical alone.

Conditions
----------

========================  =======  ======  =======  ==================
Corner                    Process  Supply  Temp.    R and C
========================  =======  ======  =======  ==================
``sf``                    sf       5.0 V   27 C     typical
``fs``                    fs       5.0 V   27 C     typical
``ff_hot_4v5``            ff       4.5 V   85 C     low
``ss_cold_5v5``           ss       5.5 V   -20 C    high
``ss_cold_low_rc``        ss       4.5 V   -20 C    low
``ff_hot_high_rc``        ff       5.5 V   85 C     high
========================  =======  ======  =======  ==================

Results
-------

Every figure below is from schematic transistors with the estimated wire loads, no
mismatch, from ``make crossings`` (``signoff run crossings/ctb_crossings.toml -j 2``)
run on 25 December 2026 with the output stage that gives the 60 degree phase margin. The
run ended in SIGNOFF PASS, and every row was met at every crossing.

==================  ===========  ==========  ==========  ===============  ===============  ===========
Corner              Function     Pre-trim    Pre-trim    Phase margin     DAC step         DAC range
                    (mV, worst)  p (mV)      n (mV)      ladder / 10 pF   p / n (mV)       p / n (mV)
==================  ===========  ==========  ==========  ===============  ===============  ===========
``sf``              0.249        0.0018      0.0016      65.5 / 70.0      0.488 / 0.489    15.12 / 15.16
``fs``              0.348        0.0022      0.0017      64.6 / 70.3      0.474 / 0.481    14.69 / 14.91
``ff_hot_4v5``      0.062        0.0019      0.0018      60.8 / 60.3      0.545 / 0.574    16.89 / 17.81
``ss_cold_5v5``     0.054        0.0023      0.0017      69.6 / 77.2      0.430 / 0.411    13.32 / 12.74
``ss_cold_low_rc``  0.009        0.0014      0.0013      61.0 / 57.6      0.426 / 0.415    13.21 / 12.86
``ff_hot_high_rc``  0.017        0.0029      0.0022      69.7 / 80.1      0.550 / 0.570    17.03 / 17.65
==================  ===========  ==========  ==========  ===============  ===============  ===========

The limits are 2.5 mV for the function, 12 mV for the pre-trim offsets, 50 degrees for
the phase margin, 0.38 to 0.60 mV for the DAC step and 12.5 mV for the DAC range. The
smallest DAC step between neighbouring codes was 0.978 of the mean (``ff_hot_high_rc``)
against 0.5.

The quiescent current with both codes at full scale was 24.3 uA (``sf``), 22.3 uA
(``fs``), 23.5 uA (``ff_hot_4v5``), 23.4 uA (``ss_cold_5v5``), 20.6 uA
(``ss_cold_low_rc``) and 26.8 uA (``ff_hot_high_rc``). The specification's 24 uA holds
at typical only, so the two figures above it are recorded and gate nothing.

Extracted core
--------------

The same configuration was run again with the input stage and the CMRR stage taken
from their C-only extraction and the other three blocks as schematics (``signoff run
crossings/ctb_crossings.toml``, 25 December 2026, 5.4 minutes on 8 cores). It ended in
SIGNOFF PASS with every row met at every crossing.

==================  ===========  ==========  ==========  ===============  ===============  ===========
Corner              Function     Pre-trim    Pre-trim    Phase margin     DAC step         DAC range
                    (mV, worst)  p (mV)      n (mV)      ladder / 10 pF   p / n (mV)       p / n (mV)
==================  ===========  ==========  ==========  ===============  ===============  ===========
``sf``              0.140        0.0018      0.0016      63.6 / 69.2      0.488 / 0.489    15.12 / 15.16
``fs``              0.263        0.0022      0.0017      62.6 / 69.6      0.474 / 0.481    14.69 / 14.91
``ff_hot_4v5``      0.032        0.0019      0.0018      58.8 / 59.7      0.545 / 0.574    16.89 / 17.81
``ss_cold_5v5``     0.080        0.0023      0.0017      67.6 / 75.6      0.430 / 0.411    13.32 / 12.74
``ss_cold_low_rc``  0.092        0.0014      0.0013      59.3 / 56.2      0.426 / 0.415    13.21 / 12.86
``ff_hot_high_rc``  0.098        0.0029      0.0022      67.8 / 79.1      0.550 / 0.570    17.03 / 17.65
==================  ===========  ==========  ==========  ===============  ===============  ===========

The extraction takes one to two degrees of phase margin and leaves the DC figures
where they were. The smallest DAC step between neighbouring codes was 0.978 of the
mean, and the quiescent current figures equal those of the schematic run to 0.1 uA.
No dac run fell back to a transient operating point here, although every sweep point
still needed dynamic gmin stepping.

What to watch
-------------

The thinnest phase margin is 57.6 degrees on the schematic and 56.2 degrees on the
extracted core, with 10 pF at ss, 4.5 V, -20 C with low R and C. The sign-off corner
ss_cold, with high R and C, gives 75.9 degrees with the same load (``signoff sim
signoff/cooltrimbuffer.toml stability --schematic``, schematic), so the passives move it
more than the supply does. The thinnest DAC range is 12.74 mV for the n DAC at ss, 5.5
V, -20 C, 0.24 mV above its row.

In the schematic run the dac deck needed ngspice's transient fallback at four codes at
ss, 5.5 V, -20 C, and in the extracted run at none. The deck's check on the current
through the input resistor held at every code, so the figures are settled operating
points. The cause is not found yet and stands in the pending list.
