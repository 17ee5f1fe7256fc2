[[cell]]
name = "gwasd2_integrator1"
schematic = "spice/gwasd2_integrator1.sp"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 6
samples = 20
unit = "mV"
about = "untrimmed offset of the drawn first integrator, 20 seeds"
