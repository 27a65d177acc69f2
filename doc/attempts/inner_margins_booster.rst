Inner margins, attempt 3: a booster on the CMRR output cascode
==============================================================

A gain-boosted xmc8 lowers the impedance at NC and moves its pole up without changing
Cc2. To find the booster that the loop needs before designing one, we drove the gate of
xmc8 from an ideal bench amplifier, gain A times the AC part of V(NC) subtracted from VCS,
with one pole, in a scratch copy of the CMRR stage's schematic. Each copy ran the
stability bench's states with 10 pF at 0.7 V and VDD-0.7 V, at rest and rising, at tt,
ss_cold and ff_hot (``signoff sim signoff/cooltrimbuffer.toml stability --schematic``).
The amplifier is a bench element that no circuit of the project contains.

=========================================  ===========  ===========
Booster                                     Worst PM     Worst GM
                                            (deg)        (dB)
=========================================  ===========  ===========
none, schematic                             3.3          1.9
A = 10, no pole                             27.9         11.2
A = 10, no pole, Cc2 0.6 pF                 45.5         24.5
A = 10, pole at 50 MHz                      -1.1         -0.2
A = 4, pole at 25 MHz                       -6.9         -2.6
A = 10, pole at 10 MHz                      oscillates   oscillates
=========================================  ===========  ===========

So every checked state reaches 45 degrees only with a gain near 10 that holds well beyond
50 MHz, together with the smaller Cc2. With the gate of xmc8 at about 15 fF that is a
gain-bandwidth near 500 MHz, about 47 uS of booster transconductance, or about 2 uA in
weak inversion, which the 24 uA budget cannot give (23.0 uA at tt now). The booster's
input also sits at NC, near 0.3 V, where an NMOS input's own gate-source voltage would
set NC above N at ss_cold, so it needs a PMOS input with its source on a low-impedance
node near 1.2 V. The first half of attempt 2 shows that a smaller Cc2 alone costs the
outer loop, so with the present topology we count the rows out of reach.
