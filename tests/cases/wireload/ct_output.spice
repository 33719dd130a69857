* test input: block extraction
.subckt ct_output
Cw0 PG VSS 4f
Cw1 PC VSS 2f
Cw2 COL VSS 1f
Cw3 HYS VSS 2f
.ends
