# Replaces the ports line of specs/column_buffer_v2.toml: INP and INN swapped
ports = ["VDD", "VSS", "VDDB", "VSSB", "INN", "INP", "OUT"]
