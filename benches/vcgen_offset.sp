* lambent-idac vcgen_offset: vc against a driven nro, the OTA in unity gain as in the DAC
.param iu=3.174u

* vbn and vcn from the same diodes as in the DAC: 16 units at 16 Iu, and the vcn stack at 1 Iu
ivbn vdd vbn {16 * iu}
xdbn vbn vbn vss vss sg13_hv_nmos w=2u l=10u ng=1 m=16
ivcn vdd vcn {iu}
xdcnc vcn vcn ncn vss sg13_hv_nmos w=2u l=1u ng=1 m=1
xdcnb ncn vcn vss vss sg13_hv_nmos w=2u l=34u ng=1 m=1

* nr, nro and vlow held where the whole DAC puts them at code 26 at the corner, in the range that
* high_range names; the corner's parameters give the levels
.param nro_level = {high_range > 0.5 ? nro_high : nro_low}
vsup vdd 0 {vdd}
vgnd vss 0 0
vnr nr 0 {nr_level}
vnro nro 0 {nro_level}
vrl rl 0 {high_range > 0.5 ? vlow_level : 0}
vrlb rlb 0 {high_range > 0.5 ? 0 : vlow_level}

xdut vdd vss vbn vcn nr nro vc vc rl rlb vcgen

.control
set num_threads=1
op
let offset = 1e3 * (v(vc) - v(nro))
echo "offset_mv = $&offset"
.endc
.end
