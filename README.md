# lambent-idac

lambent-idac is a 6-bit current-steering DAC on IHP SG13G2, built from sg13_hv devices only. It sources 0 to 200 uA
or 0 to 800 uA into 500 ohm and 1 pF returned to 1.2 V, from a 2.7 V to 3.6 V supply, and keeps 100 MHz of bandwidth
at every code. It was made for the stepped excitation of an inductive position sensor's coil.

The output is a PMOS low-voltage cascode mirror whose gates are joined through a triode PMOS (MT). MT adds a zero
that cancels the mirror's second pole, and a replica loop holds its resistance at a fixed ratio r = R gm1 to the
diode's 1/gm. An always-on pedestal of 63 units keeps the diode current between 1x and 2x of full scale, so gm1 moves
little over the codes, and a sink of 1x or 4x the pedestal takes the pedestal back out at the output.

```
            vbn, vcn                     node A (test port isum)
  iref --> ibias ---------> array ------------------+---> mirror_core ---> iout ---> load
             |   vcp        ^  (b0..b3, t1..t3,      |      ^   ^             |
             |              |   pedestal, ref diode) |      |   |             |
             |              |                        |      |   | vc          |
             |           drivers <-- d0..d5          |      |   |             |
             |                                       |    range |             |
             +--> vcgen (loop amp; replica devices sit in mirror_core) -------+
             +--> sink (N x pedestal, range switched) <-------- iout
```

## Results

All six leaves are drawn in Magic, and every row of the whole DAC simulates their extracted netlists, with
estimated wire loads only on the routes between blocks (spice/idac6.spice). mirror_core holds the output mirror, MT
and the replica devices, the array the seven switched cells, the pedestal and the reference diode of the input
mirror, and the sink its four units and their bias copy, each as a common-centroid array. ibias holds the bias copies
in two interleaved rows, vcgen the replica loop's amplifier and replica units, and the drivers the receivers, the
decoder and the seven cells' switch drivers in one row. The two upper bits drive three thermometer cells of 16 units
(t1 = d4 or d5, t2 = d5, t3 = d4 and d5), decoded in the drivers. The Verilog-A model (model/idac6_model.va) takes
its parameters at codes 1, 32 and 63 in each range from the whole DAC at each corner and follows the code between
them. The table gives, for each row of the specification and the project's own rows, the worst figure over the five
corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) and both ranges, and over 30 mismatch samples where the row has them.
Every figure comes from one run, `signoff run signoff/idac.toml` as .ci/run ran it on a fresh clone of commit
f36f30a with an empty HOME, with all six leaves extracted. Its spec check met every row (28 of 28 items), its three
planted faults were caught, and it ended in SIGNOFF PASS, with no note of an operating point that needed ngspice's
transient fallback. doc/datasheet.rst gives the least, typical and greatest figure of every row from the same run.

