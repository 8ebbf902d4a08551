kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "gain_least_first"
about = "Amplifier DC gain"
figure = "amp_ol.gain_db"
cell = "amp"
min = 60
unit = "dB"

[[spec]]
name = "gain_least_last"
about = "Comparator preamplifier gain"
figure = "amp_ol.pre_db"
cell = "comp"
min = 20
unit = "dB"

[[spec]]
name = "delay_greatest_first"
about = "Delay, clock to q"
figure = "comp_tran.delay_ns"
cell = "comp"
max = 20
unit = "ns"

[[spec]]
name = "delay_greatest_last"
about = "Settling to 0.1 %"
figure = "top.settle_ns"
max = 100
unit = "ns"

[[spec]]
name = "vcmi"
about = "Top-plate common mode, +-20 mV"
figure = "top.vcmi_v"
min = 0.68
max = 0.72
unit = "V"

[[spec]]
name = "power"
about = "Power at tt"
figure = "top.power_mw"
max = 0.6
unit = "mW"
corners = ["tt"]

[[spec]]
name = "sndr"
about = "SNDR, model"
figure = "model.sndr_db"
min = 80
unit = "dB"

[[spec]]
name = "sinc3_bench"
about = "Failed comparisons"
figure = "sinc3.failures"
max = 0
corners = ["tt"]

[[spec]]
name = "noise"
about = "Input-referred noise"
figure = "top.noise_uv"
max = 15
unit = "uV"
stretch = true

[[spec]]
name = "spur"
about = "Supply spur, model"
figure = "model.spur_dbfs"
max = -80
unit = "dBFS"
stretch = true

[[spec]]
name = "psrr"
about = "Supply rejection at 1 MHz"
figure = "psrr.psrr_db"
cell = "amp"
min = 40
unit = "dB"
