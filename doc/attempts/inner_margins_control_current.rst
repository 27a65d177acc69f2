Inner margins, attempt 1: class-AB control current
==================================================

The class-AB control current (xmsp into P, xmsn out of NC) also runs through the CMRR
output cascode xmc8, so it sets gm_c and with it the NC pole, and it keeps the floating
PMOS xmfp from starving while OUT slews up. We raised it in steps and narrowed the stack
diodes xms1 and xms4 to hold the output pair near its current.

All figures are from scratch copies of the design run through ``signoff sim
signoff/cooltrimbuffer.toml`` (stability with the two-injection break at N, settle, noise
and supply at tt, ss_cold and ff_hot, the gain margin also at ff, 4.5 V, 85 C through
``crossings/ctb_crossings.toml``), with the input stage and the CMRR stage extracted and the
other blocks as schematics. The copies are not kept. The inner margin is the worst state
of the return ratio at N over both loads, three levels and the rest, rising and falling
states.

=====================  ==============  ===========  ===========  ==========  ===========  ==========
Control current        Output pair     Worst inner  Worst inner  Ringing     Gain margin  Noise
                       at tt (uA)      PM (deg)     GM (dB)      (mV)        ff / ff 4.5  ff_hot
                                                                              V (dB)       (uVrms)
=====================  ==============  ===========  ===========  ==========  ===========  ==========
0.5 uA (as before)     9.5             -9.2         -5.3         457         10.7 / 9.3   108.6
1.0 uA, two units      8.3             -0.3         -0.1         6.6         12.6 / 11.2  114.1
1.5 uA, three units    8.2             7            4            3.0         12.4 / 11.2  123.0
=====================  ==============  ===========  ===========  ==========  ===========  ==========

The 1.0 uA design (also with the cascodes on VCS and Cc2 at 0.9 pF) is the one built. Its
supply current was 23.0 uA at tt, and 1.5 uA took it to 23.7 uA. From 1.0 to 1.5 uA the
rest states with 10 pF gained about 4 degrees and the worst state, the rising state at
VDD-0.7 V with 10 pF, 7 degrees, while the noise from the VBN chain and the control
sources rose by 8.9 uVrms (5.5 uVrms from 0.5 to 1.0 uA). Reaching 45 degrees this way
would need several microamperes more, beyond both the 24 uA budget and the 120 uVrms
stretch row.
