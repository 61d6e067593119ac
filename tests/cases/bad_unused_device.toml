# Appended to specs/column_buffer_v2.toml: a device the template never places
[devices.MX1]
model = "nfet_01v8_lvt"
w = 1.0
l = 1.0
