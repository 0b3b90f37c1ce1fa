# Rows for the characteristics table tests

kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "noise_100khz"
figure = "noise.en_nv"
max = 25
unit = "nV/rtHz"
about = "input-referred noise density at 100 kHz"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 2.5
unit = "mV"
samples = 30
statistic = "sigma"
corners = ["tt"]
about = "input offset voltage, standard deviation of 30 mismatch samples"

[[spec]]
name = "dc_gain"
figure = "loopgain.gain_db"
min = 65
unit = "dB"
about = "open-loop DC gain"

[[spec]]
name = "headroom"
figure = "headroom.sat_margin_mv"
min = 0
unit = "mV"
corners = ["ss_cold"]
about = "least Vds minus Vdsat over the input-stage devices"

[[spec]]
name = "ct_residual"
figure = "ct_balance.residual_pct"
unit = "%"
stretch = true
about = "residual of gm1 CT1 against gmb1 Cgs1"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 20
unit = "us"
at = {ramp_us = [1, 1000]}
about = "start-up time after a supply ramp"

[[spec]]
name = "model_agreement"
figure = "model.agreement_db"
max = 3
unit = "dB"
about = "model against transistors"
