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

The first cut is every block at transistor level, from its schematic with estimated wire loads. Nothing is drawn
yet, so no figure below comes from an extracted layout, and there is no Verilog-A model yet. Each figure is the worst
of the run named under the table, on the schematics at tt (3.3 V, 27 C). `signoff run signoff/idac.toml` judges
every row at every corner and over mismatch in CI; signoff/pending lists what it does not meet yet.

| Row | Limit | tt, 800 uA range | tt, 200 uA range | Unit |
|---|---|---|---|---|
| function (stepped sine, worst step error) | at most 1 | 0.022 | 0.025 | LSB |
| full-scale error | within 3 | 0.24 | 0.33 | % |
| code-0 current | reported | 0.10 | 0.03 | uA |
| bandwidth, worst of codes 1, 32, 63 | 100 (800 uA), 40 (200 uA) | 173 | 193 | MHz |
| peaking, worst of codes 1, 32, 63 | at most 2 | 0.05 | 0.96 | dB |
| settling to 1 LSB | 25 (800 uA), 60 (200 uA) | 6.1 | 7.6 | ns |
| compliance, 0.6 V to vdd - 1.0 V | at most 1 | 0.55 | 0.55 | % |
| supply current, code 63 | at most 4.5 | 2.30 | | mA |
| vc loop phase margin | at least 60 | 87 | 87 | deg |
| start-up after the supply ramp | at most 10 | 2.05 | 2.07 | us |
| r = R gm1 at code 26 | reported | 2.25 | 2.72 | |
| replica node against node A, code 26 | reported | -1.36 | -1.36 | mV |
| recovery after a range change at code 63 | reported | 432 (to 200 uA) | 392 (to 800 uA) | ns |
| largest gate oxide voltage, ff_cold | at most 3.3 | 2.48 | 2.48 | V |

Runs: `signoff sim signoff/idac.toml function fullscale ac settle compliance supply vcloop startup rangestep
--corner tt --samples 0` for every row but the last, and `signoff sim signoff/idac.toml oxide --samples 0` (ff_cold)
for the last. All figures are from the schematics.

Over the corners (ss_hot, ss_cold, ff_cold, one `signoff sim` run of each bench at each corner, schematics) every
row above still holds. The worst cases are 149 MHz of bandwidth at ss_hot (800 uA range, code 1), 0.95 dB of
peaking at ff_cold (200 uA range, code 63), 14.0 ns of settling at ss_hot (200 uA range) and 0.71 % of compliance
drift at ff_cold. Over 30 mismatch samples (`signoff sim signoff/idac.toml linearity --corner tt` and
`signoff sim signoff/idac.toml fullscale`), DNL is at most 0.17 LSB and INL at most 0.13 LSB at tt, but the
full-scale error reaches -3.86 % at ff_cold in the 200 uA range, beyond the 3 % limit. That row is pending, with the
cause in doc/failures.rst.

## Using it

Two commands do all the set-up, from a fresh clone with the IHP kit in $PDK_ROOT (default /opt/pdk):

    make sim     # the main job: netlists every schematic and runs the function bench at tt
    make test    # the tests of the measurement code; .ci/run calls this

`make sim BENCH=ac CORNER=ss_hot` runs another bench or corner, and `make check` runs the whole sign-off. The project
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
| spice/idac6.spice | hand-written top level with the wire loads between blocks |
| benches/ | ngspice decks, a shared fixture (supply, reference, range pin, load) and the code decoder |
| python/lambent_idac/ | measurement code the benches' post scripts call, tested in tests/ |
| signoff/ | idac.toml, the locked limits copy, and pending |
| doc/ | design_review.rst and failures.rst |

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
