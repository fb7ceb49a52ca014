* lambent-idac testbench fixture: supply, reference, range pin and load

* Some mismatch samples at ss_cold leave NaN in the first Newton iteration from zero, and every
* later gmin or source step then starts from it; going straight to gmin stepping avoids that and
* adds nothing to the circuit (doc/failures.rst, operating point without the shunt option).
.option noopiter
* Newton from the previous point of the linearity sweep seldom converges, however many iterations
* it gets, so each code step ends in gmin stepping; 20 iterations before it took the sweep from
* 101 s (100 iterations) to 51 s at tt, with the same currents to 0.2 pA.
.option itl2=20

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
