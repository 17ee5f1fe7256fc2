include = "tests/cases/results_limits.toml"

[[cell]]
name = "gwasd2_integrator1"
schematic = "spice/gwasd2_integrator1.sp"

[[spec]]
name = "cm_error"
figure = "modulator.cm_error_mv"
min = -20
max = 20
unit = "mV"
about = "settled output common mode off VCM"
