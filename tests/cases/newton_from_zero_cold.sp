* lambent-idac: operating point with ngspice's default options (evidence of signoff/pending newton_from_zero_cold)
.param high_range=0 code=0 iref_nom=50.79u vcm_level=1.2
.option method=gear reltol=1e-4
.include spice/idac6.spice
.include benches/fixture.inc
.include benches/decode.inc
vcode code 0 0
xdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6

.control
set num_threads=1
* back to ngspice's default: Newton from zero before gmin stepping
option noopiter=0
op
let zero = i(vsense) * 1e6
echo "zero_ua = $&zero"
.endc
.end
