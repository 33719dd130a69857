* ---------------------------------------------------------------------------
* antenna_unknown.spice: a device with no antenna rule
* ---------------------------------------------------------------------------

.subckt cobalt_trip VDD VSS VREF TEST
xv VREF VSS VSS sg13_hv_varicap w=1u l=1u
.ends cobalt_trip
