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

Sink current 3 % low with a plain bias diode
--------------------------------------------

A sink biased from a plain diode (gate and drain tied, no cascode) sank about 774 uA in place of 800 uA at tt in a
sink-only run, because the diode sat at its Vgs while the sink's bottom devices sat at about 0.23 V. The vbs diode in
ibias now sits under a cascode at the sink's density, with its gate at the cascode's drain, so both bottom devices see
the same Vds (low-voltage cascode). The whole chain then gives 801.95 uA full scale at tt
(`signoff sim signoff/idac.toml fullscale --corner tt --samples 0`, schematic).

Operating point failed in the whole chain
-----------------------------------------

The first joined netlist found no operating point at most codes ("timestep too small", "trouble with node iref") while
every block converged alone. There were three causes. The reference source in the testbench was an ideal current
source, so any Newton step with the input mirror off drove iref to kilovolts. It now stops at its supply through a
diode, as a real source does. The stack nodes between the series devices of the drivers' cross-coupled latches had no
DC path while both devices were off, which at first took `.option rshunt=1e12` in the benches. And the latches
themselves made every code step of a `.dc` sweep fall back to gmin stepping, which took 110 s to 170 s for the
64-code linearity sweep at tt. The drivers were redrawn without latches.
Each output now has its own path whose final stage rises fast and falls slowly, so son and soff still cross high, and
a stiffer vlow (about 110 uA standing) lets Newton follow a code step. The linearity sweep now takes about 40 s at tt.
The shunt option was dropped once the latches were gone, but then 3 of 240 fullscale mismatch runs at ss_cold found
no operating point in CI, so the benches keep it.

Start-up near the 10 us limit
-----------------------------

The first ibias charged 60 pF on vcs and 45 pF on vcp from 3 Iu, and the sink's 13000 um2 of bottom gates on vbs from
3 Iu, so the output took 9.7 us after the end of the supply ramp to come within 1 LSB at tt, with an overshoot to
1.45 mA on the way. The replicas of vbs, vcs and vcp now carry 12 Iu, and the decaps are 30 pF on vcs and 20 pF on vcp,
which still keeps a range change under 40 mV on both (38 mV on vcs, 22 mV on vcp at tt in the rangestep bench).
Start-up is now 2.07 us at tt (`signoff sim signoff/idac.toml startup --corner tt --samples 0`, schematic).

Full-scale error over mismatch, attempt 1
-----------------------------------------

Figure: worst -3.86 % against the limit of 3 %, 14 of 240 samples outside, at ff_cold in the 200 uA range
(`signoff sim signoff/idac.toml fullscale`, 30 samples at each corner, schematic). Every corner's nominal run is
within 0.4 %. The spread is sigma 1.2 % to 1.65 %, against the plan's estimate of about 0.9 % (worst of 30 near 2.6 %).

Cause: the output mirror. Samples of the same seed agree between the ranges (correlation 0.84 at tt), and the 200 uA
range, which uses one output unit against the 800 uA range's four, is only a little wider (1.53 % against 1.30 % at
tt), so the error is mostly common to both ranges: M1 against the output units. At about 0.7 uA per square M1 and the
units run near weak inversion, where gm/I is high, so the kit's threshold mismatch of 4.5 mV um over 100 um2 gives
about 0.8 % a device. The kit also draws an absolute length error of 3 nm for each instance, which is 0.6 % of the
current at L = 0.5 um, and which the plan's 0.4 % ratio sigma left out.

Fix: none in this cut. A longer or larger M1 and output units lower both terms, but they add gate capacitance on node
A and on the gate of M1, and the bandwidth margin is 1.49 times at ss_hot (149 MHz at code 1 in the 800 uA range),
so the trade of area, overdrive and bandwidth needs its own pass over mirror_core together with its layout. The row
stays in signoff/pending with this figure.
