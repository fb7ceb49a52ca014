* lambent-idac sink_ratio: the sink in the high range, iout held at 1.2 V
* python/post.py sink_ratio adds the current of each unit's bottom fingers, found by their connections
.param iu=3.175u vlow_level={vdd-1.45}
.option method=gear reltol=1e-4
vgnd vss 0 0

* ibias feeds 12 Iu into the diode and 12 Iu into the cascode gate
ibs 0 vbs {12*iu}
ics 0 vcs {12*iu}

* high range: rl at vlow and rlb at vss, as the range drivers give them
vrl rl 0 {vlow_level}
vrlb rlb 0 0

vout iout 0 1.2

xdut vss iout vbs vcs rl rlb sink

.control
set num_threads=1
op
let iout_ua = -i(vout) * 1e6
let bias_ua = @ibs[current] * 1e6
echo "iout_ua = $&iout_ua"
echo "bias_ua = $&bias_ua"
.endc
.end
