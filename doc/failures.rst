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
no operating point in CI, so the benches kept it for a while (next section).

Operating point without the shunt option
----------------------------------------

Figure: without `.option rshunt=1e12`, 3 of 60 fullscale mismatch runs at ss_cold found no operating point, even with
codes 0 and 63 each solved by its own `op` (`signoff sim signoff/idac.toml fullscale --corner ss_cold`, schematic,
mirror_core split into units). Every node of the failing sample 11 (200 uA range) was NaN after the last attempt.

Cause: no node is weakly defined. The same sample solved with the shunt at 1 Tohm and at 100 Tohm differs by at most
5.3 uV on any node, so the circuit's own conductances fix every voltage. The first Newton iteration from zero
diverges into NaN for a few mismatch draws at -40 C, and ngspice then starts its gmin stepping, source stepping and
transient operating point from that NaN vector, so each of them fails as well. The same deck converges with
`noopiter`, with `gmin=1e-15` or with the shunt.

Fix: the fixture sets `.option noopiter`, which goes straight to gmin stepping and adds nothing to the circuit, and
the shunt option is gone. All 60 runs at ss_cold then converge, in 44 s against 5 min for the failing set.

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
stayed in signoff/pending with this figure.

Full-scale error over mismatch, attempt 2
-----------------------------------------

Cause, as found in attempt 1: the kit draws one length error and one threshold shift for each instance, so the
20-finger M1 and each 20-finger output unit carried a single 0.6 % length draw each.

Fix: M1, the four output units and MRD are now 51 equal instances (20 um / 0.5 um, 2 fingers), ten a device and one
for MRD, named by their place in the common-centroid array of layout/mirror_core.tcl. tools/gen_mirror_core.py types
them out. The total size and the bias are the same, so the bandwidth is unchanged. The drawn array gives every finger
its own draw after extraction, which splits the length error further. In the CI run of .ci/run on a fresh clone of
commit 5e030be (mirror_core extracted, the other blocks from their schematics), 30 samples at each of the five corners
gave a worst error of 1.58 % (ff_cold, 800 uA range, sample 24) and a sigma of 0.31 % to 0.40 %, with no sample
outside ±3 %. The row is met and left signoff/pending.

Spread of r over the codes
--------------------------

Figure: in the first cut r = R gm1 ran from 1.63 at code 1 to 3.25 at code 63 in the 800 uA range at tt, twice over
the twofold span of the diode current, so code 1 had only 1.37 times the bandwidth of the mirror with MT shorted.

Cause: both factors of r rise with the code. gm1 rises 1.47 times from 200 uA to 400 uA (M1 runs 0.14 V to 0.22 V
above threshold, close to square law). MT's resistance rises 1.36 times as well, because MT ran only 0.31 V above
threshold at code 1 and node A falls 84 mV by code 63 while vc stays fixed.

Fix: MRO went from 8 um to 2 um at the same current and MT from 40 um to 20 um, so both run about 0.6 V above
threshold. Node A's 84 mV now moves MT's conductance by about 15 %. vc then sits near 0.77 V lower, which the
PMOS-input OTA still follows at ss_cold (2.7 V, -40 C). In the CI run of .ci/run on a fresh clone of commit 5e030be
(mirror_core extracted, the other blocks from their schematics), r runs from 2.03 at code 1 to 3.55 at code 63 in the
800 uA range at tt (1.75 times) and from 1.74 to 2.94 in the 200 uA range (1.70 times). The lowest bandwidth at code 1
is 197.8 MHz at ff_hot in the 200 uA range and 200.8 MHz in the 800 uA range, twice the 100 MHz limit; `make
crossings` found 196.6 MHz at ff, 2.7 V, 125 C (doc/crossings.rst). The bandwidth with MT shorted was not run again on
the extracted core.

Peaking in the 200 uA range at equal r
--------------------------------------

Figure: with MT at 14 um and the first cut's steering (7 Iu of MRO current in the 800 uA range, 5 Iu in the 200 uA
range), the 200 uA range peaked 2.00 dB at ff_cold, code 63 (r = 5.12), against 1.03 dB in the 800 uA range
(r = 4.22), on the schematic (`signoff sim signoff/idac.toml ac --corner ff_cold`).

Cause: the plan gave the 200 uA range the higher r, reasoning from its larger C_A. The two-pole equation does predict
less peaking for a larger C_A at the same r, but the whole circuit does the opposite. The cause lies in what the
equation leaves out, the source node of the diode-side cascode and the off output units whose channels sit in triode
on node A. We did not separate the two.

Fix: vcgen's steering pair was swapped, so the 200 uA range now takes 7 Iu of MRO current and the 800 uA range 5 Iu.
r is then 1.18 times lower in the 200 uA range, and both ranges peak least at code 63 by about the same amount.

Compliance at ff_hot
--------------------

Figure: 1.19 % drift at ff_hot (ff, 3.6 V, 125 C), code 63, in both ranges, against the limit of 1 %. Each output
unit lost 1.38 uA and each sink unit gained 1.03 uA over 0.6 V to 2.6 V in a bench that forces the output and reads
the two sides apart.

Cause: at 125 C with fast resistors both stacks were at their knees. The sink bias Rs put the sink's bottom devices
at 0.206 V against a saturation voltage of 0.200 V, so their output resistance was 13 kohm to 17 kohm. On the PMOS
side, Rp gave M1 and the output units only 0.31 V against 0.243 V of saturation voltage, and the 0.5 um cascodes had
an intrinsic gain of 48 at the top of the window.

Fix: Rs went from 6 kohm to 8.6 kohm (sink bottom at 0.30 V to 0.37 V), with a third 15 pF MIM capacitor on vcs so
that a range change still moves vcs by less than 40 mV. The cascodes M3 and M4A..M4D went to 120 um / 0.75 um (12
fingers) with MRC at 12 um / 0.75 um and the vcp copy M3r in ibias at 15 um / 0.75 um, and vcp got a third 10 pF
capacitor. Cascodes of 1 um length would have halved the drift again but peaked 2.26 dB at ff_cold, and lengthening
only the output cascodes moved x2 away from x1 and cost 1 % to 2 % of full scale. In the CI run of .ci/run on a fresh
clone of commit 5e030be (mirror_core extracted, the other blocks from their schematics), the drift at ff_hot is 0.49 %
in both ranges, and at most 0.34 % at the crossings of `make crossings`.

