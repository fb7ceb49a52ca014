* lambent-idac testbench fixture: supply, reference, range pin and load

* Operating points start with gmin stepping and skip ngspice's first Newton run from zero. After
* that run, even a single iteration of it (itl1=1), gmin stepping, source stepping and the transient
* operating point all fail at tt and ss at -40 C. The same run converges by gmin stepping with pivtol
* lowered from 1e-13 to 1e-20 or with the KLU solver, so the trouble is the sparse solver's pivoting of
* the matrix at zero bias, where the kit's devices conduct almost nothing when cold, and not the
* circuit (doc/failures.rst, operating point at -40 C; signoff/pending, newton_from_zero_cold). We keep
* noopiter because it changes no factorization. itl2 is gone, since no bench sweeps with .dc any more.
.option noopiter

* The series stacks of the t1 and t3 decoding gates in the drivers have nodes that only a held device
* ties when a gate's inputs disagree, and at tt gmin stepping lost its way there at codes 26 and 32 and
* fell back to the transient operating point. A 1 Tohm shunt on every node, a few pA at most, lets it
* converge (doc/failures.rst, cells that did not change together).
.option rshunt=1e12

* supply, with its own reference supply so that idd is the DAC's alone
* The startup bench sets supply_from to 0, so the supplies and the reference ramp up.
.param supply_from=1 supply_ramp=1u
vsup vdd 0 dc {vdd} pwl(0 {vdd*supply_from} {supply_ramp} {vdd})
vgnd vss 0 0
vaux aux 0 dc {vdd} pwl(0 {vdd*supply_from} {supply_ramp} {vdd})

* reference current into iref, with a source impedance and pin capacitance
iref0 aux iref dc {iref_nom} pwl(0 {iref_nom*supply_from} {supply_ramp} {iref_nom})
rref0 aux iref 50meg
* A real reference source stops at its supply; without this clamp a DC solution with the
* input mirror not yet on drives iref to kilovolts and the operating point fails.
dref0 iref aux dclamp
.model dclamp d is=1e-15
cref0 iref 0 2p

* range pin; node hr carries high_range for the .control scripts
vhr0 hr 0 {high_range}
* The rangestep bench sets range_at and range_to to flip the range while running.
.param range_at=1 range_to={high_range}
vrange0 ranges 0 dc {high_range*vdd} pwl(0 {high_range*vdd} {range_at} {high_range*vdd} {range_at+0.5n} {range_to*vdd})
rrange0 ranges range 50

* 500 ohm and 1 pF returned to 1.2 V; vsense reads the output current
vsense iout load 0
rload load vcm 500
cload load vcm 1p
vcm vcm 0 {vcm_level}
