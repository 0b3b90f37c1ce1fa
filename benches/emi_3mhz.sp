* EMI offset, 400 mV at 3 MHz
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/follower_rig.inc

* From the operating point: one window before the interferer, settling of
* the loop, then two averaging windows, in periods
.param freq=3e6 amp=0.4 ramp=1u ton=1.2u powered=1 points=400
.param settle_periods=4 window_periods=3
.include $ROOT/benches/emi_run.inc
.end
