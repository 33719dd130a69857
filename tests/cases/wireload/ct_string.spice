* test input: block extraction
.subckt ct_string
Cw0 VB VSS 2f
Cw1 HYS VSS 3f
.ends
