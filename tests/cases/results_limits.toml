kind = "models"

[[spec]]
name = "density"
figure = "modulator.density_error"
max = 0.02
at = {vin = [-0.2, 0.2], mode = [0, 1]}
about = "ones density off 0.75 and 0.25"

[[spec]]
name = "headroom"
figure = "modulator.headroom_v"
min = 0.2
unit = "V"
about = "least distance of an integrator output from either rail"

[[spec]]
name = "noise_l_stretch"
figure = "noise.noise_uv"
max = 10
unit = "uV"
stretch = true
about = "mode L noise estimate, stretch"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 6
samples = 20
unit = "mV"
about = "untrimmed offset, 20 seeds"

[[spec]]
name = "sndr_l"
figure = "model.sndr_l_db"
min = 76
unit = "dB"
about = "model peak SNDR in mode L"

[[spec]]
name = "core_area"
figure = "gwasd2_integrator1.area_um2"
stretch = true
unit = "um2"
about = "area of the drawn first integrator"
