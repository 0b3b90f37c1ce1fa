# Reported rows for the characteristics table tests

include = "ibastil.limits.toml"

[[spec]]
name = "input_cap_1mhz"
figure = "input_cap.cin_1mhz_pf"
unit = "pF"
stretch = true
about = "input capacitance at INP, 1 MHz"

[[spec]]
name = "input_cap_100mhz"
figure = "input_cap.cin_100mhz_pf"
unit = "pF"
stretch = true
about = "input capacitance at INP, 100 MHz"

[[spec]]
name = "input_cap_800mhz"
figure = "input_cap.cin_800mhz_pf"
unit = "pF"
stretch = true
about = "input capacitance at INP, 800 MHz"

[[spec]]
name = "gain2_phase_margin"
figure = "gain2.gain2_pm_deg"
unit = "deg"
stretch = true
about = "phase margin in a gain of 2"
