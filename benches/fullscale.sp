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
* each code from its own operating point; Newton can miss a single jump from code 0 to code 63
op
let zero = i(vsense) * 1e6
echo "zero_ua = $&zero"
set zero_ua = "$&zero"
alter vcode dc = 63
op
let top = i(vsense) * 1e6
let nominal = 200 + 600 * v(hr)
let fs = top - $zero_ua
let fs_err = 100 * (fs / nominal - 1)
echo "fs_ua = $&fs"
echo "fs_error_pct = $&fs_err"
.endc
.end
