Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation and without simulation. The first cut was
reviewed again by reading its netlists and rerunning its benches at the corners, at crossings of the specification's
ranges and over a wider mismatch run (findings 9 to 13). The changes that followed were reviewed once more by a
reviewer who had no part in them (findings 14 to 17), and the Verilog-A model and its bench by another (findings 18
to 26). The signed-off design was reviewed by reading and rerunning it (findings 27 to 30), the plan of the work
beyond the specification by hand (findings 31 to 36), the changes that carried it out by another reviewer (findings
37 to 45), the drawn array and sink by rerunning them (findings 46 to 53), and the repair of the operating point by
another reviewer (findings 54 to 58), the rework of the drivers for the glitch by another (findings 59 to
63), and the drawing of ibias and vcgen by another (findings 64 to 70). Findings 71 and 72 came from drawing the
drivers and from the CI runs after it, and 73 from reading the datasheet. We keep each finding here with the case
that fails, its severity, what the design does about it and the test or run that covers it. A figure names its
run. Findings 1 to 8 quote the
schematics of the first cut at tt. The later ones say whether a figure comes from the schematic or from the extracted
mirror_core. Everything is judged again by `signoff run signoff/idac.toml` in CI, and whatever is still unmet there
is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Peaking at code 63 exceeds 2 dB when r = R gm1 is near 3 at code 26, because r grows to about 1.5 times its
       code-26 value at code 63 and C_A / C1 is only about 4.3 in the 800 uA range.
     - serious
     - r is set per range through the replica current. The first cut had MRO 8 um / 0.5 um with I_MRO 7 Iu in the 800
       uA range and 5 Iu in the 200 uA range. Since findings 11 and 15, MRO is 2 um / 0.5 um, MT 20 um / 0.5 um, and
       the 200 uA range takes 7 Iu, because it peaks more than the 800 uA range at the same r (doc/failures.rst).
       Worst peaking 0.60 dB at ff_hot, code 63, 800 uA range (CI run of .ci/run on a fresh clone of commit 3bd7e60,
       extracted core); 0.55 dB at the crossing ss_high_hot (doc/crossings.rst).
     - locked row peaking at every corner on the extracted core; own stretch row ratio_r (ratio bench, codes 1, 26
       and 63)
   * - 2
     - The two-pole equation leaves out the source node of the diode-side cascode, which sits inside the loop through
       MT and M1 and can add 0.5 dB to 1.5 dB of peaking.
     - serious
     - Cascodes M3 and M4 first at L = 0.5 um, now 0.75 um for compliance (finding 10). r was chosen on the whole
       circuit's ac bench, never from the equation. The pole is near 980 MHz at tt (0.38 pF against 2.3 mS), and the
       model carries that node, read from the DAC like the others. Without it the model was 17.6 % slow at tt in the
       800 uA range (doc/failures.rst).
     - locked rows peaking and model_agreement
   * - 3
     - Gate oxide above the 3.3 V rating at ff_cold (3.6 V) on the drivers, the receivers of d0..d5 and range, and on
       every off array switch if its gate went to 0 V.
     - serious
     - Switch gates swing between vdd and vlow (about vdd - 1.45 V). The pins reach the logic through clamps (a PMOS
       pass device with its gate on a bias near vlow, and an NMOS pass device with its gate on vlow for the low
       domain), with L of at least 0.5 um (PMOS) and 0.6 um (NMOS) where a gate or channel sees more than 2 V.
     - own row oxide at ff_cold: 2.82 V worst, gate to drain of vcgen's steering device MSB, whose gate now swings
       from vss (finding 15) (CI run of .ci/run on a fresh clone of commit 3bd7e60, extracted core); at most 2.84 V at
       the crossings (doc/crossings.rst)
   * - 4
     - The formula for r misses the slope factor n, so an MT sized from it lands 30 % low.
     - moderate
     - MT (now 20 um / 0.5 um, own n-well on node A) and MRO were sized on the whole circuit's ac bench. The ratio
       bench prints r from the operating point of M1 and MT, found by their connections, so it also reads the
       extracted core.
     - own row ratio_r at every corner in CI
   * - 5
     - The MRO current flows through MRD, so MRD runs at the wrong current and r is 14 % low, and moves again with
       the range.
     - moderate
     - vcgen feeds nr with I_g + I_MRO and steers 2 Iu between nr and nro with the range, so MRD carries exactly 9
       Iu in both ranges (finding 15 for the steering pair's drive).
     - own stretch row replica_offset (vcloop bench): nr sits 0.50 mV to 1.61 mV below node A at code 26 over the five
       corners (CI run of .ci/run on a fresh clone of commit 3bd7e60, extracted core).
   * - 6
     - A range change while running collapses node A: the gate charge of units 2 to 4 lands on vcp and turns every
       cascode off, while the sink units turn on at once.
     - moderate
     - MIM decaps, first 20 pF on vcp and 30 pF on vcs, now 30 pF and 45 pF after the cascodes and the sink bias
       changed (finding 10), with 12 Iu in each replica so they also settle quickly at start-up. Recovery 375 ns (200
       uA range) and 436 ns (800 uA range) at tt (CI run of .ci/run on a fresh clone of commit 3bd7e60, extracted
       core).
     - own row range_recovery (rangestep bench, reported, no limit); the step sizes are printed by the same bench
   * - 7
     - C_A differs between ranges, and a model that takes C_A from mirror_core alone comes out 9 % to 12 % fast.
     - moderate
     - r is set per range (finding 1). The model bench takes C1 and C_A at their nodes in the whole DAC of each range,
       with the extracted core, the switch drains and the wire loads: C_A is 1.64 pF in the 200 uA range and 1.51 pF
       in the 800 uA range at tt (`signoff sim signoff/idac.toml model --corner tt`).
     - locked row model_agreement in both ranges
   * - 8
     - The CI time budget rested on a cost per run that the plan never gave; 64 separate operating points per sample
       could need over 1000 runs.
     - moderate
     - linearity is one .dc sweep of a decoded code voltage. Each bench was timed at tt (README), and the drivers
       were made latch-free so that a code step does not fall back to gmin stepping.
     - bench times and the CI time in the README
   * - 9
     - Full scale over mismatch misses 3 %: worst -3.86 % at ff_cold in CI, sigma 1.18 % (200 uA) and 0.97 %
       (800 uA) at tt. The kit draws one length error for each instance, and M1 and each output unit were one
       20-finger instance.
     - serious
     - M1, the output units and MRD are 51 equal unit instances named by their place in the common-centroid array
       (tools/gen_mirror_core.py), drawn as that array in layout/mirror_core.tcl. Worst error 1.61 % (ff_hot,
       200 uA range, sample 24), sigma 0.31 % to 0.44 % over 30 samples at each corner, no sample outside ±3 %
       (CI run of .ci/run on a fresh clone of commit 3bd7e60, extracted core).
     - locked row full_scale at five corners over 30 samples; own stretch row full_scale_sigma (at most 0.7 %)
   * - 10
     - Compliance drift 1.19 % at ff, 3.6 V, 125 C, a point no locked corner reached.
     - serious
     - Fifth locked corner ff_hot. Sink bottom moved to Vdsat + 0.1 V (Rs 8.6 kohm), cascodes M3 and M4A..M4D at 120
       um / 0.75 um, decaps grown to keep range steps under 40 mV (doc/failures.rst, compliance at ff_hot). 0.49 % at
       ff_hot in both ranges (CI run of .ci/run on a fresh clone of commit 3bd7e60, extracted core); at most 0.34 % at
       the six crossings (doc/crossings.rst).
     - locked row compliance at ff_hot
   * - 11
     - Code 1 gets only 1.37 times the bandwidth of the mirror with MT shorted because r spans 1.63 to 3.25 over the
       codes; lowest bandwidth 142 MHz at ff, 2.7 V, 125 C before extraction.
     - moderate
     - MT and MRO at about 0.6 V overdrive narrow the spread of r; the 200 uA range takes the larger MRO current
       (doc/failures.rst). Lowest code-1 bandwidth 197.8 MHz (200 uA range) and 209.4 MHz (800 uA range), both at
       ff_hot (CI run of .ci/run on a fresh clone of commit 3bd7e60, extracted core); 197.6 MHz and 204.2 MHz at the crossing
       ff_low_hot (doc/crossings.rst); r from 2.03 (code 1) to 3.55 (code 63) in the 800 uA range at tt.
     - locked rows bandwidth_high, bandwidth_low and peaking on the extracted core; own stretch row ratio_r at codes
       1, 26 and 63 (ratio command bench, which finds M1 and MT in the extracted netlist too); `make crossings`
       (doc/crossings.rst)
   * - 12
     - Every bench set rshunt=1e12 because 3 of 240 fullscale mismatch runs at ss_cold found no operating point.
     - moderate
     - No node is weakly defined (1 Tohm against 100 Tohm moves no node by more than 5.3 uV). The first Newton
       iteration from zero diverges into NaN for a few samples and ngspice starts every fallback from it. The fixture
       sets noopiter in place of the shunt, and fullscale solves each code from its own operating point.
     - fullscale at every corner over 30 samples in CI, with no shunt
   * - 13
     - A full-scale rising step dips below code 0 and overshoots; no row limits it.
     - minor
     - Printed at every corner. The dip is the on switches' gate edge coupled into node A, the overshoot the
       compensation zero (doc/failures.rst). Dip 4.1 % to 11.9 % and overshoot 10.0 % to 28.5 % of the step over the
       five corners (CI run of .ci/run on a fresh clone of commit 3bd7e60, extracted core).
     - own stretch rows step_dip and step_overshoot (settle bench)
   * - 14
     - The kit's KLayout deck misses the space between two wide lines (M1.e, Mn.e): on a small test GDS with a
       wide-to-wide and a wide-to-narrow pair on Metal1 (0.20 um) and Metal2 (0.23 um), only the two wide-to-narrow
       pairs were reported. Its LU.b check also passes an N+ area whose near edge is close to a tie and whose far
       corner is not.
     - moderate
     - tools/layout_rules.py measures both rules on the drawn GDS itself, with tests on GDS files of their own.
       mirror_core: 1.24 um to the farthest tie, no wide-line space violation.
     - own rows latchup_distance and wide_space in signoff/mirror_core.toml
   * - 15
     - The range steering pair in vcgen no longer turned off. Its NMOS devices had their gates at vdd or vlow, and
       with MRO at 0.6 V overdrive their common source s3 sits near nro (0.70 V at ss_hot), so the off side, with
       its gate at vlow, still conducted: 2.43 uA of the 6.35 uA steered current at ss_hot in the 200 uA range, which
       left I_MRO at 6.2 Iu instead of 7 Iu and r(low) / r(high) at 1.125 instead of 1.18. Found by the review of
       the changes.
     - moderate
     - The pair is driven from rl and rlb (vss to vlow), so the off gate sits at 0 V, below s3 at every corner. The
       off side then carries under 1 pA at ss_hot, ss_cold, tt, ff_hot and at the crossings ff_low_hot and
       ss_hot_fast_passives, and the on side 6.22 uA to 6.36 uA (vcloop bench on those corners, schematic).
     - own row steer_leak (vcloop bench, at most 0.06 uA) at every corner
   * - 16
     - The overshoot of the full-scale rising step grew with the changes: 20.2 % (800 uA) and 19.0 % (200 uA) at tt
       on the extracted core, 27.6 % and 24.7 % at ss_cold. With the cascodes back at 80 um / 0.5 um it is 16.9 % and
       12.3 % at tt, so the 0.75 um cascodes add 2 to 5 points. The small-signal peaking stays under 0.4 dB, so the
       ac rows do not bound it. Found by the review of the changes.
     - minor
     - Kept. The 0.75 um cascodes bring compliance at ff_hot from 0.85 % to 0.48 %, a margin on a locked row, while
       no row limits the overshoot and settling stays within 14 ns. The cause is in doc/failures.rst.
     - own stretch rows step_overshoot and step_dip at every corner
   * - 17
     - The documents lagged the changes: a failure note that the fixture cites was missing, and rows 1, 2 and 4 to 6
       of this table still gave the first cut's sizes. Found by the review of the changes.
     - minor
     - Both documents were brought up to date with the changes.
     - this table and doc/failures.rst
   * - 18
     - The planted fault mt_four_times_long moved no figure of the model in CI. Its row is the transistors' peaking,
       so signoff never ran the model bench under it, and no row judged a figure of the model other than its
       bandwidth error. Applied to a copy, the fault took the model's Q from 0.59 and 0.66 to 1.32 and 1.49 and its
       peaking from 0 dB to 8.8 and 10.7 dB at ff_cold, while model_agreement stayed met (+2.9 % and +9.4 %).
     - serious
     - A project row model_peaking holds the model's peaking to the specification's 2 dB, and a second fault entry,
       mt_four_times_long_model, applies the same patch, rebuilds the model and must fail it. In the CI run of .ci/run
       on a fresh clone of commit 3bd7e60 the model bench under the fault gave at tt Q 1.32 and 1.48 (normal 0.59
       and 0.66), f0 139 MHz and 132 MHz (normal 332 MHz and 317 MHz) and model peaking 8.9 dB and 10.8 dB (normal
       0 dB), for the 200 uA and 800 uA ranges, and the row caught it at every corner, at worst 11.14 dB (ff_hot).
     - fault mt_four_times_long_model on row model_peaking; mt_four_times_long on row peaking
   * - 19
     - The model was 4 % to 12 % fast in the 800 uA range because the gate node cgh of the three switched output
       cascodes reached vcp only through MSP (0.31 mS at ff_hot, 0.58 mS at tt), so above about 55 MHz cgh followed
       the cascodes' sources. Holding cgh raised the transistors' bandwidth at code 32 by 1.6 % to 6.9 % over the
       five corners.
     - moderate
     - MSP went from 4 um to 10 um, as wide as a finger of MT, which recovers 4.0 % of the 4.9 % at tt (309.4 MHz to
       321.8 MHz). The model's worst error fell from +14.1 % to +10.0 % at ff_hot (doc/failures.rst).
     - locked row model_agreement; bandwidth rows; mirror_core's own configuration (DRC, LVS, ratio)
   * - 20
     - Holding the neighbours of each node drops the couplings between them: M1's Cgd and transcapacitance between
       g1 and x1, M3's between x1 and node A, and MT's well junction between node A and g1. With the measured
       couplings the 200 uA range's error moved from -3.9 % to -5.1 % to about +1 %.
     - moderate
     - At first kept out of the model. Since finding 27 the six transcapacitances between node A, M1's gate and
       M1's drain are read from the same held-node run and are in the model.
     - locked row model_agreement and the rows at codes 1, 16, 48 and 63, both ranges
   * - 21
     - A model parameter with a wrong name only draws a warning from ngspice, which then runs the module's default
       silently (ca_high for ca_hi gave 336.0 MHz against 329.1 MHz).
     - moderate
     - The bench fails on "unrecognized parameter" and "model issue" in any log, and a test checks that every
       parameter that the bench writes is declared in the module.
     - tests/test_model.py (unknown parameter, every parameter declared)
   * - 22
     - The model's tests missed a factor of 2 on C_x, N = 2 in the 800 uA range and the 200 uA range reading
       the 800 uA range's C_A.
     - moderate
     - The compiled model is compared in both ranges, with unlike parameter sets, with the magnitude and phase of its
       node equations at four frequencies, and with its DC table entry and low-frequency gain N.
     - tests/test_model.py (compiled model against its node equations)
   * - 23
     - The stated reason for 10 MHz was false: C_A moved 7.9 % between 2.9 MHz and 29 MHz with vcp free, and the
       model's bandwidth moved 17 % to 29 % over the span.
     - minor
     - vcp is held too, and every capacitance is read at 10 MHz and 30 MHz and must agree within 2 %.
     - model bench at every corner
   * - 24
     - No row judged the model's code table: a table scaled by 2 would have passed.
     - minor
     - Project row model_table holds the model's DC output at code 32 within 0.3 uA (0.1 LSB of the 200 uA range) of
       the transistors'.
     - own row model_table at every corner
   * - 25
     - The reference pin sat at viref + riref iref_cal, not at viref as its comment said, and nothing said that the
       model's response does not follow iref.
     - minor
     - The pin now carries iref_cal at viref, and the model's header says that only its DC output follows iref.
     - tests/test_model.py (DC output against the pin's current)
   * - 26
     - model_f0_mhz, model_q and model_zero_mhz are the plain two-pole figures, not those of the model with its
       extra nodes, and README.md and findings 2 and 7 of this table still called the model pending.
     - minor
     - The figures are printed as two_pole_f0_mhz, two_pole_q and two_pole_zero_mhz, and the documents name the
       model as built.
     - this table, README.md
   * - 27
     - The model was linear about code 32, so its bandwidth was the same at every code while the transistors' rose
       1.4 times from code 1 to code 63. At code 1 it was 21 % to 39 % fast (ff_hot, 800 uA range: 291.5 MHz
       against 209.4 MHz).
     - serious
     - The model bench takes its parameters at codes 1, 32 and 63 in each range from one operating run and one
       held-node run of the whole DAC. R, the capacitances, the transcapacitances and the output path's delay follow
       the code on a parabola. M1 with the output units, M1's drain, the cascode and its drain follow cubic Hermite
       laws in the node voltages through the three operating points, so that a code step moves no output current
       by itself, and the DC table stays exact at every code. On the model branch (commit 852d133, mirror_core
       extracted) the error was -6.6 % to +6.3 % over the five corners, both ranges and codes 1, 16, 32, 48 and
       63; code 1 at ff_hot, 800 uA range gave 210.9 MHz against 209.4 MHz (doc/failures.rst).
     - locked row model_agreement; own rows model_agreement_code1, _code16, _code48 and _code63 at every corner
   * - 28
     - layout/mirror_core.tcl took its sizes by parsing tools/gen_mirror_core.py, so a size edited in the schematic
       moved nothing in the layout until LVS failed.
     - moderate
     - Every layout script reads its sizes, and the placement of matched units, from the leaf's netlist in
       build/netlist through layout/netlist.tcl, and the Makefile makes the netlist first. mirror_core's GDS was
       unchanged by the rewrite (strmxor found no difference). On a copy with MRO four times wide, and on one with
       the sink's fingers resized, LVS still matched.
     - LVS of mirror_core, array and sink in their own configurations; the planted array fault moves schematic and
       layout together
   * - 29
     - The spectrum record ran through the model alone, which holds none of the switches' large-signal effects.
     - minor
     - `make spectrum` adds a transistor transient of three settled periods at tt in both ranges and the settle
       bench's full-scale step beside the model's, and says what the model leaves out. At commit 2ffeb6e THD was
       -40.32 dBc and -40.30 dBc on the transistors against -40.24 dBc and -40.21 dBc through the model.
     - doc/spectrum.rst
   * - 30
     - The oxide row ran at ff_cold alone, while the largest gate voltage found was at 3.6 V and 125 C.
     - minor
     - The oxide row runs at ff_cold and ff_hot. On the thermometer drivers (working tree of commit 4571394,
       schematic drivers) the largest gate voltage was 2.96 V at ff_hot, on vcgen's range steering device.
     - own row oxide at ff_cold and ff_hot
   * - 31
     - Power-down as first planned turns off the vlow generator that its own controls need.
     - serious
     - A keep-alive bias of at most 1 uA holds pass_bias and vlow with en low. Not built yet: power-down follows
       the drawing of every leaf, and signoff/pending lists it.
     - pd_supply and the oxide bench's power-down interval, once power-down is built
   * - 32
     - In the 800 uA range power-down would leave output units 2 to 4 conducting.
     - serious
     - rh forced low, vc at vss and node A held between 0.3 V and 3.3 V in power-down. Not built yet (signoff/pending).
     - pd_output and pd_supply at code 63, once power-down is built
   * - 33
     - Drawn finger by finger, the leaves would extract about 1,840 devices and take CI past 30 minutes.
     - serious
     - Device budgets a leaf. The drawn array extracts 167 devices (142 units, one shorted spare, 24 cascodes and
       switches; the ring is diffusion and poly that form no transistor), the sink 41 (six 140 um fingers a unit's
       bottom, two-finger cascodes, one-finger bias copy). A linearity run at tt took 53.9 s with mirror_core alone
       extracted and 100.7 s with the array too, so the bench became a staircase transient of 62 s
       (doc/failures.rst). The drivers' schematic holds 132 devices, every finger and plate counted, against their
       budget of 140.
       With three leaves drawn and the operating point at -40 C repaired, .ci/run took 1648 s (fresh clone of
       commit 832568a, 8 cores), and linearity is 42 % of the spec check. With the drivers reworked and the glitch
       bench's skew case it took 1973 s (commit a7f1cb8), over the budget. The linearity staircase and the model's
       code table now run at reltol 1e-3, which moves no level by more than 3e-5 LSB and halves a run (commit
       ffaa5fc). ibias extracts 59 devices (budget 60), vcgen 39 (40) and the drivers 136 (140), so the six drawn
       leaves hold 638 devices. With all six drawn .ci/run took 2224 s on a fresh clone of commit 308a7b2, on a
       machine where every bench ran 30 % to 50 % longer than before. With the linearity staircase and the code
       table at trtol 50, the function bench at a 2 ns longest step and the model bench's code table run beside its
       other decks it took 1772 s on a fresh clone of commit f36f30a, 28 s inside the budget, and 2088 s on
       one of commit c638e5c with the same circuit (signoff/pending, ci_time).
     - CI time and bench times in the README
   * - 34
     - A first glitch row asked for 0.6 of binary at every major transition, where only 31/32 can improve.
     - serious
     - The binary array's figures were measured first on the same bench at the five corners (working tree of commit
       13d62f5, schematic array): worst 50.80 LSB ns at 31/32 and 20.96 LSB ns at 15/16 and 47/48, both at ss_cold,
       800 uA range (table below). glitch_carry is at most 35.56 LSB ns (0.7 of 50.80) and glitch_minor at most
       23.05 LSB ns (1.1 of 20.96). Four attempts at the decoder are in doc/failures.rst.
     - own rows glitch_carry and glitch_minor at every corner, both ranges
   * - 35
     - Matched groups sat in different leaves, and extraction without gradients cannot tell a common-centroid array
       from a badly placed one.
     - moderate
     - The reference diode is one group of the array's common-centroid grid and the sink's bias copy sits in the
       middle of the sink's row. tools/layout_rules.py finds each group on the GDS by its drain-net label and
       prints its centroid's offset, limited to a tenth of the row pitch (0.26 um) in the array and of the column
       pitch (0.62 um) in the sink. The planted fault array_unit_at_edge (a t1 unit moved to the ring) gives 0.847
       um. Source lines are sized for at most 1 mV of drop, the calculation beside each line. ibias interleaves its
       NMOS copies of vbn in one row and its PMOS copies of vbp in another, with dummies at the ends and the MIM
       decoupling beside the rows, and vcgen draws its replica units as one interleaved row and its input pair
       ABBA. Both configurations limit the centroids of those groups.
     - centroid rows and unit ratio rows in signoff/array.toml and signoff/sink.toml, centroid rows in
       signoff/ibias.toml and signoff/vcgen.toml; fault array_unit_at_edge
   * - 36
     - Compared only at codes 1, 32 and 63, where the interpolation is exact by construction, the model's
       interpolation between them went unjudged.
     - moderate
     - Rows at codes 16 and 48 as well. On commit 852d133: -6.4 % to +2.1 % at code 16, -5.4 % to +5.2 % at code 48.
     - own rows model_agreement_code16 and _code48

   * - 37
     - t3 = d4 and d5 pulses on at 31/32 in both directions, because the pin clamp's rising edge leads its falling
       edge (0.68 ns and 0.88 ns at ss_cold). On 32 to 31 son_t3 reaches 2.68 V of 2.70 V for about 2 ns, so
       down_31_32 is 26.09 LSB ns against 17.18 going up (ss_cold, 800 uA range, commit 7f1ca60, three leaves
       extracted). Skew between the d4 and d5 pins would widen it.
     - moderate
     - Repaired with finding 47. The pin clamps fall as fast as they rise, and at 31/32 with aligned edges son_t3
       moves by less than 90 mV at every corner (a copy of the glitch deck with ibias, the drivers and the array
       alone and node A held at vdd - 0.93 V, commit 2ffed6e). The glitch bench steps 31/32 with d5 0.5 ns early and
       late.
     - own row glitch_carry with the skew case at every corner
   * - 38
     - The drivers' schematic holds 144 MOS devices (190 fingers) against the 140 that the drawn leaf may extract,
       before any layout.
     - moderate
     - The reworked drivers hold 127 instances, 132 devices with every finger and plate counted: the vlow follower
       in four wide fingers, its MIM in three plates, one inverter fewer in each receiver and no dead PMOS in the
       NANDs with a tied input.
     - device count of the extracted drivers once drawn (signoff/pending, drawn_drivers)
   * - 39
     - The README's bench times and CI time still came from commit 5e030be with mirror_core alone extracted, and
       called linearity a .dc sweep.
     - moderate
     - The README's bench table and CI time come from runs with the array and the sink drawn, and the linearity row
       names the staircase.
     - README, bench table and CI time
   * - 40
     - doc/datasheet.rst called the array binary-weighted, said only mirror_core was drawn and had no word on the
       glitch rows.
     - moderate
     - The datasheet describes the segment, the glitch rows, the model that follows the code and the three drawn
       leaves, with its table from the CI run.
     - doc/datasheet.rst
   * - 41
     - The array's vss bar was sized at typical sheet resistance (Metal2 0.088 ohm/sq). At the kit's high corner
       (0.103, Metal1 0.135) the far unit sat 1.05 mV above the near one.
     - minor
     - layout/array.tcl reads the highest sheet resistance of Magic's extraction styles, as sink.tcl uses: the bar is
       4.46 um wide. DRC, LVS and every row of signoff/array.toml pass.
     - the script's drop figures in its log; signoff/array.toml
   * - 42
     - No row checks that the ring holds only dummies: a mirrored pair of t1 units moved into the ring keeps every
       centroid and passes. The planted fault is caught by its centroid shift, not by its edge placement.
     - minor
     - Not repaired yet (signoff/pending, ring_check). An assertion in the generator would turn the planted fault
       into a build failure, so the check belongs in tools/layout_rules.py with a second planted fault.
     - a neighbour check in layout_rules.py, once built
   * - 43
     - The glitch post script's worst-of-two was tested with spikes on the up edges only.
     - minor
     - tests/test_cli.py also puts unequal spikes on the up and down edges at 31/32 in both orders and the minor
       spike on a down edge.
     - tests/test_cli.py
   * - 44
     - A comment in tools/gen_drivers.py said every gate switches through one pull-up and one series pair, which the
       two NOR paths do not.
     - minor
     - The comment names the NOR paths and the measured lead of their edge, 0.03 ns at tt and 0.05 ns at ss_cold.
     - none beyond the glitch rows
   * - 45
     - Some figures in doc/failures.rst named no run.
     - minor
     - The vcloop and linearity entries name their commits and netlists.
     - doc/failures.rst
   * - 46
     - The whole DAC's operating point is ill-conditioned at -40 C. At 3.3 V and -40 C the fullscale deck found no
       operating point at tt or ss (both ranges, 8 min 42 s, main at be76a5f), and at 2.7 V and -40 C every point
       needed ngspice's transient fallback, which made the ss_cold runs 10 to 20 times slower, the CI take 64
       minutes and the fault mro_four_times_wide err at ss_cold.
     - serious
     - The vcn bias in ibias was a loop (vcn gated the master feed's cascode Mnpc, and a copy of the master fed vcn)
       with a zero-current state that only Mst could leave, and Mst was off at -40 C. The vcn stack is now fed from
       vbn by its own uncascoded unit (Mnv, Mpv and Mpv2) and Mst is gone, so vcn has one state. The bisection and its
       figures are in doc/failures.rst (Operating point at -40 C). The fixture keeps `.option noopiter`, because with
       ngspice's defaults the first Newton run from zero leaves no later method able to converge at tt and ss at
       -40 C, while a lower pivtol or the KLU solver converges, so that part is the sparse solver's pivoting at zero
       bias (signoff/pending, newton_from_zero_cold).
     - own row full_scale_cold_nominal (0.156 % worst, 20 s for four runs, commit 8e27855); signoff's fallback notes
       in the CI log (none in the run at commit 832568a, whose .ci/run took 1648 s against 3853 s before, with the
       spec check of idac at 1060 s against 2444 s and the fault mro_four_times_wide caught); the CI time in the README
   * - 47
     - The glitch that the segment leaves is the overlap of the cells: at ss_cold each major transition gives a dip of
       2 to 4 LSB and then a spike of 7 to 16 LSB, because the incoming cell conducts before the outgoing one stops.
     - moderate
     - The drivers were reworked (doc/failures.rst, "Cells that did not change together"). The pin clamps sit in
       wells of their own, the on paths take the pin's level and the off paths its inverse, every stage scales with
       its cell's load, the off path's gates rise at full strength and vdd - vlow holds 1.48 V over temperature at
       2.7 V. The worst aligned figures fell from 26.46 to 7.05 LSB ns at 31/32 and from 21.31 to 7.42 LSB ns at
       15/16 and 47/48, and the skew case from 39.65 to 27.69 LSB ns (the CI run at commit a7f1cb8, tables below).
     - own rows glitch_carry (skew case included), glitch_carry_half and glitch_minor_half at every corner
   * - 48
     - The MIM decoupling (about 80,000 um2) is larger than the three drawn leaves together, and the macro's area has
       never been measured.
     - moderate
     - Not built yet. The decaps go over the devices that need no fine matching, each MIM within 5625 um2, and the
       assembled macro is measured (signoff/pending, macro_area).
     - the macro's area in the README, once assembled
   * - 49
     - No row or record judged the nominal 3.3 V away from 27 C, where finding 46 was found.
     - moderate
     - tools/crossings.toml adds tt and ss at 3.3 V, at -40 C and at 125 C. All ten crossings met every row with no
       transient fallback in any run log (`make crossings` at commit 8e27855, array, sink and mirror_core extracted).
       The new ones are the worst on no row (196.1 MHz, 0.77 dB, 10.7 ns, 0.32 %).
     - `make crossings` (doc/crossings.rst names its run)
   * - 50
     - A common-gate device between the summing node and node A would not remove the glitch, since gate-drain
       feedthrough is only about 0.25 LSB ns net and the rest is cell current.
     - serious
     - No such device is built. The step aligns the cells' edges (finding 47). With the edges aligned the net charge
       of a transition is -1.8 to -4.7 LSB ns going up and -1.0 to +4.4 LSB ns going down, most of it the output's
       own delay (the CI run at commit a7f1cb8, tables below).
     - glitch rows with the skew case
   * - 51
     - With a device between the summing node and node A, the ac bench at isum would miss the summing node's pole.
     - serious
     - Holds as a condition. No such device exists, and if one is added, isum moves to the summing node.
     - ac bench and model rows, if the device is built
   * - 52
     - A fallback row at the five corners would never see finding 46's case at 3.3 V and -40 C, and the fixture's
       noopiter could hide a repair that still stalls with default options.
     - serious
     - The row full_scale_cold_nominal runs the fullscale bench at tt and ss_cold with vdd = 3.3 and temp = -40 in
       CI. The fixture drops itl2. It keeps noopiter, since the part of the failure left after the repair goes away
       with pivtol lowered to 1e-20 or with KLU, and fails the same way with a resistor or a nodeset at the
       reference pin, so it lies in the solver's pivoting at zero bias and not in the circuit.
       tests/cases/newton_from_zero_cold.toml keeps that case with ngspice's defaults.
     - that row in CI and signoff's fallback notes in the CI log; signoff/pending, newton_from_zero_cold
   * - 53
     - A supply ramp with en low would leave vlow near vdd for about 30 us, with 3.6 V across low-domain gates.
     - serious
     - Not built yet. The keep-alive's start-up path turns on the vlow generator or a pull-down of at least 50 uA
       (signoff/pending, power_down).
     - oxide bench with supply ramps and en low, once power-down is built
   * - 54
     - With ngspice's default options the operating point at 3.3 V and -40 C still fails after the repair: at tt,
       code 0, both ranges, gmin stepping, source stepping and the transient operating point all fail, 5.5 to 5.8
       minutes a run (reviewer's copy of the fullscale bench without noopiter, commit 8e27855). The new row passes
       only because the fixture keeps noopiter.
     - serious
     - Kept open in signoff/pending (newton_from_zero_cold). The same point converges by gmin stepping with pivtol
       lowered to 1e-20, with pivrel raised to 0.1 or with KLU, and still fails with a bleed or nodeset at the pin or
       with vbn or vcn held by a source, so the cause is the sparse solver's pivoting of the zero-bias matrix and not
       a state of the circuit (doc/failures.rst, Operating point at -40 C). The fixture keeps noopiter, which
       changes no factorization, and the datasheet tells users to do the same at -40 C.
     - tests/cases/newton_from_zero_cold.toml (no operating point with the defaults, 4 min 54 s, commit 0fd5e19);
       full_scale_cold_nominal in CI
   * - 55
     - The fixture's first comment on noopiter cited a record and a pending row that did not exist yet, and blamed a
       2500 V first step at the reference pin. A 20 Mohm bleed at the pin, which holds it near 0.7 V, changes
       nothing, and the clamp diode starts near its critical voltage anyway.
     - moderate
     - The comment now says what was measured (the pivot threshold), and the record and pending row exist (commit
       0fd5e19). The settling runs: iref held by a source converges; 100 kohm, 1 Mohm or 20 Mohm at the pin, a
       nodeset on it, vbn held and vcn held do not.
     - doc/failures.rst, Operating point at -40 C
   * - 56
     - vcgen's vcn-biased cascodes MC2 and MC3 run in triode at 2.7 V: at ss, -40 C, MC2 has 38 mV of Vds and MN3
       leaves saturation, carrying 1.4 % less than its 6.355 uA; MC3 is in triode at 2.7 V at every temperature at
       ss and ff. nro and s3 set those levels, not vcn, so this predates the repair. About 0.2 % on r (hand).
     - minor
     - Repaired in part with the drawing of vcgen. Dropping MC3 alone left MN3 2.7 % low, and no lower level for MC2
       exists, so the steering pair became MN3's cascode with the on side's gate at vcn through a level shifter, and
       MC2 is 20 um wide. MN3 a unit against MN1 went from -3.54 % to -0.29 % at ss_cold in the 200 uA range
       (doc/failures.rst). What remains comes from nro's level (signoff/pending, vcgen_cascode_headroom).
     - benches/vcgen_share.sp on the schematic vcgen, outside CI (it reads devices by name)
   * - 57
     - Start-up overshoots a long way and no row watches it: at ss_cold the output peaks 1343 uA and 2226 uA above
       its settled code-32 current in the 200 uA and 800 uA ranges, and dips 1114 uA and 1418 uA below it during
       the ramp. Before the repair the peaks were 2018 uA and 1714 uA and the dips the same (startup bench at
       ss_cold, commits 0fd5e19 and be76a5f).
     - minor
     - Stretch rows startup_peak and startup_dip print both at every corner. The specification limits only the time
       to settle (2.51 us at ss_cold against 10 us).
     - startup bench; tests/test_cli.py
   * - 58
     - After the repair the pending rows ci_time, model_table_ss_cold and mro_four_times_wide, the failure records
       and the README's times were stale.
     - minor
     - model_table_ss_cold and the fault's row left signoff/pending and the record is written. ci_time left too,
       once the CI run at commit 832568a took 1648 s.
     - the CI run named in the README
   * - 59
     - With the clamp's well at high_in a low pin no longer turns the clamp off, so the receivers' keepers, which held
       high_in at vlow, fed current through the clamps into the pins: 29.9 uA into d5 and 64.2 uA into all six at
       ff_cold, 38.4 uA at ss_cold, and vlow moved with the code by 74 mV at ff_hot (operating points at codes 0 and
       63 on commit 2ffed6e).
     - moderate
     - The keepers are gone. A weak follower (MNfloor, gate at vlow) holds a low high_in a threshold below vlow, where
       the clamp is off. Without it high_in leaked to 0 V and the oxide bench found 3.6 V across MPin3 at ff_cold. A
       low pin now sources at most 8.3 nA and vlow does not move with the code (commit c9f70ae, doc/failures.rst).
     - own row oxide at every corner; the pins' current in the datasheet
   * - 60
     - The drivers balance a rising pin against a falling one for the bench's 0.5 ns edges only. The receivers switch
       high in the pin's swing, so a falling pin is seen 0.3 to 0.4 of the edge time before a rising one, and the
       off path's extra stage makes up a fixed time. With 1 ns edges the worst 15/16 or 47/48 figure is 10.89 LSB ns
       and the skew case 36.65 LSB ns at ff_cold, and with 2 ns edges 31/32 reaches 37.84 LSB ns (the glitch bench's
       sources with longer edges through the same 50 ohm, commit 2ffed6e). The old drivers gave 43.85 LSB ns there.
     - moderate
     - The datasheet gives 0.5 ns as the longest code edge for which the glitch rows hold. A receiver whose rising
       and falling decisions see the same threshold is not built (signoff/pending, input_edges).
     - glitch rows at the bench's 0.5 ns edges
   * - 61
     - rlb came from range_low directly, whose top the weak pull-up finishes, so at ss_cold a range change left rl
       and rlb both low for 5 ns and vcgen's steering node s3 fell to 11 mV (commit 2ffed6e).
     - minor
     - The second low-domain inverter is back, so rlb again comes from a buffered node (commit c9f70ae).
     - range_recovery, 373 ns to 434 ns at tt on commit c9f70ae
   * - 62
     - With vdd - vlow held at 1.48 V, vlow is 1.17 V to 1.22 V at 2.7 V, and vcgen's 1.5 um range switches pushed MC3
       and MN3 into triode at ss_hot: the steered current varied with the code through vlow, replica_offset went to
       3.07 mV and 4.03 mV and r at code 26 rose 2.6 % in the 200 uA range (commit 2ffed6e).
     - minor
     - MSA and MSB were made 4 um wide, and replica_offset came back to -1.64 mV to +1.48 mV over the five corners
       (vcloop bench, commit c9f70ae). With vcgen drawn they are MN3's cascode, 8 um by 1 um, gated at vcn
       (finding 56).
     - replica_offset and ratio_r (stretch rows)
   * - 63
     - rhb drove nothing but its wire-load capacitor.
     - minor
     - Its inverter and the port are gone. With the held stack nodes of t1 and t3 and without the dead PMOS of the
       tied NANDs (doc/failures.rst) the drivers held 127 instances, 132 devices with every finger and plate
       counted. Drawn, with MPsink and the widest clamps in more fingers for LU.a, they extract 136.
     - extracted device count in the README's leaf table
   * - 64
     - vcgen's ota_offset row ran at tt, ss_hot and ff_cold with nro held at vdd - 2.0 V, so it missed the worst
       case. In the whole DAC at code 26, vc - nro was -3.15 mV (200 uA) and -3.40 mV (800 uA) at ff_hot, where nro
       sits at 1.85 V and 1.95 V, and +2.45 mV at ss_cold with nro at 0.50 V (vcloop deck with an added print, commit
       179fb59). The loads of the OTA see n1 at 0.87 V against vc at 1.9 V. Two notes of the schematic were wrong.
     - moderate
     - The row now runs at all five corners in both ranges with nr, nro and the range's rl and rlb driven at the
       levels that the whole DAC's operating point gives at code 26. The input pair is 20 um by 2 um and the loads 8 um
       by 8 um, which halves the gds behind the offset: -1.60 mV and -1.72 mV at ff_hot, +1.25 mV at ss_cold, sigma
       0.99 mV at tt over 300 samples (extracted vcgen, commit f7e7a98). The vc loop's phase margin fell from 82.3 deg
       to 68.0 deg at worst (ff_cold, 800 uA) as the larger load gates bring n1's pole nearer the crossover. The
       planted fault vcgen_pair_abab (pair drawn ABAB) fails pair_centroid_offset at 0.745 um.
     - ota_offset at five corners and ota_offset_sigma in signoff/vcgen.toml; vc_loop_stability; fault
       vcgen_pair_abab
   * - 65
     - ibias's copy_current row compared each copy with units of its own size at the copy's own voltages, so six of
       the eight copies read within 0.0025 % at every corner by construction and no headroom or Vds fault could show.
       Against the cascoded master feed the uncascoded feeds were off by more at ff_cold: the vcn feed +1.14 %, the
       vcp feed +0.94 % and Mpv2 +1.48 % (commit 179fb59). Neither leaf configuration had a planted fault.
     - moderate
     - Each copy is now held to m times its master read in the same operating point: the NMOS feeds against the
       cascoded master feed Mnp, Mnp against a reference unit at the array's density, Mpa1 and Mpa2 against Mpa0
       and Mpv2 against Mpv, with vcp left to its own load. The vcn feed then read +1.139 % at ff_cold, so Mnv now
       hangs below a diode of the cascode's size on pv, which lowers its drain by one Vgs (+0.732 %). A cascode at vcn
       read 0.000 % but would make vcn's feed depend on vcn, the zero-current state that finding 46 removed. The
       vcp feed Mnr is the worst copy, +0.973 % at ff_cold, +0.64 % at ff_hot and +0.35 % at ss_cold (the row through a configuration that adds those
       corners, commit 13c1273), and stays
       uncascoded because vcp sits at 1.06 V at ss_hot. ibias extracts 59 devices. The planted fault
       mpc1_sixth_width (Mpc1 at 16 um) fails the row at -4.66 %.
     - copy_current in signoff/ibias.toml; fault mpc1_sixth_width
   * - 66
     - Drawing ibias and vcgen made a linearity run at tt 21 % to 29 % slower (51 s to 54 s against 42 s at commit
       ffaa5fc, with other jobs on about two of the eight cores), and the README's bench table and ci_time still
       quoted the runs before.
     - moderate
     - Each leaf's linearity and fullscale runs are timed in the README's bench table, and the CI run of this work
       is recorded there.
     - CI time in the README
   * - 67
     - The review table, the README and the layout pictures lagged the merged leaves (finding 56 still said not
       repaired, finding 62 gave the old steering pair, doc/ibias_layout.png was not committed).
     - minor
     - Updated with this work.
     - reading them
   * - 68
     - The MN3-share figures behind finding 56 come from benches/vcgen_share.sp, which is in no configuration and
       reads devices by name, so it runs only on the schematic vcgen.
     - minor
     - Not repaired. The figures are recorded with the deck that gave them (doc/failures.rst, vcgen drawn within 40
       devices).
     - benches/vcgen_share.sp on the schematic, outside CI
   * - 69
     - No bench checks that vcgen's steering pair follows a range change. rangestep reads only iout, and steer_leak
       only the operating point. Driving the extracted vcgen's rl and rlb with rl 1 ns ahead at ss and sf, 2.7 V,
       -40 C, the level shifter flipped in 5.4 ns to 8.6 ns, vcn dipped 17 mV to 28 mV, and at sf it still flipped
       with vlow at 0.95 V.
     - minor
     - Not built. The reviewer's transient above found no fault.
     - none in CI (signoff/pending, steering_follow)
   * - 70
     - The fixture drives the range pin at its full level from t = 0 while vdd ramps from 0 V, so the start-up run
       in the 800 uA range tests the level shifter only with a pin that leads the supply.
     - minor
     - Not changed (signoff/pending, range_pin_ramp).
     - startup in both ranges
   * - 71
     - At ss_hot the drivers' son and soff cross as low as 1.96 V on the schematic and 1.87 V drawn, below the
       2.13 V at which the cells' cascodes stay saturated, so every edge moves the cells' tails. A lower edge of the
       crossing window with the switch's source held where the on switch holds it (3.22 V to 3.25 V at tt) lies
       above every crossing even on the schematic.
     - moderate
     - The drivers' crossing_margin row takes as its lower edge the gate level at which one switch alone still
       carries the cell's current to 1 %, which keeps one switch on. The cascode's level is printed as the stretch
       row cascode_margin (-0.26 V at ss_hot). The glitch rows still hold (signoff/pending, cascode_at_crossing).
     - crossing_margin and cascode_margin in signoff/drivers.toml; glitch rows
   * - 72
     - With the last three leaves drawn the spread over mismatch grew: the worst full-scale error went from 1.17 % to
       1.62 % (ff_hot, 200 uA, sample 15), full_scale_sigma from 0.39 % to 0.46 % and the worst DNL from 0.065 LSB
       to 0.105 LSB (tt, 200 uA, sample 13), between the CI runs of commits a7f1cb8 and f36f30a. The run of commit
       308a7b2, before the benches' time steps changed, gave the same figures to 1e-5 LSB, so the benches are not
       the cause.
     - minor
     - Not traced. Both rows keep a wide margin (3 % and 0.5 LSB). The new mismatch draws are those of ibias's
       wider copy units, vcgen's single replica units and the drivers' extracted fingers.
     - full_scale, full_scale_sigma and dnl over 30 samples in CI
   * - 73
     - The datasheet left unsaid that zero_code is the nominal circuit, that range_recovery's range is the one
       before the change, and the start-up time's supply ramp.
     - minor
     - Each is stated at its row and in the text.
     - doc/datasheet.rst, README, test_datasheet.py

Checked and found to hold by the reviewer of findings 37 to 45: the decoder's outputs for every state of d4 and d5, the same stage
count on every path, the receivers' gate load per unit of width (1.70 to 1.72 on the buffer, 4.0 on the inverse,
for d3, d4 and d5), no hazard at 15/16 and 47/48, oxide in the new stacks (2.96 V at ff_hot), the glitch window and
final value, the staircase's levels against 89 ns to 99 ns after each edge (within 0.008 LSB at tt and ss_cold), the
series injection of the vc loop, the centroid figures and limits, the sink's 84:16 and its drops, and both device
counts.

Checked and found to hold by the reviewer of the operating-point repair (findings 54 to 58), on the schematic at
commit 8e27855 with `--samples 0`: no bias loop with a zero-current state is left in ibias, vcgen, the drivers, the
sink or the reference diode, whose one remaining loop (vcn through Minc, the pin and vbn back to Mnv) is negative;
every operating point at ss and ff, 2.7 V and 3.6 V, -40 C to 125 C converged by gmin stepping; the uncascoded vcn
feed carries 0.36 % to 1.47 % more than the cascoded unit and moves vcn by 7 mV at most; the saturation margins of
the new devices are 505 mV or more, of Minc 86 mV at ff, 125 C and 440 mV at ss_cold, and of the array's cascodes
453 mV; start-up at ss_cold settles in 2.47 us and 2.51 us; full scale at ss_cold is 0.079 % and 0.038 % at 2.7 V;
dropping itl2 is safe, and the new row has the right corners and would have caught the old loop.

Checked and found to hold by the reviewer of the drivers' rework (findings 59 to 63), on the schematic drivers with
the array, the sink and mirror_core extracted, commit 2ffed6e: the clamp's source-well junction is forward biased by
at most 0.39 V on a rising pin (ff_hot), so it conducts nothing to speak of; n-well capacitance, which neither the
models nor the extraction include, added as junction diodes with estimated outlines moved the glitch by less than
0.3 LSB ns; no driver device exceeds 2.79 V of oxide, nor 2.55 V on a 1 us supply ramp; at ss_cold the higher switch
gate of every cell stays at least 0.74 V above its tail node; the glitch rows hold at the sf and fs crossings and
at ss 3.6 V -40 C and ff 2.7 V 125 C (6.42, 6.42 and 26.77 LSB ns at worst); full scale is within 0.52 %, the vc
loop's phase margin is about 88 deg and start-up, supply current and the device count are as stated; the glitch
post's windows, edges, levels and worst-picking are right.

Checked and found to hold by the reviewer of the drawing of ibias and vcgen (findings 64 to 70), on commit 179fb59
with both leaves extracted and `--samples 0`: start-up at ss_cold in the 200 uA range brings rlb to vlow by about
0.4 us and leaves the level shifter in the right state, settling in 2.48 us and 2.52 us; a range change at ss_cold
recovers in 362 ns and 423 ns with vcp and vcs stepping 28 mV and 31 mV; the vc loop's phase margin is 82.9 deg to
84.5 deg at ff_hot, ss_cold and tt; compliance is 0.467 % at ff_hot, full scale 0.197 % and 0.161 % at tt, DNL
0.0018 LSB and INL 0.0100 LSB at tt; the PMOS in vcn's well draws no DC current from vcn; s3 sits 16 mV under nro at
ss_cold; pa1 and pa2 sit within 0.7 mV of pa0; both leaf configurations pass with 58 and 39 devices and every MIM
plate under MIM.g; the replica and copy groups' centroids sit at their rows' centres. Not checked then: the oxide,
ac, peaking, model, glitch, settle and supply rows, the crossings and mismatch runs of the whole DAC.

The binary array's glitch, in LSB ns, from `signoff sim signoff/idac.toml glitch --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0` on the working tree of commit 13d62f5 (mirror_core extracted, the
other leaves from their schematics), worst of both directions:

.. list-table::
   :header-rows: 1

   * - Corner
     - 15/16 and 47/48, 200 uA
     - 31/32, 200 uA
     - 15/16 and 47/48, 800 uA
     - 31/32, 800 uA
   * - tt
     - 12.74
     - 28.52
     - 13.19
     - 28.74
   * - ss_hot
     - 20.56
     - 42.12
     - 20.95
     - 41.90
   * - ss_cold
     - 20.79
     - 50.19
     - 20.96
     - 50.80
   * - ff_cold
     - 10.21
     - 19.21
     - 10.69
     - 20.16
   * - ff_hot
     - 17.63
     - 33.17
     - 18.80
     - 35.54

The same bench with the skew case, in LSB ns, worst of both directions, before the drivers were reworked (commit
0ffff79, `signoff sim signoff/idac.toml glitch --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`) and after
(the CI run at commit a7f1cb8), both with the array, the sink and mirror_core extracted:

.. list-table::
   :header-rows: 1

   * - Corner, range
     - 31/32 aligned
     - 15/16 and 47/48
     - 31/32 with d5 skewed
   * - tt, 800 uA
     - 12.44 to 5.30
     - 12.74 to 5.74
     - 26.15 to 26.89
   * - tt, 200 uA
     - 12.03 to 4.98
     - 12.43 to 5.17
     - 25.67 to 24.68
   * - ss_hot, 800 uA
     - 14.92 to 7.05
     - 15.49 to 7.42
     - 22.39 to 14.78
   * - ss_hot, 200 uA
     - 15.07 to 6.77
     - 15.58 to 7.09
     - 22.45 to 13.75
   * - ss_cold, 800 uA
     - 26.46 to 6.27
     - 21.31 to 6.64
     - 39.65 to 17.15
   * - ss_cold, 200 uA
     - 25.68 to 6.04
     - 20.71 to 6.32
     - 39.10 to 15.93
   * - ff_cold, 800 uA
     - 9.33 to 5.50
     - 10.20 to 5.79
     - 23.55 to 27.69
   * - ff_cold, 200 uA
     - 8.44 to 5.18
     - 9.13 to 5.15
     - 21.62 to 25.43
   * - ff_hot, 800 uA
     - 15.38 to 5.14
     - 15.88 to 5.53
     - 24.04 to 27.41
   * - ff_hot, 200 uA
     - 14.02 to 4.87
     - 14.39 to 4.97
     - 21.81 to 25.07

Net charge of each aligned transition in the 800 uA range, in LSB ns, positive above the final value, before and
after, from the same runs. A clean step has a net of minus its delay going up and plus its delay going down, so
the before figures of 5 to 24 LSB ns going down are the spike of the overlapping cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - 15 to 16
     - 16 to 15
     - 31 to 32
     - 32 to 31
     - 47 to 48
     - 48 to 47
   * - tt
     - -0.80 to -4.26
     - 11.66 to -0.46
     - -1.50 to -3.83
     - 10.90 to -0.05
     - -1.45 to -4.01
     - 10.56 to 1.76
   * - ss_hot
     - -4.46 to -3.20
     - 14.53 to 0.71
     - -6.06 to -1.81
     - 13.59 to 1.52
     - -4.56 to -2.34
     - 13.76 to 4.14
   * - ss_cold
     - 7.37 to -3.98
     - 20.55 to 0.36
     - 6.73 to -3.15
     - 23.65 to 1.39
     - 6.59 to -3.37
     - 19.35 to 3.56
   * - ff_cold
     - -2.76 to -4.59
     - 6.68 to -0.98
     - -3.34 to -4.40
     - 6.19 to -0.80
     - -3.34 to -4.63
     - 5.88 to 0.58
   * - ff_hot
     - -7.57 to -4.40
     - 6.16 to -0.62
     - -8.05 to -3.92
     - 5.20 to -0.37
     - -7.91 to -4.21
     - 5.46 to 1.38
