# Unclosed string in the port list
cell = "column_buffer"
kit = "sky130A"
template = "templates/column_buffer.spice.j2"
ports = ["VDD", "VSS, "VDDB"]
