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

[[spec]]
name = "gain2_cf_phase_margin"
figure = "gain2.gain2_cf_pm_deg"
unit = "deg"
stretch = true
about = "phase margin in a gain of 2 with 3.3 pF across the feedback resistor"

[[spec]]
name = "supply_pin_offset"
figure = "supply_pin.offset_mv"
max = 50
unit = "mV"
about = "supply-pin EMI offset"

[[spec]]
name = "psrr_1khz"
figure = "psrr.psrr_1khz_db"
unit = "dB"
stretch = true
about = "supply rejection, 1 kHz"

[[spec]]
name = "psrr_100khz"
figure = "psrr.psrr_100khz_db"
unit = "dB"
stretch = true
about = "supply rejection, 100 kHz"

[[spec]]
name = "en_low_supply"
figure = "en_low.en_low_supply_ua"
unit = "uA"
stretch = true
about = "supply current with EN low"

[[spec]]
name = "en_low_out_leakage"
figure = "en_low.en_low_out_leak_na"
unit = "nA"
stretch = true
about = "OUT's leakage with EN low"

[[spec]]
name = "enable_time"
figure = "en_low.enable_time_us"
unit = "us"
stretch = true
about = "time from EN's rise until OUT is within 5 mV of INP"