| Row | Limit | Worst | Where | Corners, samples | Source |
|---|---|---|---|---|---|
| function_tt, function (stepped-sine step error) | at most 1 LSB | 0.052 LSB | 200 uA | five corners | transistors |
| full_scale | within ±3 % | 1.62 % | 200 uA | five corners, 30 samples | transistors |
| full_scale_sigma (own, stretch) | at most 0.7 % | 0.46 % | 200 uA | five corners, 30 samples | transistors |
| zero_code (stretch) | reported | -1.78 uA to 0.20 uA | 800 uA | five corners, nominal circuit without mismatch | transistors |
| dnl | at most 0.5 LSB | 0.105 LSB | 200 uA | tt, 30 samples | transistors |
| inl, inl_stretch | at most 0.75 LSB, 0.5 LSB | 0.089 LSB | 200 uA | tt, 30 samples | transistors |
| bandwidth_high | at least 100 MHz | 204.8 MHz | code 1 | five corners, codes 1, 32, 63 | transistors |
| bandwidth_low | at least 40 MHz | 190.3 MHz | code 1 | five corners, codes 1, 32, 63 | transistors |
| peaking | at most 2 dB | 0.68 dB | 800 uA | five corners, codes 1, 32, 63 | transistors |
| settling_high, settling_low | at most 25 ns, 60 ns | 6.81 ns, 6.32 ns | | five corners | transistors |
| compliance | at most 1 % | 0.47 % | 200 uA | five corners | transistors |
| supply_current | at most 4.5 mA | 2.34 mA | tt, 800 uA, code 63 | tt | transistors |
| vc_loop_stability | at least 60 deg | 68.0 deg | 800 uA | five corners | transistors |
| startup | at most 10 us | 2.71 us from the end of a 1 us supply ramp | 800 uA | five corners | transistors |
| model_agreement | within ±15 % | -5.9 % to +4.4 % | code 32 | five corners | model against transistors |
| model_agreement_code1, _code16, _code48, _code63 (own) | within ±15 % | -6.7 % to +6.9 % | | five corners | model against transistors |
| model_peaking (own) | at most 2 dB | 0.16 dB | 800 uA | five corners | model |
| model_table (own) | within ±0.3 uA | -0.019 uA | 800 uA | five corners | model against transistors |
| full_scale_cold_nominal (own) | within ±3 % | 0.153 % | 200 uA | tt and ss_cold at 3.3 V and -40 C | transistors |
| glitch_carry (own, d5 skewed included) | at most 35.56 LSB ns | 25.91 LSB ns | 800 uA | five corners | transistors |
| glitch_carry_half (own, aligned edges) | at most 25.40 LSB ns | 8.78 LSB ns | 800 uA | five corners | transistors |
| glitch_minor, glitch_minor_half (own) | at most 23.05 LSB ns, 10.48 LSB ns | 8.53 LSB ns | 800 uA | five corners | transistors |
| oxide (own) | at most 3.3 V | 3.10 V | 200 uA | ff_cold, ff_hot | transistors |
| steer_leak (own) | at most 0.06 uA | 1.1e-13 uA | 200 uA | five corners | transistors |
| range_recovery (own, stretch) | reported | 375 ns into the 800 uA range, 438 ns into the 200 uA range | code 63 | tt | transistors |
| ratio_r (own, stretch) | reported | 1.64 to 3.67 | codes 1 to 63 | five corners, codes 1, 26, 63 | transistors |
| step_dip, step_overshoot (own, stretch) | reported | 13.2 %, 16.7 % | | five corners | transistors |
| startup_peak, startup_dip (own, stretch) | reported | 3304 uA, 1665 uA above and below the settled current | 800 uA | five corners | transistors |
| replica_offset (own, stretch) | reported | -1.71 mV to -1.02 mV | | five corners | transistors |

"Transistors" is the whole DAC with the extracted netlists of all six leaves. "Model against transistors" compares
the Verilog-A model, with the parameters that the model bench took from that netlist at the same corner, with the
same netlist. Mismatch moves the zero-code current further than zero_code's nominal figures, and it is not
characterised under mismatch. The glitch rows' limits are 0.7 and 1.1 of the
binary array's worst figures (50.80 LSB ns at 31/32 and 20.96 LSB ns at 15/16 and 47/48, both at ss_cold), which
the glitch bench measured on the schematic before the segment went in (doc/design_review.rst, finding 34).

