* lambent-idac ac: small-signal current into node A at one code
.param high_range=1 code=32 iref_nom=50.79u vcm_level=1.2
.option method=gear reltol=1e-4
.include spice/idac6.spice
.include benches/fixture.inc
.include benches/decode.inc
vcode code 0 {code}
xdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6
iinj 0 isum dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
ac dec 40 1e5 3e9
let gain = mag(i(vsense))
wrdata ac.dat gain
.endc
.end
