* test input: block extraction
.subckt ct_sense
Cw0 VB VSS 1f
Cw1 COL VSS 2f
Cw2 IB_CAS VSS 1f
.ends
