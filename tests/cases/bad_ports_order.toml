# Replaces the ports line of specs/column_buffer.toml: INP and INN swapped
ports = ["VDD", "VSS", "VDDB", "VSSB", "INN", "INP", "OUT"]
