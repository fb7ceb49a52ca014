Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation and without simulation. The first cut was
reviewed again by reading its netlists and rerunning its benches at the corners, at crossings of the specification's
ranges and over a wider mismatch run (findings 9 to 13). The changes that followed were reviewed once more by a
reviewer who had no part in them (findings 14 to 17), and the Verilog-A model and its bench by another (findings 18
to 26). We keep each finding here with the case that fails, its severity,
what the design does about it and the test or run that covers it. A figure names its run. Findings 1 to 8 quote the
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
     - Kept out of the model, which stays the mirror's equations with two named extra nodes. The remaining error is
       within the row at every corner, and doc/datasheet.rst states what the model leaves out.
     - locked row model_agreement in both ranges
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
