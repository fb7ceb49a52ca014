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

mirror_core (the output mirror, MT and the replica devices) is drawn in Magic as a common-centroid array and every row
of the whole DAC simulates its extracted netlist. The other blocks are simulated from their schematics with estimated
wire loads on the routes between blocks. The Verilog-A model (model/idac6_model.va) takes its parameters from the
whole DAC at each corner and is compared with it. The table gives, for each row of the specification and the
project's own rows, the worst figure over the five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) and both ranges,
and over 30 mismatch samples where the row has them. Every figure comes from one run, `signoff run
signoff/idac.toml` as .ci/run ran it on a fresh clone of commit 3bd7e60 with an empty HOME, which ended in SIGNOFF
PASS. doc/datasheet.rst gives the least, typical and greatest figure of every row from the same run.

| Row | Limit | Worst | Where | Corners, samples | Source |
|---|---|---|---|---|---|
| function_tt, function (stepped-sine step error) | at most 1 LSB | 0.054 LSB | ff_hot, 200 uA | five corners | transistors |
| full_scale | within ±3 % | 1.61 % | ff_hot, 200 uA, sample 24 | five corners, 30 samples | transistors |
| full_scale_sigma (own, stretch) | at most 0.7 % | 0.44 % | ff_cold, 200 uA | five corners, 30 samples | transistors |
| zero_code (stretch) | reported | -0.16 uA to 0.99 uA | | five corners | transistors |
| dnl | at most 0.5 LSB | 0.142 LSB | 800 uA, sample 29 | tt, 30 samples | transistors |
| inl, inl_stretch | at most 0.75 LSB, 0.5 LSB | 0.127 LSB | 200 uA, sample 29 | tt, 30 samples | transistors |
| bandwidth_high | at least 100 MHz | 209.4 MHz | ff_hot, code 1 | five corners, codes 1, 32, 63 | transistors |
| bandwidth_low | at least 40 MHz | 197.8 MHz | ff_hot, code 1 | five corners, codes 1, 32, 63 | transistors |
| peaking | at most 2 dB | 0.60 dB | ff_hot, code 63, 800 uA | five corners, codes 1, 32, 63 | transistors |
| settling_high | at most 25 ns | 13.1 ns | ss_hot | five corners | transistors |
| settling_low | at most 60 ns | 13.9 ns | ss_hot | five corners | transistors |
| compliance | at most 1 % | 0.49 % | ff_hot, 200 uA | five corners | transistors |
| supply_current | at most 4.5 mA | 2.30 mA | tt, 800 uA, code 63 | tt | transistors |
| vc_loop_stability | at least 60 deg | 85.4 deg | ff_cold, 800 uA | five corners | transistors |
| startup | at most 10 us | 2.78 us | ss_hot, 800 uA | five corners | transistors |
| model_agreement | within ±15 % | +10.0 % (from -4.9 % to +10.0 %) | ff_hot, 800 uA | five corners | model against transistors |
| model_peaking (own) | at most 2 dB | 0.008 dB | ff_hot, 800 uA | five corners | model |
| model_table (own) | within ±0.3 uA | -0.001 uA | | five corners | model against transistors |
| oxide (own) | at most 3.3 V | 2.82 V | ff_cold, 800 uA, vcgen's MSB gate to drain | ff_cold | transistors |
| steer_leak (own) | at most 0.06 uA | 4.3e-13 uA | ss_hot, 200 uA | five corners | transistors |
| range_recovery (own, stretch) | reported | 375 ns to 436 ns | tt | tt | transistors |
| ratio_r (own, stretch) | reported | 1.63 to 3.69 | ff_hot code 1 to ss_cold code 63 | five corners, codes 1, 26, 63 | transistors |
| step_dip (own, stretch) | reported | 4.1 % to 11.9 % | largest at ff_cold, 200 uA | five corners | transistors |
| step_overshoot (own, stretch) | reported | 10.0 % to 28.5 % | largest at ss_cold, 800 uA | five corners | transistors |
| replica_offset (own, stretch) | reported | -1.61 mV to -0.50 mV | | five corners | transistors |

