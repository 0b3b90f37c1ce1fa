* EMI offset, 400 mV, at a frequency set per run
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/follower_rig.inc

* Defaults for a run by hand at 10 MHz. crossings/sweep.py sets freq, ton,
* points and both period counts of each run with --at.
.param freq=10e6 amp=0.4 ramp=1u ton=0.5u powered=1 points=200
.param settle_periods=14 window_periods=3
.include $ROOT/benches/emi_run.inc
.end