Dip and overshoot of a full-scale step
--------------------------------------

Figure: a full-scale rising step in the 800 uA range first dips by 7.8 % of the step at tt and by up to 10.5 % at
ff_cold (11.9 % in the 200 uA range at ff_cold) below the code-0 current and then overshoots (settle bench, stretch
rows step_dip and step_overshoot).

Cause of the dip, a fault of the switches: the on switches' gates rise from vlow to vdd in about half a nanosecond,
and their gate-drain overlap couples that edge into node A before the cell currents have moved. Node A rises by
about 12 mV at tt, so the output units, whose gates are on node A, lose about 50 uA for about a nanosecond.

Cause of the overshoot: the zero at 1 / (R C1). The output units follow node A at once while M1's gate lags behind MT,
so the output runs ahead of the diode side. A larger r gives more overshoot: 23.5 % at tt with MT at 16 um, against
20.2 % (800 uA range) and 19.0 % (200 uA range) at tt, up to 27.6 % at ss_cold, in the CI run of .ci/run on a fresh
clone of commit 5e030be (mirror_core extracted, the other blocks from their schematics), with MT at 20 um.

Fix: none yet for the dip. A slower son edge or a charge-cancelling dummy switch on node A would cut it; both change
the drivers and the settling, and no row limits the dip, so it is printed at every corner. The overshoot was reduced
by the choice of MT at 20 um, which still leaves the bandwidth at code 1 above twice its limit.

Range steering pair left on
---------------------------

Figure: in the 200 uA range at ss_hot, code 26, the off side of vcgen's steering pair (MSB) carried 2.43 uA of the
6.35 uA it should have steered away, so MRO ran at 6.2 Iu instead of 7 Iu and r(low) / r(high) fell from 1.18 to
1.125 (operating point on the extracted core, and the ratio bench at ss_hot).

Cause: MRO's larger overdrive (spread of r, above) moved nro from about 1.0 V down to 0.7 V at 2.7 V. The pair's
common source s3 follows nro, and its NMOS gates swung between vdd and vlow, so the off gate at vlow was still
0.84 V above s3.

Fix: the pair is driven from rl and rlb, which swing between vss and vlow. The off gate then sits at 0 V, and the off
side carries under 1 pA at every corner tried, while the on side still passes 6.22 uA to 6.36 uA with s3 at 0.38 V
(ss_cold) to 1.40 V (ff_hot). The vcloop bench prints that off current as the row steer_leak.

Compliance sweep without an operating point
-------------------------------------------

Figure: at ss_cold the compliance bench's `.dc` sweep of the load's return (from -0.3 V) found its first point only by
ngspice's transient operating point, which signoff notes as a possible floating or unsettled node. At the crossing
ss, 3.6 V, -40 C the same first point was not found at all ("trouble with dclamp-instance dref0"), even with the sweep
started at the load's 1.2 V, while an `op` at that point converged by gmin stepping.

Cause: we did not find why the first point of a `.dc` sweep fails where an `op` of the same circuit converges. A
sweep made of one `op` a point converged everywhere, but took 1.85 s a point at that crossing, 3.5 min for two codes.

Fix: the load's return now ramps in a transient, from 1.2 V down to 0 V and then up to 2.8 V at 0.1 V/us, and the
post script reads the rising ramp. The transient's own operating point converges at every corner and crossing tried,
a run takes about 35 s, and the output's own capacitance draws a nearly constant 0.05 uA from the ramp. At ff_hot the
drift reads 0.491 % against 0.483 % from the old `.dc` sweep, and at ss_cold 0.154 % against 0.158 % (extracted core).

Linearity sweep slower with the extracted core
----------------------------------------------

Figure: one linearity run (64 codes, one `.dc` sweep) took 101 s at tt on the extracted core, against about 40 s in
the first cut, and 146 s a run in a whole `signoff run` on 8 cores, where the 60 mismatch runs took most of its 20
minutes.

Cause: at every code step Newton from the previous point fails and ngspice falls back to gmin stepping (72 fallbacks
in 64 steps), so most of the time went into the 100 failed iterations allowed before each fallback. Sweeping the codes
in Gray order, one bit a step, did not help (100 fallbacks, 107 s), and 400 iterations took 186 s.

Fix: the fixture allows 20 iterations (`itl2=20`), which took the run to 51 s with the same currents to 0.2 pA; 8
iterations took 68 s.

Model bandwidth off by more than 15 %
-------------------------------------

The locked row model_agreement compares the model's bandwidth at code 32 with the transistors' (mirror_core
extracted, the other blocks from their schematics). Three versions of the model were run at tt, 800 uA range, where
the transistors give 309.4 MHz. The figures of the first two come from development runs of the same characterisation
decks with the model's later parts left out, the third from `signoff sim signoff/idac.toml model --corner tt`.

Attempt 1, the two-pole mirror alone: 395 MHz, +27.7 %. The model had node A, M1's gate and MT, with gm1 = 2.43 mS,
R = 1150 ohm, C1 = 0.372 pF and C_A = 1.54 pF from the DAC's operating point and node admittances, and its output
current went straight into the load. Its node voltages followed the transistors' to 1 % up to 300 MHz, but the
transistors lose part of the output current before it reaches the load. The output node carries 0.69 pF of cascode
drains, sink and wiring beside the load's 1 pF, so at 200 MHz a fifth of the current stays there.

Attempt 2, with C_out at the output: 255 MHz, -17.6 %. The output now lost as much as the transistors' did, but node A
of the transistors peaks where the model's does not (the magnitude of v(A) over i is 513 ohm at 200 MHz against 409
ohm in the model). The cause is the source node x1 of the diode-side cascode, which lies inside the loop through MT and M1 (design
review, finding 2): 0.376 pF against 2.32 mS, a pole near 980 MHz that lowers the loop's damping.

Attempt 3, with node x1 as a third internal node: 329.1 MHz, +6.4 % (200 uA range: -4.1 %). C_x and g_x are read the
same way as the other nodes, from the admittance at x1 with node A, g1 and the output held, so nothing is fitted. The
model keeps the two-pole equations of the mirror and adds the cascode pole and the output capacitance beside them.
Over the five corners the error then ran from -5.1 % to +11.6 % (`signoff sim signoff/idac.toml model --corner C`
at each corner, working tree of commit 0ea5eda).

