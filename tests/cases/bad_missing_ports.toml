cell = "column_buffer"
kit = "sky130A"
template = "templates/column_buffer.spice.j2"

[devices.M1]
model = "nfet_01v8_lvt"
w = 4.0
l = 2.0

