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
run on 25 December 2026 with the earlier output stage (Cc2 and Rz from OUT to N), before
the gain margin row existed. That run ended in SIGNOFF PASS, and every row was met at
every crossing. It has not been repeated on the schematic with the present output stage.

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

The configuration runs with the input stage and the CMRR stage taken from their C-only
extraction and the other three blocks as schematics. The figures below are from ``make
crossings`` on 25 December 2026 with the present output stage (Cc2 0.82 pF into the
CMRR output cascode's source, Rz 5.6 kOhm with Cc1, the VCN bypass), 23 minutes on
8 cores shared with a CI run. It ended in SIGNOFF FAIL on one row, the gain margin with
10 pF at ``ff_hot_4v5``, and every other row was met at every crossing.

==================  ===========  ==========  ==========  ===============  ===============  ===============  ===========
Corner              Function     Pre-trim    Pre-trim    Phase margin     Gain margin      DAC step         DAC range
                    (mV, worst)  p (mV)      n (mV)      ladder / 10 pF   ladder / 10 pF   p / n (mV)       p / n (mV)
==================  ===========  ==========  ==========  ===============  ===============  ===============  ===========
``sf``              0.183        0.0017      0.0016      82.6 / 87.6      16.5 / 12.0      0.488 / 0.488    15.12 / 15.14
``fs``              0.254        0.0020      0.0017      84.5 / 88.9      16.7 / 12.5      0.474 / 0.481    14.69 / 14.90
``ff_hot_4v5``      -0.035       0.0019      0.0019      76.1 / 84.4      13.0 / 9.3       0.545 / 0.574    16.89 / 17.79
``ss_cold_5v5``     -0.082       0.0020      0.0016      87.0 / 90.1      18.3 / 13.9      0.430 / 0.411    13.32 / 12.73
``ss_cold_low_rc``  -0.090       0.0013      0.0013      79.7 / 84.5      15.3 / 10.9      0.426 / 0.415    13.21 / 12.86
``ff_hot_high_rc``  -0.098       0.0029      0.0023      84.7 / 90.5      15.6 / 12.9      0.550 / 0.568    17.03 / 17.61
==================  ===========  ==========  ==========  ===============  ===============  ===============  ===========

The gain margin is the project's own row of 10 dB, and 9.3 dB at ff, 4.5 V, 85 C with
10 pF (19 levels below 10 dB) stands in the pending list. The phase margins are 20 to
30 degrees higher than with the earlier output stage. The smallest DAC step between
neighbouring codes was 0.978 of the mean. The quiescent current with both codes at full
scale was 24.3 uA (``sf``), 22.3 uA (``fs``), 23.5 uA (``ff_hot_4v5``), 23.4 uA
(``ss_cold_5v5``), 20.6 uA (``ss_cold_low_rc``) and 26.8 uA (``ff_hot_high_rc``), as
before within 0.1 uA.

What to watch
-------------

The thinnest figure is the gain margin with 10 pF at ff, 4.5 V, 85 C, 0.7 dB under the
project's row, while the sign-off corner ff_hot (5.5 V) holds 10.7 dB. Its cause at the
lower supply has not been analysed yet. The thinnest DAC range is 12.73 mV for the n DAC
at ss, 5.5 V, -20 C, 0.23 mV above its row.

In the schematic run the dac deck needed ngspice's transient fallback at four codes at
ss, 5.5 V, -20 C, and in the extracted run at none. The deck's check on the current
through the input resistor held at every code, so the figures are settled operating
points. The cause is not found yet and stands in the pending list.
