# The specification of vdta_osc without its slow corner.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "fast"
process = "ff"
vdd = 3.63
temp = 0
res = "bcs"
cap = "bcs"

[[spec]]
name = "f0_low"
figure = "tune.f_low_mhz"
max = 2.0
unit = "MHz"
about = "f0 at the lowest gm2 bias, 0 and 85 C"
at = {temp = [0, 85]}

[[spec]]
name = "f0_high"
figure = "tune.f_high_mhz"
min = 8.0
unit = "MHz"
about = "f0 at the highest gm2 bias, 0 and 85 C"
at = {temp = [0, 85]}

[[spec]]
name = "startup"
figure = "startup.t90_us"
max = 5.0
unit = "us"
about = "enable to 90 % of settled amplitude at 4 MHz"

[[spec]]
name = "phase"
figure = "steady.phase_error_deg"
max = 3.0
unit = "deg"
samples = 30
about = "adjacent-output phase error from 90 degrees at 4 MHz, mismatch"

[[spec]]
name = "phase_corners"
figure = "steady.phase_error_deg"
max = 3.0
unit = "deg"
about = "adjacent-output phase error from 90 degrees at 4 MHz"

[[spec]]
name = "thd"
figure = "steady.thd_pct"
max = 3.0
unit = "%"
about = "THD of Vo1 at 4 MHz"

[[spec]]
name = "idd_active"
figure = "tune.idd_max_ua"
max = 400
unit = "uA"
about = "active supply current, the larger of the two tuning ends"

[[spec]]
name = "idd_off"
figure = "powerdown.idd_na"
max = 50
unit = "nA"
about = "supply current with enable low"
corners = ["tt"]
reason = "the power-down limit is specified at typical and 27 C only"

[[spec]]
name = "f0_prediction"
figure = "startup.f0_error_pct"
max = 10
unit = "%"
about = "sizing tool's f0 against the extracted transient"

[[spec]]
name = "startup_prediction"
figure = "startup.t90_error_pct"
max = 10
unit = "%"
about = "sizing tool's start-up time against the extracted transient"

[[spec]]
name = "area"
figure = "vdta_osc.area_um2"
max = 40000
unit = "um2"
stretch = true

[[spec]]
name = "vo1_amplitude"
figure = "steady.vo1_peak_mv"
min = 300
unit = "mV"
about = "peak amplitude of Vo1 at 4 MHz"
stretch = true
