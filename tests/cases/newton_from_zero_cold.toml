# The fullscale deck's first point with ngspice's default options, for signoff/pending
# newton_from_zero_cold. Outside CI: at tt, 3.3 V, -40 C it is expected to find no operating point.
#   signoff sim tests/cases/newton_from_zero_cold.toml newton_defaults --corner tt --samples 0 --at vdd=3.3 --at temp=-40
include = "signoff/idac.toml"

[[bench]]
name = "newton_defaults"
deck = "tests/cases/newton_from_zero_cold.sp"
