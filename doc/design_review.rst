Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation and without simulation. We keep each finding
here with the case that fails, its severity, what the design does about it and the test or run that covers it. A
figure names its run. Every figure below comes from the schematics of the first cut at tt; the other corners, the
mismatch samples and the extracted core are judged by `signoff run signoff/idac.toml` in CI, and whatever is still
unmet there is listed in signoff/pending.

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
     - r is set per range through the replica current: MRO 8 um / 0.5 um, I_MRO 7 Iu in the 800 uA range and 5 Iu in
       the 200 uA range. The ac bench gives r = 2.25 and 2.72 at code 26 and at most 0.96 dB of peaking over codes 1,
       32 and 63 in both ranges.
     - locked row peaking at every corner; own row ratio_r (ac bench, code 26);
       `signoff sim signoff/idac.toml ac --corner tt --samples 0`
   * - 2
     - The two-pole equation leaves out the source node of the diode-side cascode, which sits inside the loop through
       MT and M1 and can add 0.5 dB to 1.5 dB of peaking.
     - serious
     - Cascodes M3 and M4 at L = 0.5 um. r was chosen on the whole circuit's ac bench, never from the equation.
     - locked row peaking; locked row model_agreement is pending until the Verilog-A model exists
   * - 3
     - Gate oxide above the 3.3 V rating at ff_cold (3.6 V) on the drivers, the receivers of d0..d5 and range, and on
       every off array switch if its gate went to 0 V.
     - serious
     - Switch gates swing between vdd and vlow (about vdd - 1.45 V). The pins reach the logic through clamps (a PMOS
       pass device with its gate on a bias near vlow, and an NMOS pass device with its gate on vlow for the low
       domain), with L of at least 0.5 um (PMOS) and 0.6 um (NMOS) where a gate or channel sees more than 2 V.
     - own row oxide at ff_cold: 2.48 V worst in both ranges
       (`signoff sim signoff/idac.toml oxide --samples 0`)
   * - 4
     - The formula for r misses the slope factor n, so an MT sized from it lands 30 % low.
     - moderate
     - MT (40 um / 0.5 um, own n-well on node A) and MRO were sized on the whole circuit's ac bench, which prints r
       from the operating point of M1 and MT at code 26.
     - own row ratio_r at every corner in CI
   * - 5
     - The MRO current flows through MRD, so MRD runs at the wrong current and r is 14 % low, and moves again with
       the range.
     - moderate
     - vcgen feeds nr with I_g + I_MRO and steers 2 Iu between nr and nro with the range, so MRD carries exactly 9
       Iu in both ranges.
     - own row replica_offset (vcloop bench): the replica node sits 1.36 mV below node A at code 26 at tt in both
       ranges
   * - 6
     - A range change while running collapses node A: the gate charge of units 2 to 4 lands on vcp and turns every
       cascode off, while the sink units turn on at once.
     - moderate
     - MIM decaps of 20 pF on vcp and 30 pF on vcs, with 12 Iu in each replica so they also settle quickly at
       start-up. The rangestep bench at code 63 gives steps of 22 mV on vcp and 38 mV on vcs and recovery within 1
       LSB in 392 ns (200 uA to 800 uA) and 432 ns (800 uA to 200 uA) at tt.
     - own row range_recovery (rangestep bench, reported, no limit); the step sizes are printed by the same bench
   * - 7
     - C_A differs between ranges, and a model that takes C_A from mirror_core alone comes out 9 % to 12 % fast.
     - moderate
     - r is set per range (finding 1). The model bench is not built yet.
     - locked row model_agreement, pending with the model
   * - 8
     - The CI time budget rested on a cost per run that the plan never gave; 64 separate operating points per sample
       could need over 1000 runs.
     - moderate
     - linearity is one .dc sweep of a decoded code voltage. Each bench was timed at tt (README), and the drivers
       were made latch-free so that a code step does not fall back to gmin stepping.
     - bench times and the CI time in the README
