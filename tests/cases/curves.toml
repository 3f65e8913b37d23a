# ------------------------------------------------------------------------------
# curves.toml  Configuration that test_curves.py hands to doc/curves.py
# ------------------------------------------------------------------------------
# Read by curves.py and by fake_signoff.py, never by signoff: the edges and
# the ramp start are those of step_two_exp.txt and startup_ramp.txt.
include = ["tests/cases/curves_corners.toml"]

[[bench]]
name = "load_step"
deck = "benches/load_step.sp"
post = "python3 benches/step.py step.dat --rise 1e-6 1.1e-6 --fall 5e-6 5.1e-6"

[[bench]]
name = "loop"
deck = "benches/loop.sp"
post = "python3 benches/margin.py loop.dat"

[[bench]]
name = "psr"
deck = "benches/psr.sp"
post = "python3 benches/psr.py psr.dat"

[[bench]]
name = "startup"
deck = "benches/startup.sp"
post = "python3 benches/startup.py startup.dat --ramp-start 1e-6"
