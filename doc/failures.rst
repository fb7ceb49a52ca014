Design failures
===============

Each failure met while designing lambent-idac, with its cause and the fix. Figures name the run that gave them.

Triode device far too resistive
-------------------------------

The first MT (sg13_hv_pmos 4 um / 1 um) gave r = R gm1 near 8 at code 26 and about 7 dB of peaking in a mirror-only
run at tt with the gate of MT at 0 V. Its conductance at a 1.85 V overdrive was only 0.27 mS against gm1 = 2.15 mS.
MT was widened to 40 um / 0.5 um (4 fingers), which with the replica's overdrive of about 1 V puts r near 1.8 at code 26
before the replica current is trimmed.

Sink output resistance too low for the compliance row
-----------------------------------------------------

The first sink unit (bottom device 10 um / 1 um, m = 21, cascode 10 um / 0.5 um, m = 21) moved its current by about
3.5 uA per volt at tt in a sink-only sweep, which over 0.6 V to vdd - 1.0 V is 1.1 % of the 800 uA full scale, more than
the whole compliance budget. A 2 um cascode fixed the drift but put 4 pF of gate on vcs per unit, which a range change
would have to charge. The fix is a 4 um bottom device (m = 84) under a 1 um cascode (m = 21): 0.9 uA over 0.6 V at tt
and ss_hot in the same sweep, with 1 pF of cascode gate per unit.
