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
             |   vcp        ^  (b0..b5, pedestal)    |      ^   ^             |
             |              |                        |      |   | vc          |
             |           drivers <-- d0..d5          |      |   |             |
             |                                       |    range |             |
             +--> vcgen (loop amp; replica devices sit in mirror_core) -------+
             +--> sink (N x pedestal, range switched) <-------- iout
```

## Results

mirror_core (the output mirror, MT and the replica devices) is drawn in Magic as a common-centroid array and every row
of the whole DAC simulates its extracted netlist. The other blocks are simulated from their schematics with estimated
wire loads on the routes between blocks. There is no Verilog-A model yet. The table gives, for each row of the
specification and the rows of our own, the worst figure over the five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot)
and both ranges, and over 30 mismatch samples where the row has them. Every figure comes from one run,
`signoff run signoff/idac.toml` RESULTS_RUN, with mirror_core extracted and the other blocks from their schematics.

RESULTS_TABLE

Rows marked stretch are printed and gate nothing. signoff/pending lists what is not met or not built yet: the
Verilog-A model, its agreement row, the planted fault that must move a figure of the model, and the datasheet.

mirror_core alone is signed off by `signoff run signoff/mirror_core.toml` (kind analog): no DRC error in the kit's
deck, an LVS match of its 61 devices, its current ratio on the extracted netlist at tt, ss_hot and ff_cold, and two of
the kit's rules measured by tools/layout_rules.py on the drawn GDS. MIRROR_RESULTS

![mirror_core layout](doc/mirror_core_layout.png)

The supply, temperature and passive crossings that no locked corner reaches are run outside CI by `make crossings`,
which writes doc/crossings.rst. CROSSINGS_RESULTS

## Using it

Two commands do all the set-up, from a fresh clone with the IHP kit in $PDK_ROOT (default /opt/pdk):

    make sim     # the main job: netlists every schematic, draws mirror_core and runs the function bench at tt
    make test    # the tests of the measurement and layout-rule code; .ci/run calls this

`make sim BENCH=ac CORNER=ss_hot` runs another bench or corner, `make check` runs the whole sign-off of both
configurations, `make crossings` runs the short benches at the crossings and `make layout-png` draws the layout
picture. The project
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

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | one leaf schematic a block: ibias, array, drivers, mirror_core, vcgen, sink |
| tools/gen_drivers.py | types out xschem/drivers.sch, whose six bit drivers differ only in width |
| tools/gen_mirror_core.py | types out xschem/mirror_core.sch, whose 51 unit devices follow the common-centroid array |
| layout/mirror_core.tcl | Magic script that draws mirror_core; CI builds build/gds/mirror_core.gds from it |
| tools/layout_rules.py | LU.b distance and wide-line spaces measured on the drawn GDS with KLayout |
| tools/crossings.toml, tools/crossings.py | the crossings and the script behind `make crossings` |
| tools/draw_layout.py | draws doc/mirror_core_layout.png from the GDS |
| spice/idac6.spice | hand-written top level with the wire loads of the routes between blocks |
| benches/ | ngspice decks, a shared fixture (supply, reference, range pin, load) and the code decoder |
| python/lambent_idac/ | measurement code the benches' post scripts call, and the ratio command bench, tested in tests/ |
| signoff/ | idac.toml, mirror_core.toml, the locked limits copy, and pending |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |
| doc/ | design_review.rst, failures.rst, crossings.rst (generated) and the layout picture |

## Bench run times

Wall time of `signoff sim signoff/idac.toml BENCH --corner tt --samples 0 -j 8` on 8 cores, both ranges where the
row has them:

| Bench | Runs | Time (s) |
|---|---|---|
| function | 2 | 10.3 |
| fullscale | 2 | 2.2 |
| linearity | 1 | 42.4 |
| ac | 8 | 3.2 |
| settle | 2 | 6.1 |
| compliance | 2 | 4.5 |
| supply | 1 | 2.4 |
| vcloop | 2 | 2.8 |
| startup | 2 | 4.4 |
| rangestep | 2 | 4.9 |
| oxide (ff_cold) | 2 | 8.8 |

A linearity run is one `.dc` sweep over the 64 codes and takes about 40 s alone, so its 60 mismatch runs dominate CI.
The whole of .ci/run took 422 s on 8 cores in a fresh clone with an empty HOME, of which `signoff run
signoff/idac.toml` took 418 s. It ended in SIGNOFF OPEN, with only the rows of signoff/pending open.
