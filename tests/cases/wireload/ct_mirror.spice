* test input: block extraction
.subckt ct_mirror
Cw0 PG VSS 6f
Cw1 PC VSS 3f
Cw2 I1 VSS 2f
Cw3 IB_CAS VSS 1f
.ends
