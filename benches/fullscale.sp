* lambent-idac fullscale: output current at codes 0 and 63
.param high_range=1 code=0 iref_nom=50.79u vcm_level=1.2
.option method=gear reltol=1e-4
.include spice/idac6.spice
.include benches/fixture.inc
.include benches/decode.inc
vcode code 0 0
xdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6

.control
set num_threads=1
dc vcode 0 63 63
let iout_ua = i(vsense) * 1e6
let zero = iout_ua[0]
let top = iout_ua[1]
let nominal = 200 + 600 * v(hr)[0]
let fs_err = 100 * ((top - zero) / nominal - 1)
echo "zero_ua = $&zero"
let fs = top - zero
echo "fs_ua = $&fs"
echo "fs_error_pct = $&fs_err"
.endc
.end