"Transistors" is the whole DAC with mirror_core's extracted netlist and the other five blocks from their schematics
(signoff's status column calls this "on the schematic", since not every block is extracted). "Model against
transistors" compares the Verilog-A model, with the parameters that the model bench took from that netlist at the
same corner, with the same netlist at code 32.

The three planted circuit faults were caught in that run: mro_four_times_wide (MRO four times too wide) by the
peaking row at 5.20 dB, mt_four_times_long (MT four times too long) by the peaking row at 10.72 dB, both at ff_cold,
code 63, 800 uA range, and the same MT fault by the model's own row model_peaking at 11.14 dB at ff_hot, 800 uA range,
where the model peaks 8.4 dB to 11.1 dB against 0.008 dB at most without the fault. Rows marked stretch are printed
and gate nothing. signoff/pending is empty: every row of the specification is built and met.

The long records use the model and run outside CI. `make spectrum` gives the harmonics of the stepped sine through
the model over 64 periods (doc/spectrum.rst), and `make linearity-yield` the DNL and INL of 10,000 DACs drawn around
the model's table from the bits' spread over the transistors' mismatch samples, all 10,000 within every limit in
both ranges (doc/linearity_yield.rst).

mirror_core alone is signed off by `signoff run signoff/mirror_core.toml` (kind analog): no DRC error in the kit's
deck, an LVS match (61 devices in the schematic, 25 once netgen combines parallel units), its current ratio on the
extracted netlist at tt, ss_hot and ff_cold, and two of the kit's rules measured by tools/layout_rules.py on the drawn
GDS. In the same CI run it ended in SIGNOFF PASS: zero DRC errors, LVS matched, current ratio 4.0036 with rh at vdd
(limit 3.92 to 4.08) and 1.0009 with rh at vdd - 1.45 V (limit 0.98 to 1.02), worst at ss_hot on the extracted
netlist, 1.24 um from the farthest N+ area to a substrate tie (LU.b, at most 20 um), no space beside a wide line below
the rule, 8846 um² of area, and its planted layout fault (MT's well tied to vdd) caught by LVS.

![mirror_core layout](doc/mirror_core_layout.png)

The supply, temperature and passive crossings that no locked corner reaches are run outside CI by `make crossings`,
which writes doc/crossings.rst. On the working tree of commit 3bd7e60 (`make crossings`, about 5 minutes on 8 cores,
mirror_core extracted, the other blocks from their schematics) every row run there was met at all six crossings: the
lowest bandwidth 197.6 MHz (ff, 2.7 V, 125 C, code 1, 200 uA range) and 204.2 MHz in the 800 uA range, peaking at
most 0.55 dB, settling at most 12.8 ns, compliance at most 0.34 %, phase margin at least 85.6 deg, start-up at most
2.75 us and gate voltages at most 2.84 V. Rows judged over
mismatch samples (full_scale, dnl, inl) are not run there.

## Using it

Two commands do all the set-up, from a fresh clone with the IHP kit in $PDK_ROOT (default /opt/pdk):

    make sim     # the main job: netlists every schematic, draws mirror_core and runs the function bench at tt
    make test    # the tests of the measurement and layout-rule code; .ci/run calls this

`make sim BENCH=ac CORNER=ss_hot` runs another bench or corner, `make check` runs the whole sign-off of both
configurations, `make crossings` runs the short benches at the crossings and `make layout-png` draws the layout
picture. `make model` compiles the Verilog-A model with OpenVAF, and `make sim BENCH=model` characterises it from the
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
| layout/mirror_core.tcl, array.tcl, sink.tcl | Magic scripts that draw the three drawn leaves from their netlists (layout/netlist.tcl reads them); CI builds build/gds/NAME.gds |
| tools/layout_rules.py | LU.b distance, wide-line spaces and the centroid offsets of matched groups, measured on a drawn GDS with KLayout |
| tools/crossings.toml, tools/crossings.py | the crossings and the script behind `make crossings` |
| tools/draw_layout.py | draws doc/mirror_core_layout.png from the GDS |
| spice/idac6.spice | hand-written top level with the wire loads of the routes between blocks |
| tools/gen_model.py, model/idac6_model.va | the Verilog-A model and the script that types out its 128 table parameters |
| benches/ | ngspice decks, a shared fixture (supply, reference, range pin, load), the code decoder and benches/code_sources.py, which types out the code sources of the function, glitch and linearity benches |
| python/lambent_idac/ | measurement code the benches' post scripts call, the ratio and model command benches, and the analysis of the long records, tested in tests/ |
| tools/spectrum.py, tools/linearity_yield.py | the long records through the model, into doc/ |
| tools/plots.py, tools/mt_short.py, tools/datasheet_table.py | the datasheet's figures, the copy with MT shorted and the characteristics table |
| signoff/ | idac.toml, the drawn leaves' mirror_core.toml, array.toml and sink.toml, the locked limits copy, and pending |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | datasheet.rst, design_review.rst, failures.rst, the records spectrum.rst, linearity_yield.rst and crossings.rst (generated), plots/ and the layout picture |

## Bench run times

Wall time of `signoff sim signoff/idac.toml BENCH --corner tt --samples 0 -j 8` on 8 cores at commit 5e030be, with
mirror_core extracted, both ranges where the row has them:

| Bench | Runs | Time (s) |
|---|---|---|
| function | 2 | 28.4 |
| fullscale | 2 | 3.9 |
| linearity | 1 | 53.9 |
| ac | 6 | 6.6 |
| ratio | 6 | 5.0 |
| settle | 2 | 15.6 |
| compliance | 2 | 20.1 |
| supply | 1 | 6.6 |
| vcloop | 2 | 5.8 |
| startup | 2 | 14.6 |
| rangestep | 2 | 13.7 |
| oxide (ff_cold) | 2 | 17.2 |
| model | 2 | 64 |

The model bench's time is that of `signoff sim signoff/idac.toml model --corner tt -j 2` on the working tree of
commit 0ea5eda, where its code sweep takes most of it.

Each time includes the extraction of mirror_core that signoff runs first. A linearity run is one `.dc` sweep over the
64 codes, so its 60 mismatch runs dominate CI, and the model bench's 10 runs and the fault that reruns them come next.
The whole of .ci/run took 1177 s (19 min 37 s) on 8 cores in a fresh clone of commit 3bd7e60 with an empty HOME, of
which `signoff run signoff/idac.toml` took 1149 s (its spec check 767 s, its faults 382 s) and `signoff run
signoff/mirror_core.toml` 10 s. Both ended in SIGNOFF PASS. The last run of .ci/run, on a fresh clone of commit
d6c35bd (the datasheet, its plots and these notes, and shared readers of the model's parameters), took 1155 s
(19 min 15 s), ended in SIGNOFF PASS for both configurations and wrote the same values.csv as the run at 3bd7e60.
