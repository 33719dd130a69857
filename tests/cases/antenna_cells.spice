* ---------------------------------------------------------------------------
* antenna_cells.spice: hierarchy with known gate and diode areas
* ---------------------------------------------------------------------------

.subckt inner A VDD VSS
xp out A VDD VDD sg13_hv_pmos w=2u l=0.5u   ; 1 um2
xn out A VSS VSS sg13_hv_nmos
+ w=4u l=1u                                 ; 4 um2 on a continued line
xd A out VSS VSS sg13_hv_nmos w=9u l=9u     ; A on its drain only
.ends inner

.subckt cobalt_trip VDD VSS VREF TEST
xa VREF VDD VSS inner
xb VREF VDD VSS inner m=2
xc TEST VDD VSS inner
xdtest TEST VDD dpantenna w=0.78u l=0.78u
xr VREF VSS VSS rppd w=2u l=10u
* xq VREF VSS VSS sg13_hv_nmos w=100u l=100u
.ends cobalt_trip
