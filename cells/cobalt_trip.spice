* ---------------------------------------------------------------------------
* cobalt_trip.spice: top cell of the thermal-shutdown macro
* ---------------------------------------------------------------------------
* Connects the five blocks and puts an antenna diode on each static input.

.subckt cobalt_trip VDD VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST OTS

* blocks
xvtoi   VDD VSS VREF X X PG PC PG                      ct_vtoi
xmirror VDD PG PC VB IB_CAS VSS                        ct_mirror
xsense  VB COL IB_CAS VSS                              ct_sense
xstring VB HYS TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS ct_string
xoutput VDD VSS VREF PG PC COL TEST HYS OTS            ct_output

* antenna diodes at the static inputs
* The integrator's route from its trim register can be long, and the TEST
* gates are only 1.1 um2 in each block. The P+ diodes sit in a well on VDD,
* because the kit's N+ diode model stalls ngspice in supply ramps.
xdtest  TEST  VDD                                      dpantenna w=0.78u l=0.78u
xdtrim4 TRIM4 VDD                                      dpantenna w=0.78u l=0.78u
xdtrim3 TRIM3 VDD                                      dpantenna w=0.78u l=0.78u
xdtrim2 TRIM2 VDD                                      dpantenna w=0.78u l=0.78u
xdtrim1 TRIM1 VDD                                      dpantenna w=0.78u l=0.78u
xdtrim0 TRIM0 VDD                                      dpantenna w=0.78u l=0.78u

* wire loads
* Top-level wiring of the drawn macro: Magic's capacitance on each net of the
* whole extraction less what the blocks' own extractions hold (make wireload
* on the layout of commit 14dfd35). The flat macro carries them itself, so
* the LVS netlist drops these lines.
xwpg  PG     VSS cparasitic c=15.6f                    ; vtoi to the mirror and the output block
xwpc  PC     VSS cparasitic c=15.6f                    ; same route
xwvb  VB     VSS cparasitic c=4.0f                     ; mirror to the sense bases and the string
xwcol COL    VSS cparasitic c=2.5f                     ; output down to the sense block
xwhys HYS    VSS cparasitic c=9.5f                     ; output down to the R2 switch
xwib  IB_CAS VSS cparasitic c=2.6f                     ; mirror to the cascode gates
xwx   X      VSS cparasitic c=1.1f                     ; SENSE to X at the vtoi's edge

.ends cobalt_trip
