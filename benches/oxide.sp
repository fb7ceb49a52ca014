* lambent-idac oxide: every node through code steps and a range change, for gate-source and gate-drain voltages
.param high_range=1 code=0 iref_nom=50.79u vcm_level=1.2
.option method=gear reltol=1e-4
.include spice/idac6.spice
.include benches/fixture.inc
.param range_at=500n range_to={1 - high_range}
xdut vdd vss iref d0 d1 d2 d3 d4 d5 range iout isum idac6

* all bits rise at 300 ns and fall at 400 ns, then the range flips at 500 ns
vbits bits 0 pwl(0 0 300n 0 300.5n {vdd} 400n {vdd} 400.5n 0)
rd0 bits d0 50
rd1 bits d1 50
rd2 bits d2 50
rd3 bits d3 50
rd4 bits d4 50
rd5 bits d5 50

.control
set num_threads=1
set filetype=ascii
op
write oxide_op.raw all
tran 0.2n 700n 0 0.5n
write oxide.raw all
.endc
.end