The review of the model (design review, findings 18 to 26) then showed two more things. The capacitances had been read
at 10 MHz on the slope that vcp's decoupling leaves below a few MHz, 1 % to 2 % high. With vcp held as well, as its
30 pF of MIM capacitors hold it at the mirror's frequencies, they are flat to 0.5 % between 10 MHz and 30 MHz, and the
bench now fails where any of them moves by more than 2 %. That made the model faster, +14.1 % at ff_hot in the 800 uA
range. The rest of that error was in the transistors. The gate node cgh of the three switched output cascodes reached
vcp only through MSP (4 um / 0.6 um, 0.31 mS at ff_hot), so above about 55 MHz it followed the cascodes' sources and
took part of the output current. MSP is now 10 um, as wide as a finger of MT, so that it fits the top strip of the
layout unchanged. The transistors' bandwidth at code 32 in the 800 uA range rose from 309.4 MHz to 321.8 MHz at tt,
and the model's error at ff_hot fell to +10.0 % (`signoff sim`, model and ac benches at tt, ff_cold and ff_hot,
extracted core).

Thermometer segment glitchier than the binary array
---------------------------------------------------

The binary array's glitch was measured first, on the working tree of commit 13d62f5 (`signoff sim signoff/idac.toml
glitch --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`, mirror_core extracted, the other leaves from their
schematics). Its worst figures, 50.80 LSB ns at 31/32 and 20.96 LSB ns at 15/16 and 47/48, both at ss_cold in the
800 uA range, set glitch_carry at 35.56 LSB ns and glitch_minor at 23.05 LSB ns. Each attempt below is the same bench
on the schematic drivers and array, 800 uA range unless said.

1. Decoding gates in place of the pre-drivers, receivers as in the binary array: 31.1 LSB ns at 31/32 and 21.7 LSB ns
   at 15/16 at tt, against 28.7 and 13.2 for binary. The buffers of d4 and d5 drove two and three decoding gates
   with the 1 um inverters sized for one, so t1 turned on about 0.7 ns after the binary cells turned off.
2. A transmission gate after the inverse output of every receiver, so that both polarities reach the gates after two
   stages: 22.6 and 19.4 LSB ns at tt, every falling transition the worse. The binary drivers are balanced because
   the slow falling edge of the pin clamp passes one stage fewer (the off path) than the fast rising edge (the on
   path), and the extra stage undid that.
3. Without the transmission gate, receivers of d4 and d5 two and three times as wide, clamp and keeper included:
   15.0 and 15.2 LSB ns at tt, but 24.06 LSB ns at 16/15 at ss_cold, over the 23.05 limit. The inverse outputs of d4
   and d5 still carried 20 % more gate per unit of receiver width than d3's, so t1 turned off late where the clamp's
   falling edge is slowest.
4. A receiver inverter tripping above mid-swing (PMOS 1.25 times, NMOS 0.8 times) to see the clamp's fall sooner:
   19.8 LSB ns at ss_cold but 29.5 LSB ns at ss_hot and 23.9 at ff_hot, since the clamp's fall is relatively fast
   when hot.

The fix is attempt 3 with the width of each receiver taken from the gate width that its buffer drives against d3's
(2.9 times for d4 and 4.6 times for d5), so that every node of every receiver sees the same load per unit of width.
At the five corners and both ranges the worst figures are 25.88 LSB ns at 31/32 (0.51 of binary) and 21.73 LSB ns at
15/16 and 47/48 (1.04 of binary), both at ss_cold (`signoff sim signoff/idac.toml glitch --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0` on the working tree of commit 4571394, every leaf but mirror_core from
its schematic).

Vc loop bench stuck in a wrong operating point at ss_cold
---------------------------------------------------------

With the array drawn, the vcloop bench gave no phase margin at ss_cold in either range (`signoff sim
signoff/idac.toml vcloop --samples 0`, array and sink extracted). Its operating point failed through gmin and source
stepping, and ngspice's transient fallback then settled with vfb at 0.9 mV and vc at 1.51 V, since the 1 GH inductor
that broke the loop could not carry the OTA's input to vc in the fallback. The replica node sat 67 mV above node A,
against -0.5 mV to -1.6 mV at the other corners, and the loop gain never crossed unity. The fix is a series
injection between vc and vfb, the OTA's own input, where a gate makes -v(vc) / v(vfb) the loop gain at every
frequency. The loop stays closed at DC, so the fallback settles to the running state: at ss_cold the replica offset
is -0.55 mV and -0.84 mV and the phase margin 88.0 deg and 87.7 deg. The worst phase margin over the five corners is
86.6 deg at ff_cold (`signoff sim signoff/idac.toml vcloop --samples 0` on the working tree of commit e968d37, array
and sink extracted), where the inductor break gave 85.4 deg in the CI run at commit 3bd7e60.

Linearity sweep slower with the array drawn
-------------------------------------------

The .dc sweep of the linearity bench ended every code step in gmin stepping. It took 53.9 s at tt with mirror_core
extracted (commit 5e030be, README) and 100.7 s with the array extracted too (`signoff sim signoff/idac.toml linearity
--corner tt --samples 0 -j 2` on the working tree of commit 3b422fa, sink from its schematic), and CI runs it 60 times. The .dc sweep without `.option noopiter` and with 60 iterations was
slower still, and still fell back to gmin stepping at every code. The bench is now a transient staircase through the
drivers, 30 ns a code with a 2 ns step limit between edges, and each level is the mean over the last 6 ns of its
code. On the same netlist at tt every code's level agrees with the .dc sweep's within 0.0032 LSB, and a run takes
62 s (same working tree and command).

Model bandwidth off at code 63 once it followed the code
--------------------------------------------------------

The first model that followed the code took R and the capacitances on parabolas in the code, and M1 and the cascode
as laws through their operating points at codes 1, 32 and 63. It was 15.2 % fast at ff_hot, 800 uA range, code 63
(330.3 MHz against 286.9 MHz) and 8.5 % slow at code 16 in the 200 uA range (`signoff sim signoff/idac.toml model`
at the five corners, on the working tree before commit 2d4acba, mirror_core extracted). gm1 and g_x are slopes at a
fixed drain voltage, while the operating points move along a path on which M1's drain moves too, so the laws'
slopes between the codes came out 3 % to 6 % low for M1 and up to 15 % high for the cascode. Even at code 63, where
every parameter was exact, the model left out the output units' path (a pole near 0.5 GHz to 0.7 GHz), the drain
conductances of M1 and of the cascode, and the couplings between node A, M1's gate and M1's drain, which moved the
bandwidth by several percent each in opposite directions. The bench now reads all of them from its held-node run,
at no extra simulation, and the error over the five corners, both ranges and codes 1, 16, 32, 48 and 63 is -6.6 %
to +6.3 % (commit 852d133).

Model transient would not settle
--------------------------------

With capacitances that follow the code, the model's spectrum run covered 50 us of its 104 us in 9 minutes, at about
2 ps a step. OpenVAF gives `c * ddt(V)` an unknown of its own in V/s, which ngspice holds to vntol, so Newton stops
settling once the module is nonlinear. Writing the rate per nanosecond, `1e9 * ddt(1e-9 * V)`, lets three periods
run in 0.2 s, and a test keeps it.

Shorted spare failed LVS
------------------------

A spare unit drawn only in the layout (drain and source on vss, gate on vbn) failed the array's LVS with 34 devices
against 33, because netgen keeps a shorted transistor whose gate is on another net. The spare is now in the
schematic as MU_spare_r8c6, one device within the budget, and the ring's empty places are drawn as diffusion and
poly that form no transistor.

Sink bias copy with unequal fingers
-----------------------------------

The units' bottom devices and the vbs diode keep 84:16 with equal fingers only in counts of 21:4, which is 84
fingers for the units against a budget of 60 devices for the whole sink. Widths kept at exactly 840:160 with unequal
fingers still moved the sink current, because the kit's model gives a wider finger a lower current density. Eight
105 um fingers a unit against two 80 um fingers for the diode gave a unit current 0.21 % to 0.34 % low in sink-only
runs at tt, ff (-40 C and 125 C) and ss 125 C. Six 140 um fingers a unit against one 160 um finger give +0.10 % to
+0.13 % there, and +0.097 % to +0.125 % on the extracted sink (`signoff run signoff/sink.toml`, row bias_copy).

Latch-up search took six minutes on the sink
--------------------------------------------

tools/layout_rules.py found the largest distance from N+ to a substrate tie by bisection on the ties grown by a
256-point disk with KLayout's minkowski_sum, about 20 s a step on the sink's tie ring of 156 vertices, and 5 min
47 s in all. The ties are now grown edge by edge (the polygon, a band along each edge and the disk at each vertex),
which is the same Minkowski sum, exact on Manhattan shapes, and the whole script takes 2.8 s on the sink with the
same figures.

t3 hazard at the major carry
----------------------------

The pin clamp's rising edge leads its falling edge, so at 31/32, where d4 and d5 move in opposite directions, t3 =
d4 and d5 is true for a moment in both directions. At ss_cold in the 800 uA range the receivers' buffers are 0.68 ns
apart going up and 0.88 ns going down, and on 32 to 31 son_t3 reaches 2.68 V of its 1.27 V to 2.70 V swing for about
2 ns while soff_t3 stays high, so t3 conducts into node A. down_31_32 is then 26.09 LSB ns against 17.18 LSB ns going
up and 20.91 LSB ns at 16/15 (glitch bench at ss_cold, `--samples 0`, working tree of commit 7f1ca60, array, sink and
mirror_core extracted, son and soff probed on a copy of the generated deck). At tt the bump is 90 mV and costs
nothing. t1 = d4 or d5 never glitches, since its rising input always leads. glitch_carry is met with this hazard
(35.56 LSB ns allowed), but the bench drives d4 and d5 with identical edges, so skew between the pins would widen the
pulse. The drivers that align the cells' edges (below, "Cells that did not change together") repair it: at 31/32
with aligned edges son_t3 now moves by less than 90 mV at every corner.

Output capacitance not flat with the sink drawn
-----------------------------------------------

With the array and the sink drawn, the model bench stopped at tt, ss_hot and ss_cold in the 800 uA range: C_out read
693 fF at 10 MHz and 710 fF at 30 MHz at code 1, outside the bench's 2 % flatness check (`signoff sim
signoff/idac.toml model --samples 0` on the working tree of commit 7f1ca60). The gate node cgn of the switched sink
cascodes, about 3 pF of gate, reaches vcs only through the 10 um transmission gate MTP and MTN, a pole near 20 MHz,
and the cascodes' gate-drain capacitance and 31 fF of drawn coupling tie cgn to iout. With MTP and MTN at 40 um the
same admittance run gave 654 fF and 650 fF (0.6 %), and the model bench ran through at tt and ss_cold with every
model row met (`signoff sim signoff/idac.toml model --corner tt,ss_cold --samples 0`, working tree before commit
of this entry).

Model table slow at the slow corners
------------------------------------

The model bench's code table, a .dc sweep of the code, took over 9 minutes at ss_cold with the array and sink
drawn, since every code ended in gmin stepping. It is now the linearity bench's staircase (59 s at tt, 218 s at
ss_cold in the 800 uA range). In the 200 uA range at ss_cold the operating point fails gmin and source stepping,
around the reference pin's clamp, and ngspice's transient fallback is slow, so that run still takes about 11 minutes.
The cause was the vcn bias loop in ibias (Operating point at -40 C, below). Since its repair the model bench takes
2 min 9 s at ss_cold for both ranges.

Operating point at -40 C
------------------------

At 3.3 V and -40 C the whole DAC found no operating point at tt or ss, and at 2.7 V and -40 C every point needed
ngspice's transient fallback (finding 46). We reproduced it on main at commit be76a5f with the array, the sink and
mirror_core extracted (`signoff sim signoff/idac.toml fullscale --corner tt --samples 0 --at vdd=3.3 --at
temp=-40`). Both ranges failed gmin stepping, source stepping and the transient operating point ("trouble with
dclamp-instance dref0"), and the two runs took 8 min 42 s. The bisection below used one `op` at code 0 in the 200 uA
range at tt, 3.3 V and -40 C, a copy of that deck with each change made to its netlist in build/ (nothing in the
product changed until the last step). "noopiter" means the fixture's option, which starts with gmin stepping.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Change
     - Options
     - Result
   * - every leaf from its schematic
     - noopiter
     - fails the same way after 186 s, so extraction is not the cause
   * - the fixture's clamp diode made inert (is = 1e-30)
     - noopiter
     - fails after 214 s
   * - ibias start-up device Mst taken out
     - noopiter
     - fails after 210 s
   * - ibias master feed Mnp with its drain straight on vbp, so that its cascode Mnpc (gate at vcn) leaves the loop
     - noopiter
     - converges by gmin stepping in 2.9 s (schematic) and 3.6 s (extracted leaves); vcn 1.592 V, within 4 mV of the
       transient fallback's 1.588 V. The zero code moves from -0.30 uA to -2.27 uA, because the master copy that
       feeds the sink's bias has lost its cascode.
   * - vcn stack fed from vbn by its own uncascoded unit (Mnv, the diode Mpv and its copy Mpv2), Mnpc kept on the
       master, Mst, Mpa3 and Mpc3 removed
     - noopiter
     - converges by gmin stepping in 3 s to 5 s at tt and ss, 2.7 V and 3.3 V, both ranges, codes 0 and 63 (16 of 16,
       extracted leaves); zero code -0.30 uA as before
   * - the same circuit
     - ngspice defaults
     - at tt and ss at -40 C (2.7 V, 3.3 V, 3.6 V, both ranges, codes 0 and 63) 23 of 24 points needed the transient
       fallback or found no point at all; every point at 125 C and at ff converged by gmin stepping after the first
       Newton run failed (72 points in all)
   * - the same, with a single Newton iteration (itl1 = 1)
     - defaults
     - still fails, so one iteration from zero is enough
   * - the same, with iref held by a voltage source at 1.1791 V
     - defaults
     - converges by gmin stepping in 11 s
   * - the same, with 100 kohm or 1 Mohm from iref to vss (so that the first step cannot lift the pin above 5 V or
       51 V), or a nodeset of 1.18 V on iref
     - defaults
     - fails, so a large first step at the reference pin is not the cause
   * - the same, with vbn held by a source at 1.1791 V, with vcn held at 1.5928 V, or with the clamp diode's area
       made 1e-12
     - defaults
     - fails, needs the transient fallback (vcn held, 23 s) and fails
   * - the same, with every rppd and rhigh resistor replaced by an ideal resistor of its value
     - defaults
     - converges only by the transient fallback (22 s)
   * - the same without the sink, or without mirror_core (its nodes held by sources)
     - defaults
     - converges by gmin stepping in 10 s and 4 s
   * - the same, with pivtol lowered from 1e-13 to 1e-20, with pivrel raised to 0.1, or with the KLU solver
     - defaults
     - converges by gmin stepping in 4 s, 11 s and 4 s (4 s at ss with pivtol too)
   * - the old circuit (the vcn loop) with pivtol at 1e-20, with and without noopiter, or with KLU
     - as named
     - fails every time, so the loop was a fault of the circuit under every solver setting

Cause: the vcn bias was a loop. The master copy Mnp fed the PMOS master vbp through the cascode Mnpc, whose gate is
vcn, and vcn's own stack was fed by Mpa3 and Mpc3, a copy of vbp. The loop has a state with no current in it, which
only Mst could leave, and Mst turns on only while vcn is a threshold below vbn. At -40 C the currents near that state
are far below gmin, so the solution is defined by leakage alone and gmin stepping lands in it. The repair feeds the
vcn stack straight from vbn through an uncascoded unit, so vcn follows vbn and has one state, and the cascoded master
feed keeps the accuracy of the copies for vbs, vcs and vcq. Mst is gone. The fullscale bench at tt and ss_cold at
3.3 V and -40 C (the new row full_scale_cold_nominal) then took 20 s for its four runs, at 0.156 % worst
(`signoff sim signoff/idac.toml fullscale --corner tt,ss_cold --samples 0 --at vdd=3.3 --at temp=-40` on commit
8e27855, array, sink and mirror_core extracted). At ss_cold the model bench took 2 min 9 s for both ranges against
about 11 minutes, with no fallback note, and the copy with the planted fault mro_four_times_wide found its operating
point there and failed the peaking row at 5.19 dB, so the fault no longer errs (`signoff sim ... model` and `ac
--corner ss_cold --samples 0`, same commit).

What is left is numerical and not the circuit's. With ngspice's default options the first Newton run from zero
fails, as it does for a single diode-connected sg13_hv_nmos at -40 C, and after it the whole DAC's gmin stepping,
source stepping and transient operating point all fail at tt and ss at -40 C. The same sequence converges with the
sparse solver's pivot threshold pivtol lowered from 1e-13 to 1e-20, with pivrel raised, or with KLU, so the trouble
lies in how the solver pivots the matrix at zero bias, where the kit's devices conduct almost nothing when cold.
No device that the circuit could carry changes that, short of loading every node. The fixture keeps `.option
noopiter`, which starts at gmin stepping and changes no factorization, with its reason beside it, and drops `itl2`
(no bench sweeps with .dc any more). signoff/pending keeps the row newton_from_zero_cold, and
tests/cases/newton_from_zero_cold.toml runs the first fullscale point with the defaults, where it is expected to
find no operating point. A user who simulates the DAC at -40 C needs the same option, and the datasheet says so.

Cells that did not change together
----------------------------------

With the thermometer segment the incoming cell still conducted before the outgoing one stopped (findings 47 and
50). The glitch bench with its new skew case (d5 0.5 ns early and late against the other bits at 31/32) put numbers
on it. On commit 0ffff79, which has the new bench and the old drivers, the worst aligned figures were 26.46 LSB ns at
31/32 and 21.31 LSB ns at 15/16, and the skew case reached 39.65 LSB ns (32 to 31 with d5 late), over glitch_carry's
35.56. All three are at ss_cold in the 800 uA range (`signoff sim signoff/idac.toml glitch --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`, array, sink and mirror_core extracted). The target was half of the
binary array's figures, 25.40 LSB ns at 31/32 and 10.48 LSB ns at 15/16 and 47/48, at every corner.

1. Pin clamps in a well of their own, tied to high_in, with the rest of the drivers unchanged. With its well at vdd
   the clamp's body effect left high_in 0.3 V above vlow on a falling pin, so the receiver's PMOS had little drive
   and the off paths were 0.7 ns to 0.9 ns late at ss_cold. With the well at high_in the clamp falls as fast as it
   rises, and ss_cold dropped to 13.21 and 14.12 LSB ns. ss_hot rose to 29.14 and 28.47 LSB ns, though, and
   ff_hot to 19.54 and 20.51. The off path is one inverter shorter than the on path, and once the clamp was fast
   that inverter made the falling pins lead. It weighed most where the drivers were slowest, since vdd - vlow fell
   to 1.16 V at ss_hot and a pin took 4.5 ns to reach its switch gate. These figures come from a copy of the glitch
   deck of commit 841962a (aligned edges only) with the drivers' netlist edited.
2. The on paths take high_in directly, without the buffer, so a rising pin passes one stage less and makes up for
   the input threshold near vdd - 0.7 V, which a falling pin crosses first. Every stage of a cell's path scales with
   that cell's switch-gate load, from 0.8 um for cell 0 to 4.1 um for the thermometer cells, so the seven cells
   have the same delay. The final NMOS is half the PMOS instead of a quarter, so both gate edges are sharp. A new
   vlow generator (a PMOS diode just above its zero-TC density and a rhigh resistor below vdd) keeps vdd - vlow at
   1.48 V over temperature at 2.7 V, which halves the delay at ss_hot. The worst aligned figures fell to 9.69 LSB ns
   at 31/32 and 10.19 LSB ns at 47/48, both at ss_hot in the 800 uA range, and the skew case to 31.63 LSB ns at tt.
   That met the target with 0.29 LSB ns to spare. The remaining dip came from the off path. A cell's current moves
   when the later of its two gate edges arrives, and in both directions that is soff. The off path's decoding
   gates rose at half strength, so on a cell that turned on soff fell late. Making those gates narrower to delay
   the falling pins made every figure worse (11.43 LSB ns at ss_hot with 0.7 of their width). These runs used the
   bench above on the uncommitted drivers.
3. The off path's decoding gates rise at full strength, and the receiver's PMOS is half its NMOS, so a falling pin
   reaches the off paths as late as a rising one. The worst aligned figures are 6.95 LSB ns at 31/32 and 7.29 LSB ns
   at 47/48, both at ss_hot in the 800 uA range, and the skew case is 27.35 LSB ns at ff_cold (31 to 32, d5 late).
   That is 0.27 and 0.70 of the target, from the same bench on commit 2ffed6e.

A review of attempt 3 found that the pin clamps, with no body effect left, conducted at their bias when a pin sat
low, so the receivers' keepers fed 17.8 uA (ss_cold) to 29.9 uA (ff_cold) through d5's clamp into its pin and 38 uA
to 64 uA through all six, and vlow moved by up to 74 mV with the code (doc/design_review.rst, finding 59). Without
the keepers a low high_in leaked down to the pin's 0 V, and the oxide bench then found 3.6 V across MPin3 at ff_cold.
A weak NMOS follower (MNfloor, 0.3 um by 2 um, gate at vlow) now holds a low high_in a threshold below vlow, where the
clamp is off. A low pin then sources at most 8.3 nA (d5 at ff_hot) and vlow no longer moves with the code (an
operating point at codes 0 and 63 at each corner on commit c9f70ae, a copy of the glitch deck's circuit with the code
decoder). The glitch figures barely moved: 7.12 LSB ns at 31/32 and 7.53 LSB ns at 47/48 at ss_hot, and 27.66 LSB ns
for the skew case at ff_cold (the glitch bench at the five corners, commit c9f70ae), and the oxide row is at 2.98 V.

The first CI run of these drivers (commit 36c28ce) then failed full_scale, since 2 of its 300 mismatch runs at tt
found no operating point, and at tt every bench needed ngspice's transient fallback at least once. The cause was
the series stacks of t1's and t3's decoding gates. Their stack node has no DC path while both devices of the stack
are off, and once the gates were scaled to the thermometer cells' load (2.6 um and 5.2 um against 1.1 um and 2.2 um
before) gmin stepping lost its way at codes 32 and 63. A 1 Gohm resistor on those four nodes alone, in a copy of
the fullscale deck, was enough to converge, which located them. The NANDs with a tied input lost their dead PMOS,
each two-input stack got a minimum device that holds its node while the device next to the output is off, and d4
now drives the device next to the output, since with d5 there code 32 still fell back. After that function,
compliance, fullscale, ac, settle, oxide and glitch at the five corners and supply and rangestep at tt converged
without the fallback, but vcloop at tt (code 26) did not. The fixture therefore shunts every node with 1 Tohm, a
few pA at most, as the benches once did for the drivers' old latches, and then vcloop, fullscale and function
converged at tt, ss_cold and ff_hot (`signoff sim --samples 0`, commit 9f5d03d). The test of the model's exact
table runs without the shunt, because its comparison at 1e-6 sees those pA. The drivers hold 127 instances, 132
devices with every finger and plate counted.

The rows glitch_carry_half and glitch_minor_half now hold the target at every corner in both ranges. The skew case
stays under glitch_carry, which includes it. It is above 25.40 LSB ns at tt, ff_cold and ff_hot, because for 0.5 ns
the output is at code 0 or code 63. No decoding can avoid that when the pins themselves are skewed.

ibias drawn within 60 devices
-----------------------------

The schematic ibias held 78 MOS fingers, two resistors and nine MIM plates, and six of the plates were larger than the
kit's largest MIM device (MIM.g, 5625 um²). The vbs and vcs copies were twelve 8 um by 4 um PMOS units each, so we
made them six units of 16 um against the one 8 um master. That ran the copies 0.49 % low at tt and 0.67 % low at
ff_cold in the copy_current row, and the code-0 output current rose by 1.0 uA and 3.9 uA, because a 16 um finger
does not carry twice what an 8 um one does (`signoff run signoff/ibias.toml`, extracted ibias). Units of 16.08 um
centre the copies at tt, and the row then reads +0.009 %, +0.186 % and -0.172 % at tt, ss_hot and ff_cold. The NMOS
copies of vbn kept their 2 um by 10 um units, since a 4 um unit carries 3.6 % to 4.8 % more than two 2 um units at
those corners, which would move them away from the array's units. The cascodes and the vcp diode became single wide
fingers, and the plates were split with the same area on each net. The drawn leaf holds 58 devices.

Two faults of the first layout were in the drawing. LVS reported a resistor without EXTBlock, because Magic writes
only the first rectangle of a hint with several, so Rref and Rp now stand side by side under one hint. Metal4 drops of
the MIMs ended on the wrong side of their Via3 (13 to 26 errors each of M4.b, M4.c1 and M4.d), a sign error in the
script. Magic's cap_cmim generator also stops at 30 um unless wmax and lmax are given.

vcgen drawn within 40 devices
-----------------------------

Drawing vcgen was also the time to repair finding 56, where MN3 carried 1.4 % less than its share at ss_cold. The
recorded plan was to drop MC3 and bias MC2 from a lower level. With MC3 dropped alone, MN3's drain sat at vlow less
the steering device's Vgs, about 0.35 V at ss_cold, against the 0.45 V the unit needs, and MN3 still carried 2.7 %
(200 uA range) and 1.9 % (800 uA range) less than MN1 a unit. No lower level for MC2 exists either, since nro falls
to 0.50 V at ss_cold in the 200 uA range. The steering pair is now MN3's cascode, with the on side's gate at vcn
through a cross-coupled level shifter driven by rl and rlb, and MC2 is 20 um wide. MN3 a unit against MN1 went from
-3.54 % to -0.29 % at ss_cold and from -7.99 % to -0.57 % at ss_hot in the 200 uA range, and from -2.56 % to +0.05 %
and -6.75 % to +0.06 % in the 800 uA range (benches/vcgen_share.sp on the schematic vcgen, before and after).
What remains in the 200 uA range is set by nro's level (signoff/pending, vcgen_cascode_headroom).

The drawn OTA first had 2 um long loads and an offset of -3.26 mV at ff_cold in its own ota_offset row, where vc sits
0.68 V above n1. Loads of 4 um by 4 um give the gain that brings it to -1.95 mV, at a cost of 3 to 4 degrees of
vc-loop phase margin (83.5 degrees at tt against 87.2 before). With vcgen extracted the vcloop deck could no longer
read the steering pair's currents by their instance names, which extraction renumbers, so the vcloop bench became a
command bench that finds the pair by its connections, as the ratio and sink benches do.

vcgen's offset at the five corners
----------------------------------

The ota_offset row ran at tt, ss_hot and ff_cold alone, with nro held at vdd - 2.0 V. In the whole DAC at code 26
nro sits from 0.50 V (ss_cold, 200 uA range) to 1.95 V (ff_hot, 800 uA range), and vc follows it, while n1 stays at
the loads' Vgs, 0.87 V to 1.03 V. The Vds difference across the loads and across the input pair then gave vc - nro
of -3.15 mV and -3.40 mV at ff_hot (200 uA and 800 uA) and +2.45 mV at ss_cold (operating point of the vcloop deck
with vcgen's nodes printed, extracted leaves, commit e8942a2). The row now runs at all five corners in both ranges,
with nr, nro and vlow held where the whole DAC puts them, and read before the repair -3.15 mV and -3.40 mV at ff_hot
and +2.44 mV at ss_cold (`signoff sim signoff/vcgen.toml vcgen_offset`, extracted vcgen).

Both terms are gds over gm, so we halved gds and kept gm. The input fingers went from 10 um by 1 um to 20 um by
2 um, the loads from 4 um by 4 um to 8 um by 8 um, both at the same W/L. A wider and longer load moves n1 by only
10 mV, so ML2 keeps 0.22 V above its saturation voltage with vc at 0.50 V at ss_cold (schematic operating point),
and the pair's area grows four times. The row now reads -1.60 mV and -1.72 mV at ff_hot and +1.25 mV and
+0.96 mV at ss_cold, and the whole DAC gives the same figures to 0.01 mV. The spread at tt fell from 1.41 mV to
0.96 mV over 30 mismatch samples and from 1.91 mV to 0.99 mV over 300 (`--samples 300`). The larger gates on n1
bring the mirror pole closer to the loop's crossover, so the vc loop's phase margin fell from 82.3 to 84.8 degrees
to 68.0 to 73.7 degrees over the five corners (vcloop bench, extracted leaves). Start-up is unchanged (2.52 us at
ss_cold, same peaks and dips at tt, ss_cold and ff_hot). The leaf still holds 39 devices.

Drivers slower once drawn
-------------------------

The drivers are drawn as a PMOS row and an NMOS row around a channel of Metal2 tracks, one net a track. The first
drawing put the MIMs and resistors above the PMOS row and the receivers at one end, so high_in0 and high_inb0 ran
60 um side by side (9 fF between them) and the outputs rose 90 um to the edge. The binary cells then crossed 2.2 ns
to 3.5 ns after the code edge against about 1.0 ns on the schematic, turning off at 1.70 V to 1.85 V, and
glitch_minor_half reached 14.72 LSB ns at ss_hot (15/16 12.85, 47/48 14.71) against its 10.48 (`signoff sim
signoff/idac.toml glitch --corner ss_hot --samples 0`, drivers extracted). Every drawn node carries 6 fF to 7 fF of
route, which slowed the small binary paths most. Each receiver now sits beside its own cell, nothing stands above
the PMOS row, and tools/gen_drivers.py sizes every path for its load plus 20 fF of route. The thermometer paths keep
their widths, while the binary paths grow (cell 0's final PMOS from 0.8 um to 1.5 um). The worst glitch with the
drivers extracted is then 8.89 LSB ns at 31/32 and 8.49 LSB ns at 15/16 and 47/48, both at ss_hot, and 25.84 LSB ns
for the skew case at ff_cold.

The kit's deck also found faults of the first drawing. LU.a failed in 57 places, because PMOS devices up to 30 um
tall had their well tie only at the top, so MPsink has six fingers and the two widest pin clamps two each. TGO.f
failed in 15 places where Magic grew the thick-oxide marker device by device and left slivers, which one marker hint
over both rows removes. Metal5 filled across the three vlow plates broke Slt.c.M5 until narrow bridges joined them.
LVS found four MIMs where the schematic has two, since Magic's cap_cmim generator stops at 30 um unless wmax and lmax
are given, and three resistors without EXTBlock, since Magic writes only the first rectangle of a marker hint and
has none for nSD. The script now adds the EXTBlock and rhigh's nSD rectangles to the GDS itself.

ibias copies measured against themselves
----------------------------------------

copy_current compared each copy of ibias with kit units of the schematic's size held at the copy's own gate, drain
and source voltages. Six of the eight copies then read within 0.0025 % at every corner, whatever their drains did,
so a copy out of saturation or a cascode too narrow could never show (`signoff sim signoff/ibias.toml ibias_ratio
--corner tt,ss_hot,ff_cold` at commit e8942a2, extracted ibias; worst +0.0095 %, +0.186 % and -0.173 %, all from
the 16.08 um PMOS copies). The bench now holds each copy to m times its master's current in the same operating
point: the NMOS feeds to the cascoded master feed Mnp, Mnp to the bench's reference diode, the vbs and vcs copies
to Mpa0, and Mpv2 to Mpv. The bench also stops holding vcp with a source and leaves it to ibias's own M3r and Rp,
as in the whole DAC.

Measured that way, the uncascoded vcn feed Mnv, whose drain sat on pv, ran +0.85 %, +0.44 % and +1.14 % over Mnp at
tt, ss_hot and ff_cold, and the vcp feed Mnr +0.66 %, +0.20 % and +0.94 % (same command, extracted, the old circuit
with vcp still held). Mpv2 read +0.19 %, -0.08 % and +0.29 % against Mpv. A cascode with its gate at vcn puts Mnv
exactly at Mnp's drain voltage, but then vcn's feed depends on vcn, and the circuit gets back the state with no
current that finding 46 removed. A gate at vcq or a second PMOS diode on top of Mpv pushes Mnv out of saturation at
2.7 V (-6.8 % and -12.3 % at ss_hot, schematic ibias in a copy of the bench). Mnv now reaches Mpv through Mnvd, an
NMOS diode of the unit cascode's size, which lowers its drain by a Vgs and depends on vbn alone. The vcp feed keeps
no cascode, since at ss_hot vcp sits at 1.06 V with Mnp's drain at 0.89 V (schematic), which leaves a cascode no
room.

After the repair the row reads, at tt, ss_hot and ff_cold (same command at commit 1af8ae6, extracted):

.. list-table::
   :header-rows: 1

   * - copy
     - tt
     - ss_hot
     - ff_cold
   * - master feed Mnp
     - +0.015 %
     - +0.007 %
     - +0.019 %
   * - vcn feed Mnv
     - +0.432 %
     - -0.225 %
     - +0.732 %
   * - vcq feed Mnq
     - -0.004 %
     - -0.007 %
     - -0.003 %
   * - vcp feed Mnr
     - +0.658 %
     - +0.149 %
     - +0.973 %
   * - vbs copy Mpa1
     - +0.012 %
     - +0.189 %
     - -0.170 %
   * - vcs copy Mpa2
     - +0.011 %
     - +0.189 %
     - -0.170 %
   * - vcn copy Mpv2
     - +0.188 %
     - -0.079 %
     - +0.286 %

The vcp feed is the worst copy, 0.027 % inside the limit at ff_cold, where vcp stands at 2.15 V (schematic). The drawn leaf
holds 59 devices. The planted fault mpc1_sixth_width draws Mpc1 at 16 um, a sixth of its width. That is a headroom
fault that a comparison at the copy's own voltages cannot see, and the vbs copy then carries 4.46 %, 4.66 % and
4.27 % less than twelve times Mpa0 at tt, ss_hot and ff_cold (schematic ibias in a copy of the bench), and the
faults check of `signoff run signoff/ibias.toml` fails the row at -4.66 % at ss_hot on the extracted copy. At a third
of its width Mpc1 costs only 0.47 % to 0.61 %, which the row does not catch.

CI over 30 minutes with every leaf drawn
----------------------------------------

.ci/run must finish within 30 minutes on 8 cores. It took 1973 s on a fresh clone of commit a7f1cb8 and 1786 s on
one of 9a32b51, with three leaves drawn, on the machine of those runs. Each attempt below keeps every row, corner,
sample count and planted fault.

1. The linearity staircase and the model bench's code table ran at reltol 1e-4, and a linearity run took 121 s at
   tt on this machine (commit ca69fc0, other runs on about four of the eight cores). At reltol 1e-3 no level moved
   by more than 3e-5 LSB in either range and the run took 52 s (commit ffaa5fc). The model rows at ss_cold and ff_hot
   were unchanged in the first two figures.
2. The three remaining leaves were drawn, and the whole of .ci/run on a fresh clone of commit 308a7b2 took 2224 s:
   1388 s for the spec check, 681 s for the three planted faults. A fullscale deck of commit ca69fc0 and one of
   commit 308a7b2 each took about 7 s alone, so the extracted leaves cost little. Every bench took 30 % to 50 %
   longer a run than in the CI run of commit a7f1cb8 on the earlier machine, with no circuit change behind it. The
   fault on the model row runs its ten model benches on about two cores, once the two faults on the peaking row are
   done, and took 11 minutes of the 681 s.
3. The linearity staircase and the code table now run at trtol 50 (levels within 2e-5 LSB, a third less time), the
   function bench at a longest step of 2 ns and trtol 20 (its worst step error moved by 3e-6 LSB, half the time),
   and the model bench runs its code table beside the operating-point and admittance decks, which it does not
   depend on, so one model run takes about half as long. A model run at tt took 66 s to 75 s against 120 s, with the
   same figures. The glitch bench was left at its 0.2 ns step, since 1 ns raised its figures by 5 % to 8 %, and a
   transient in place of the fullscale bench's second operating point stopped with too small a time step.
   The whole of .ci/run on a fresh clone of commit f36f30a then took 1772 s (spec check 1208 s, faults 400 s),
   28 s inside the 30 minutes, with SIGNOFF PASS on every configuration.
   A last run on a fresh clone of commit c638e5c, with the same circuit and benches, took 2088 s, its spec check's
   runs adding up to 11190 s against 9097 s, so the budget is met only on a fast run and ci_time stays in
   signoff/pending. What is left to rework is the fullscale bench, whose two operating points a run each go
   through gmin stepping, and the glitch bench's 0.2 ns step.
