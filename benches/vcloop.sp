* lambent-idac vcloop: loop gain of the vc follower, injected at the OTA's inverting input
.param high_range=1 code=26 iref_nom=50.79u vcm_level=1.2
.option method=gear reltol=1e-4
.include spice/idac6.spice
.include benches/fixture.inc
.include benches/decode.inc
vcode code 0 {code}
* idac6 with its vc loop open: the same instance names as idac6, so probes read xdut.xcore.*
.subckt idac6_open vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum vc vfb
xcore vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum vc vfb idac6_core
.ends idac6_open
xdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum vc vfb idac6_open

* Series injection between the OTA's output and its own input, a gate, so that -v(vc) / v(vfb) is the
* loop gain at every frequency. The loop stays closed at DC: where the operating point needs the
* transient fallback, it then settles to the running state, which a 1 GH inductor break never reached
* (doc/failures.rst).
vinject vfb vc dc 0 ac 1

.control
set num_threads=1
op
let offset = 1e3 * (v(xdut.xcore.nr) - v(isum))
echo "replica_offset_mv = $&offset"
* current left in the off side of the range steering pair
let steer_a = @n.xdut.xcore.xvcg.xmsa.nsg13_hv_nmos[ids]
let steer_b = @n.xdut.xcore.xvcg.xmsb.nsg13_hv_nmos[ids]
let leak = 1e6 * (steer_a * v(hr) + steer_b * (1 - v(hr)))
echo "steer_leak_ua = $&leak"
ac dec 40 1e2 1e10
let loop = -v(vc) / v(vfb)
let loop_mag = mag(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity when loop_mag = 1 fall = 1
meas ac phase find loop_deg at = unity
let pm = 180 + phase
let unity_mhz = unity / 1e6
echo "pm_deg = $&pm"
echo "unity_mhz = $&unity_mhz"
.endc
.end
