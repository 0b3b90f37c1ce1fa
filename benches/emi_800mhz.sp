* EMI offset, 400 mV at 800 MHz
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/follower_rig.inc

* From the operating point: one window before the interferer, settling of
* the loop, then two averaging windows, in periods
.param freq=800e6 amp=0.4 ramp=1u ton=0.1u powered=1 points=40
.param settle_periods=320 window_periods=40
.include $ROOT/benches/emi_run.inc
.end
