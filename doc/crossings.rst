Crossings
=========

The sign-off corners pair each process with one supply and one temperature (ss with
4.5 V and -20 C, ff with 5.5 V and 85 C). The crossings take the other combinations
that the specification's ranges allow: the skewed processes at the trim conditions, each
extreme process at the other end of the supply, and each extreme process with the
passives of the opposite corner. They run once, outside CI, with no mismatch samples,
on the short benches (function, pretrim, dac, stability, supply) and the settle bench.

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

Both runs below are of the present output stage (class-AB control current 1 uA, the CMRR
output cascodes on VCS, Cc2 0.9 pF into NC, Rz 5.6 kOhm with Cc1, the output pair at
0.75 um and 0.575 um), on 26 December 2026, with no mismatch. The schematic run is
``signoff sim crossings/ctb_crossings.toml function pretrim dac stability supply settle
--schematic`` (every block from its schematic, with the estimated wire loads). The
extracted run is ``signoff run crossings/ctb_crossings.toml``, the command of ``make
crossings`` on more cores, with the input stage and the CMRR stage from their C-only
extraction and the other blocks as schematics. It ended in SIGNOFF PASS, and the schematic
run met every row as well, apart from the quiescent current, which is recorded only.

Schematic:

==================  ===========  =================  ===============  ===============  ===============  ===========  ===============  ===========
Corner              Function     Pre-trim p / n     Phase margin     Gain margin      Settling         Ringing      DAC step         DAC range
                    (mV, worst)  (mV)               ladder / 10 pF   ladder / 10 pF   ladder / 10 pF   ladder /     p / n (mV)       p / n (mV)
                                                    (deg)            (dB)             (us)             10 pF (mV)
==================  ===========  =================  ===============  ===============  ===============  ===========  ===============  ===========
``sf``              0.233        0.0017 / 0.0016    84.2 / 88.3      17.6 / 13.4      3.27 / 3.28      2.1 / 3.3    0.488 / 0.488    15.12 / 15.14
``fs``              0.352        0.0016 / 0.0016    84.8 / 88.9      17.9 / 13.7      3.53 / 3.54      1.9 / 3.5    0.474 / 0.481    14.69 / 14.90
``ff_hot_4v5``      0.063        0.0017 / 0.0019    81.1 / 86.7      15.8 / 11.6      3.20 / 3.21      2.4 / 3.6    0.545 / 0.574    16.89 / 17.79
``ss_cold_5v5``     0.057        0.0016 / 0.0014    87.3 / 90.2      19.5 / 15.1      3.61 / 3.62      1.7 / 3.1    0.430 / 0.411    13.32 / 12.73
``ss_cold_low_rc``  0.008        0.0009 / 0.0012    80.6 / 85.1      16.6 / 12.0      2.94 / 2.95      2.3 / 3.3    0.426 / 0.415    13.21 / 12.86
``ff_hot_high_rc``  0.017        0.0031 / 0.0024    87.9 / 91.7      18.3 / 14.7      3.94 / 3.95      2.0 / 3.4    0.550 / 0.568    17.03 / 17.61
==================  ===========  =================  ===============  ===============  ===============  ===========  ===============  ===========

Extracted core:

==================  ===========  =================  ===============  ===============  ===============  ===========  ===============  ===========
Corner              Function     Pre-trim p / n     Phase margin     Gain margin      Settling         Ringing      DAC step         DAC range
                    (mV, worst)  (mV)               ladder / 10 pF   ladder / 10 pF   ladder / 10 pF   ladder /     p / n (mV)       p / n (mV)
                                                    (deg)            (dB)             (us)             10 pF (mV)
==================  ===========  =================  ===============  ===============  ===============  ===========  ===============  ===========
``sf``              0.146        0.0017 / 0.0016    81.0 / 85.8      16.3 / 12.4      3.29 / 3.30      2.0 / 6.7    0.488 / 0.488    15.12 / 15.14
``fs``              0.264        0.0016 / 0.0016    82.0 / 86.8      16.5 / 12.8      3.55 / 3.56      1.8 / 8.5    0.474 / 0.481    14.69 / 14.90
``ff_hot_4v5``      -0.032       0.0017 / 0.0019    77.8 / 84.3      14.5 / 10.8      3.21 / 3.23      2.3 / 4.7    0.545 / 0.574    16.89 / 17.79
``ss_cold_5v5``     -0.082       0.0016 / 0.0014    84.5 / 88.0      18.1 / 14.4      3.63 / 3.63      1.6 / 6.8    0.430 / 0.411    13.32 / 12.73
``ss_cold_low_rc``  -0.090       0.0009 / 0.0012    77.2 / 82.3      15.2 / 11.1      2.96 / 2.97      2.2 / 5.0    0.426 / 0.415    13.21 / 12.86
``ff_hot_high_rc``  -0.097       0.0031 / 0.0024    85.2 / 89.7      17.2 / 13.8      3.95 / 3.96      1.8 / 7.0    0.550 / 0.568    17.03 / 17.61
==================  ===========  =================  ===============  ===============  ===============  ===========  ===============  ===========

The limits are 2.5 mV for the function, 12 mV for the pre-trim offsets, 50 degrees for
the phase margin, the project's 10 dB for the gain margin, 5 us for the settling, the
project's 10 mV for the ringing (every 1 V and full-swing edge), 0.38 to 0.60 mV for the
DAC step and 12.5 mV for the DAC range. The smallest DAC step between neighbouring codes
was 0.977 of the mean in both runs, against 0.5. The gain margin with 10 pF at ff,
4.5 V, 85 C read 9.3 dB with the earlier output stage and 11.1 dB with the output pair at
0.5 um, and now reads 10.8 dB extracted.

The largest supply current over the input range, with codes zero and at full scale, was
24.3 uA (``sf``), 22.5 uA (``fs``), 23.4 uA (``ff_hot_4v5``), 24.0 uA (``ss_cold_5v5``),
21.3 uA (``ss_cold_low_rc``) and 26.4 uA (``ff_hot_high_rc``) in both runs, with INP at
0.2 V at the first three and the fifth and at VDD-0.2 V at the other two. The
specification's 24 uA holds at typical only, so these figures gate nothing.

What to watch
-------------

The thinnest figures are the gain margin with 10 pF at ff, 4.5 V, 85 C (10.8 dB
extracted) and at ss, 4.5 V, -20 C with low R and C (11.1 dB), the DAC range of the n DAC
at ss, 5.5 V, -20 C (12.73 mV, 0.23 mV above its row), the settling at ff_hot with high R
and C (3.96 us) and the ringing with 10 pF at ``fs`` (8.5 mV extracted). The stability
bench's return ratio at N also runs at these corners, but no row reads it here.

In the schematic run the dac deck needed ngspice's transient fallback at one code at
``fs`` and at one code at ss, 5.5 V, -20 C, and in the extracted run at none. The deck's
check on the current through the input resistor held at every code,
so the figures are settled operating points. The cause is not found yet and stands in the
pending list.
