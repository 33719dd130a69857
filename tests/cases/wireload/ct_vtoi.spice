* test input: block extraction
.subckt ct_vtoi
Cw0 PG VSS 5f
Cw1 IREF VSS 3f
Cw2 PC VSS 4f
Cw3 X VSS 0.5f
Cw4 SENSE VSS 0.5f
.ends
