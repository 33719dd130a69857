* test input: flat macro with a few capacitors on the top nets
.subckt cobalt_trip VDD VSS
Cw0 pg VSS 30f
Cw1 pg VDD 10f
Cw2 pc VSS 25f
Cw3 vb VSS 8e-15
Cw4 col VSS 6f
Cw5 hys col 1f
Cw6 hys VSS 9f
Cw7 ib_cas VSS 4f
Cw8 x VSS 2f
.ends
