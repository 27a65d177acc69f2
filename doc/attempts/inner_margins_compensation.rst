Inner margins, attempt 2: Cc2, Rz and a direct capacitor to N
=============================================================

With the control current fixed, the NC pole also moves with Cc2, and a capacitor straight
from OUT to N bypasses the NC node altogether. Rz sets the path through Cc1 and X1. The
runs are scratch copies as in attempt 1 (same benches, corners and extraction).

======================================  ===========  ===========  ===========  ==========
Change from the 1.0 uA design           Worst inner  Worst inner  Gain margin  Noise
                                        PM (deg)     GM (dB)      ff_hot (dB)  ff_hot
                                                                               (uVrms)
======================================  ===========  ===========  ===========  ==========
none (Cc2 0.9 pF, Rz 5.6 kOhm)          -0.3         -0.1         12.6         114.1
Rz 3.4 kOhm or 9 kOhm, 10 pF only       -0.2 / -0.3  -0.1 / -0.2  not run      not run
1.5 uA and Cc2 0.6 pF                   16           5            6.5          120.6
1.5 uA and Cc2 0.45 pF                  21           6            4.2          118.8
0.5 pF from OUT to the CMRR side of N   10           11           7.8          128.4
======================================  ===========  ===========  ===========  ==========

The two rows with a smaller Cc2 kept the stack diodes of the 1.0 uA design, so their
output pair ran at about 5.7 uA instead of 8.3 uA, which lowers the outer gain margin as
well. Rz changes nothing, so the path through X1 is not what limits. A smaller Cc2 raises
the NC pole but gives up the outer gain margin that the specification's 10 pF load needs,
as the plan's review foresaw. The direct capacitor lifts every ladder state above 60
degrees and most 10 pF states above 40 degrees, but the rising state near the top rail
stays at 10 degrees and the outer loop loses 4.8 dB and 14 uVrms. None of these reaches
45 degrees in every state.