All three planted circuit faults were caught in that run: mt_four_times_long and mro_four_times_wide on the peaking
row and mt_four_times_long_model on the model's model_peaking row. Rows marked stretch are printed and gate nothing.
signoff/pending lists what is not met or not built yet: power-down, the on-chip reference, the macro's decoupling
and area, code edges slower than 0.5 ns, the CI time over 30 minutes on a slow run, a check of the array's dummy ring, the rest of
vcgen's cascode headroom at 2.7 V, the drivers' crossing below the cells' cascode level at ss_hot, a check that
vcgen's steering follows a range change, a range pin that ramps with the supply at start-up, and the `.option
noopiter` that the benches keep at -40 C (below). The benches also shunt every node with 1 Tohm
(benches/fixture.inc), which the stack nodes of the drivers' t1 and t3 gates need at tt (doc/failures.rst).

The operating point at -40 C was repaired in ibias. Its vcn bias used to be a loop with a state of no current,
which at -40 C only leakage defined, so every ss_cold run fell back to ngspice's transient operating point and
at 3.3 V and -40 C none was found at all. vcn is now fed straight from vbn (doc/failures.rst, Operating point at
-40 C). The project row full_scale_cold_nominal judges that point in CI, and `make crossings` covers tt and ss at
3.3 V, at -40 C and at 125 C (doc/crossings.rst, run at commit 793dc8b with all six leaves extracted, every row
met, the vc loop's phase margin 68.1 deg at worst and the glitch rows within their limits). With ngspice's default
options the benches still find no operating point at tt and ss at -40 C, because the first Newton run from zero
leaves the sparse solver unable to pivot its way back, while a lower pivtol or KLU converges. The fixture therefore keeps
`.option noopiter`, and signoff/pending lists it (newton_from_zero_cold).

The drivers were reworked so that the cells of a code step change together. The pin clamps sit in wells of their
own, so a falling pin reaches its switch gates as fast as a rising one; the on paths take the pin's level and the
off paths its inverse; every stage scales with its cell's load; and vdd - vlow holds 1.48 V over temperature at
2.7 V. The worst glitch with aligned edges fell from 26.46 to 7.05 LSB ns at 31/32 and from 21.31 to 7.42 LSB ns
at 15/16 and 47/48, well under half of the binary array's figures (25.40 and 10.48 LSB ns, own rows
glitch_carry_half and glitch_minor_half), and t3 no longer pulses at 31/32. The glitch bench also steps 31/32 with
d5 0.5 ns early and late, which glitch_carry includes (doc/failures.rst, Cells that did not change together).

Drawing the last three leaves changed three circuits. ibias had to fit 60 devices, so its vbs and vcs copies became
six 16.08 um units against the 8 um master (16 um units carried 0.5 % too little), its cascodes single wide fingers,
and its MIM decoupling was split into plates within the kit's largest device. Its own row now holds every copy to m
times its master in the same operating point, and the vcn feed hangs below a diode that brings its drain near the
master's. vcgen's steering pair became MN3's cascode, gated at vcn through a level shifter, which repairs most of
finding 56, and its amplifier got longer input devices and loads, so that its offset stays within 3 mV at all five
corners in both ranges (at most 1.72 mV), at a cost in the vc loop's phase margin (68 deg at worst against 82 deg).
The drivers, drawn as two device rows around a channel of Metal2 tracks, were slower than their schematic, so every
path is now sized for its load plus 20 fF of route. The worst glitch with aligned edges is 8.78 LSB ns at 31/32 and
8.53 LSB ns at 15/16 and 47/48, both at ss_hot, against 7.05 and 7.42 LSB ns with the schematic drivers
(doc/failures.rst and doc/design_review.rst, findings 64 to 71). Over the mismatch samples the worst full-scale
error rose from 1.17 % to 1.62 % (ff_hot, 200 uA) and the worst DNL from 0.065 LSB to 0.105 LSB (tt, 200 uA) against
the CI run of commit a7f1cb8, with the last three leaves drawn. Both stay well inside their limits, and the cause is
not traced yet (finding 72).

The long records use the model and run outside CI. `make spectrum` gives the harmonics of the stepped sine through
the model over 64 periods and through the transistors over three settled periods at tt, with the full-scale step of
both (doc/spectrum.rst, commit 2ffeb6e, before the segment and the drawn array and sink). `make linearity-yield`
gives the DNL and INL of 10,000 DACs drawn around the model's table from the bits' spread over the transistors'
mismatch samples, all 10,000 within every limit in both ranges (doc/linearity_yield.rst, commit 852d133, with the
same caveat).

Each drawn leaf is signed off by its own configuration of kind analog (tt, ss_hot and ff_cold, and vcgen at all
five corners): zero DRC errors in the kit's deck, an LVS match, its own row on the extracted netlist, and LU.b,
wide-line spaces and the centroid offsets of its matched groups measured on the drawn GDS by tools/layout_rules.py.
In the same CI run all six ended in SIGNOFF PASS:

| Leaf | Area | Extracted devices (budget) | Own row, worst (limit) | Centroid offset (limit) | Planted fault |
|---|---|---|---|---|---|
| mirror_core | 8846 um² | 196 (200) | ratio 4.0036 (3.92 to 4.08), 1.0009 (0.98 to 1.02) | not measured | MT's well on vdd, caught by LVS |
| array | 14249 um² | 167 (170) | t1, t2, t3 against the reference diode within 0.02 % (±0.5 %) | 0.023 um (0.26 um) | a t1 unit moved into the ring, caught by the centroid row |
| sink | 36245 um² | 41 (60) | units 2 to 4 against unit 1, 0.000 % (±0.5 %) | 0 um (0.62 um) | none |
| ibias | 122784 um² | 59 (60) | each copy against m times its master, +0.973 % at ff_cold (±1 %) | 0 um on the copy groups, 11.28 um on the NMOS row's single units (11.85 um) | Mpc1 at a sixth of its width, caught by copy_current at -4.66 % |
| vcgen | 14147 um² | 39 (40) | vc against a driven nro, -1.72 mV at ff_hot (±3 mV) | 0 um (1.22 um units, 0.2 um pair) | input pair drawn ABAB, caught by the pair's centroid row at 0.745 um |
| drivers | 18158 um² | 136 (140) | son and soff cross inside the window that keeps one switch on, 0.189 V of margin at ss_hot (at least 0) | no matched group | none |

The six drawn leaves take 214,429 um² in all, of which ibias's MIM decoupling beside its devices is 62,508 um². The
macro is not assembled, and the decoupling is not yet drawn over the devices that need no matching (signoff/pending,
macro_area).

![mirror_core layout](doc/mirror_core_layout.png)
![array layout](doc/array_layout.png)
![sink layout](doc/sink_layout.png)
![ibias layout](doc/ibias_layout.png)
![vcgen layout](doc/vcgen_layout.png)
![drivers layout](doc/drivers_layout.png)

## Using it

Two commands do all the set-up, from a fresh clone with the IHP kit in $PDK_ROOT (default /opt/pdk):

    make sim     # the main job: netlists every schematic, draws the six leaves and runs the function bench at tt
    make test    # the tests of the measurement and layout-rule code; .ci/run calls this

`make sim BENCH=ac CORNER=ss_hot` runs another bench or corner, `make check` runs the whole sign-off of every
configuration, `make crossings` runs the short benches at the crossings and `make layout-png` draws the layout
pictures. `make model` compiles the Verilog-A model with OpenVAF, and `make sim BENCH=model` characterises it from the
transistors and compares it with them. The long records run outside CI: `make spectrum` (doc/spectrum.rst) and
`make linearity-yield` (doc/linearity_yield.rst) use the model, `make mt-short` simulates a copy with MT shorted,
and `make plots SPEC=folder` draws the datasheet's figures from the spec folder of a whole `signoff run`. The project
needs the `signoff` command, which judges every row of the specification through the benches in signoff/idac.toml.
Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on what
signoff/pending lists.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 2.7 V to 3.6 V, 0 V |
| iref | in | reference current into the pin, 50.79 uA nominal |
| d0..d5 | in | code, d5 is the MSB, CMOS levels of the vdd domain |
| range | in | 0 selects 200 uA full scale, 1 selects 800 uA |
| iout | out | output current, compliance 0.6 V to vdd - 1.0 V |
| isum | test | node A, left open in use |

lambent-idac has no logic, since its receivers and switch drivers are transistors in the analog path and nothing in
it is clocked, so the logic bench, the reset test, the OpenROAD flow and the logic fault do not apply.

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | one leaf schematic a block: ibias, array, drivers, mirror_core, vcgen, sink |
| tools/gen_drivers.py | types out xschem/drivers.sch: six receivers, the thermometer decoder and seven cell drivers |
| tools/gen_mirror_core.py | types out xschem/mirror_core.sch, whose 51 unit devices follow the common-centroid array |
| tools/gen_array.py | types out xschem/array.sch, whose 142 unit sources (cells, pedestal, reference diode) follow the common-centroid array |
| tools/gen_sink.py | types out xschem/sink.sch, whose unit fingers and bias diode follow the drawn row |
| layout/NAME.tcl | Magic scripts that draw the six leaves from their netlists (layout/netlist.tcl reads them, layout/draw.tcl holds the shared helpers); CI builds build/gds/NAME.gds |
| tools/layout_rules.py | LU.b distance, wide-line spaces and the centroid offsets of matched groups, measured on a drawn GDS with KLayout |
| tools/crossings.toml, tools/crossings.py | the crossings and the script behind `make crossings` |
| tools/draw_layout.py | draws doc/NAME_layout.png from a leaf's GDS |
| spice/idac6.spice | hand-written top level with the wire loads of the routes between blocks |
| tools/gen_model.py, model/idac6_model.va | the Verilog-A model and the script that types out its 128 table parameters |
| benches/ | ngspice decks, a shared fixture (supply, reference, range pin, load), the code decoder and benches/code_sources.py, which types out the code sources of the function, glitch and linearity benches |
| python/lambent_idac/ | measurement code the benches' post scripts call, the command benches that find devices by their connections in extracted netlists (ratio, vc loop, sink and ibias copies) and the model bench, and the analysis of the long records, tested in tests/ |
| tools/spectrum.py, tools/linearity_yield.py | the long records through the model, into doc/ |
| tools/plots.py, tools/mt_short.py, tools/datasheet_table.py | the datasheet's figures, the copy with MT shorted and the characteristics table |
| signoff/ | idac.toml, one configuration a drawn leaf (array, drivers, ibias, mirror_core, sink, vcgen), the locked limits copy, and pending |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| tests/cases/ | own test inputs, among them newton_from_zero_cold.toml, the fullscale point with ngspice's default options (outside CI) |
| doc/ | datasheet.rst, design_review.rst, failures.rst, the records spectrum.rst, linearity_yield.rst and crossings.rst (generated), plots/ and the layout pictures |

## Bench run times

Each leaf was timed as it was drawn: one linearity run (tt, 800 uA range, no mismatch) and the four fullscale runs
at tt (both ranges, at 27 C and at 3.3 V and -40 C), with `signoff sim signoff/idac.toml BENCH --corner tt
--samples 0 -j 2`, each run timed from the files of its folder (from its deck to the last file written). Other
simulations shared the machine on two to six of its eight cores, so a figure can be 30 % off an idle run.

| Leaves extracted | Commit | Linearity, one run (s) | Fullscale, each of four runs (s) |
|---|---|---|---|
| mirror_core, array, sink | ca69fc0 | 120.9 | 10.3 to 13.1 |
| the same, linearity at reltol 1e-3 | ffaa5fc | 52.2 | |
| and vcgen | 6ae25a6 | 47.6 | 7.3 to 9.5 |
| and ibias | 179fb59 | 59.4 | 7.2 to 11.9 |
| all six, with the drivers | e8942a2 | 50.2 | 7.4 to 12.1 |

The whole of .ci/run on a fresh clone of commit f36f30a with an empty HOME, on 8 cores, took 1772 s (29.5 minutes),
28 s inside the 30 minutes. A run on a fresh clone of commit c638e5c, which changes only docs and the sharing
of two helpers in the Python of the command benches, took 2088 s (34.8 minutes), with SIGNOFF PASS everywhere and
its spec check's runs adding up to 11190 s against 9097 s on the same machine, so the budget holds only on a fast run
(signoff/pending, ci_time). The run on a fresh clone of commit 51791d5, which changes only the datasheet's text
and its generator, took 3272 s (54.5 minutes) on 8 cores, `signoff run signoff/idac.toml` 3080 s of it (spec
check 2546 s, faults 533 s), with SIGNOFF PASS everywhere and no note of a transient-fallback operating point. In
the run of commit f36f30a, `signoff run signoff/idac.toml` took 1609 s (its spec check 1208 s, its three faults
400 s), and the six leaf configurations 12 s to 36 s each, all seven ending in SIGNOFF PASS. The run before, on a
fresh clone of commit 308a7b2 with the same circuit, took 2224 s (spec check 1388 s, faults 681 s). Between them
the linearity staircase and the model's code table went to trtol 50, the function bench to a 2 ns longest step, and
the model bench runs its code table beside its other decks (doc/failures.rst, CI over 30 minutes with every leaf
drawn). Every bench takes 30 % to 50 % longer a run on this machine than in the CI run of commit a7f1cb8 (1973 s),
which was made on another. The table gives each bench's runs in the spec check of commit f36f30a, timed from the
files of each run's folder, so a run's time includes its wait for the kit's models to load but not its wait for a
free core. The model bench's two decks at once count as one run.

| Bench | Runs | Mean a run (s) | Longest run (s) | ss_cold, mean a run (s) | All runs (s) |
|---|---|---|---|---|---|
| fullscale | 314 | 7.6 | 16.0 | 9.0 | 2385 |
| linearity (tt, 30 samples) | 60 | 38.2 | 48.6 | | 2295 |
| glitch | 10 | 129.8 | 143.7 | 142.8 | 1298 |
| model | 10 | 109.6 | 148.7 | 129.0 | 1096 |
| compliance | 10 | 44.6 | 49.3 | 49.2 | 446 |
| settle | 10 | 37.0 | 41.3 | 38.8 | 370 |
| function | 10 | 33.4 | 37.8 | 35.5 | 334 |
| startup | 10 | 23.0 | 33.3 | 21.4 | 230 |
| oxide (ff_cold, ff_hot) | 4 | 43.7 | 48.1 | | 175 |
| ac | 30 | 5.3 | 7.5 | 5.7 | 159 |
| ratio | 30 | 5.1 | 7.9 | 5.0 | 152 |
| vcloop | 10 | 8.8 | 12.8 | 8.9 | 88 |
| rangestep (tt) | 2 | 28.2 | 28.9 | | 56 |
| supply (tt) | 1 | 10.5 | 10.5 | | 11 |

The 9097 s of runs over 8 cores match the spec check's 1208 s. The faults take a quarter of the whole: the fault on
the model's row reruns the model bench at the five corners in both ranges, and once the two faults on the peaking
row are done its ten runs share about two cores.
