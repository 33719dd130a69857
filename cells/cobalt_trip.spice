* ---------------------------------------------------------------------------
* cobalt_trip.spice: top cell of the thermal-shutdown macro
* ---------------------------------------------------------------------------
* Only connects the five blocks. The cparasitic elements are estimated wire
* loads of the nets that run between blocks. They stay while the top level
* is not drawn, because the extraction of a drawn block covers only its own
* wiring.

.subckt cobalt_trip VDD VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST OTS

* blocks
xvtoi   VDD VSS VREF X X PG PC PG                      ct_vtoi
xmirror VDD PG PC VB IB_CAS VSS                        ct_mirror
xsense  VB COL IB_CAS VSS                              ct_sense
xstring VB HYS TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS ct_string
xoutput VDD VSS PG PC COL TEST HYS OTS                 ct_output

* antenna diodes at the static inputs
* The integrator's route from its trim register can be long, and the TEST
* gates are only 1.1 um2 in each block.
xdtest  VSS TEST                                       dantenna w=0.78u l=0.78u
xdtrim4 VSS TRIM4                                      dantenna w=0.78u l=0.78u
xdtrim3 VSS TRIM3                                      dantenna w=0.78u l=0.78u
xdtrim2 VSS TRIM2                                      dantenna w=0.78u l=0.78u
xdtrim1 VSS TRIM1                                      dantenna w=0.78u l=0.78u
xdtrim0 VSS TRIM0                                      dantenna w=0.78u l=0.78u

* wire loads
xwpg  PG     VSS cparasitic c=60f                      ; gate line to every PMOS copy
xwpc  PC     VSS cparasitic c=60f                      ; cascode line, same route
xwvb  VB     VSS cparasitic c=30f                      ; mirror to string and sense bases
xwcol COL    VSS cparasitic c=25f                      ; sense to output
xwhys HYS    VSS cparasitic c=25f                      ; output back to the string
xwib  IB_CAS VSS cparasitic c=15f                      ; mirror to sense cascode bias

.ends cobalt_trip
