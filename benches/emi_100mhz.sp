* EMI offset, 400 mV at 100 MHz
.include $ROOT/spice/ibastil.spice
.include $ROOT/benches/follower_rig.inc

* From the operating point: one window before the interferer, settling of
* the loop, then two averaging windows, in periods
.param freq=100e6 amp=0.4 ramp=1u ton=0.3u powered=1 points=100
.param settle_periods=20 window_periods=10
.include $ROOT/benches/emi_run.inc
.end
