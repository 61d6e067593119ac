cell = "column_buffer"
kit = "sky130A"
ports = ["VDD", "VSS", "VDDB", "VSSB", "INP", "INN", "OUT"]

[devices.M1]
model = "nfet_01v8_lvt"
w = 4.0
l = 2.0

