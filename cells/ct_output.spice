* ---------------------------------------------------------------------------
* ct_output.spice: collector load, gate chain and power-up hold
* ---------------------------------------------------------------------------

.subckt ct_output VDD VSS PG PC COL TEST HYS OTS

* ---------------------------------------------------------------------------
* Collector load, 2.0 uA
* ---------------------------------------------------------------------------
* The trip sits where VBE at this current meets VB, so the load is built from
* exactly the mirror's unit pair and not from a scaled device.

xml1  load     PG       VDD      VDD      sg13_hv_pmos w=2.5u l=2u    ; PG unit, 0.5 uA
xml2  load     PG       VDD      VDD      sg13_hv_pmos w=2.5u l=2u    ; PG unit
xml3  load     PG       VDD      VDD      sg13_hv_pmos w=2.5u l=2u    ; PG unit
xml4  load     PG       VDD      VDD      sg13_hv_pmos w=2.5u l=2u    ; PG unit
xcl1  COL      PC       load     VDD      sg13_hv_pmos w=2.5u l=1u    ; PC unit, holds load at the mirror's VSD
xcl2  COL      PC       load     VDD      sg13_hv_pmos w=2.5u l=1u    ; PC unit
xcl3  COL      PC       load     VDD      sg13_hv_pmos w=2.5u l=1u    ; PC unit
xcl4  COL      PC       load     VDD      sg13_hv_pmos w=2.5u l=1u    ; PC unit

* ---------------------------------------------------------------------------
* Gate chain
* ---------------------------------------------------------------------------

* first gate
* The weak NMOS puts the threshold near mid-supply (1.5 to 2.1 V), well clear
* of the tripped COL level and of the 0.45 V NMOS threshold at ff and 170 C.
xp1   n1       COL      VDD      VDD      sg13_hv_pmos w=0.5u l=2u    ; sets the threshold against xn1
xn1   n1       COL      VSS      VSS      sg13_hv_nmos w=0.3u l=10u   ; long, so a 0.6 V tripped COL leaks only tens of nA

* TEST gating
xpt   test_b   TEST     VDD      VDD      sg13_hv_pmos w=1u l=0.5u    ; static inverter, minimum length
xnt   test_b   TEST     VSS      VSS      sg13_hv_nmos w=1u l=0.6u    ; static inverter, minimum length

* HYS = NAND(n1, test_b)
xph1  HYS      n1       VDD      VDD      sg13_hv_pmos w=1u l=0.5u    ; drives the R2 switch gate in tens of ns
xph2  HYS      test_b   VDD      VDD      sg13_hv_pmos w=1u l=0.5u    ; TEST holds HYS high
xnh1  HYS      n1       stack    VSS      sg13_hv_nmos w=2u l=0.6u    ; series pair, twice the PMOS width
xnh2  stack    test_b   VSS      VSS      sg13_hv_nmos w=2u l=0.6u    ; series pair

* ---------------------------------------------------------------------------
* OTS driver
* ---------------------------------------------------------------------------
* OTS is taken from n1 so the tester reads the comparison in test mode too.
* The pre-driver is starved and the Miller capacitor sets the output slope,
* so the 0.5 pF load is switched in 30 to 75 ns without a current spike on VDD.

xpd   drive    n1       VDD      VDD      sg13_hv_pmos w=0.3u l=4u    ; starved, about 9 uA into the Miller cap on an edge
xnd   drive    n1       VSS      VSS      sg13_hv_nmos w=0.3u l=8u    ; starved, about 5 uA
xpo   OTS      drive    VDD      VDD      sg13_hv_pmos w=4u l=0.5u    ; output, 0.5 pF in well under 1 us
xno   OTS      drive    VSS      VSS      sg13_hv_nmos w=2u l=0.6u    ; output
xcm   OTS      drive                      cap_cmim w=8u l=8u          ; 0.1 pF Miller capacitor

* ---------------------------------------------------------------------------
* Power-up hold
* ---------------------------------------------------------------------------

* bias detect
* A PG copy is compared with a weak-inversion mirror of four whose sources
* share the rppd, so bias_ok rises once the reference current passes
* n Vt ln(4) over that resistor. That is 0.5 to 1.2 uA across corners, supply
* and temperature, above the 0.3 uA that the V-to-I start-up can pull alone
* and below the 2 uA of full bias. The threshold does not follow VDD.
xpda  sense    PG       VDD      VDD      sg13_hv_pmos w=1.25u l=2u   ; half a PG unit, 0.25 uA at full bias
xnda  sense    sense    VSS      VSS      sg13_hv_nmos w=10u l=1u     ; diode, weak inversion at the threshold
xpdb  bias_ok  PG       VDD      VDD      sg13_hv_pmos w=1.25u l=2u   ; matched to xpda
xndb1 bias_ok  sense    degen    VSS      sg13_hv_nmos w=10u l=1u     ; one of four copies of xnda
xndb2 bias_ok  sense    degen    VSS      sg13_hv_nmos w=10u l=1u     ; second of four
xndb3 bias_ok  sense    degen    VSS      sg13_hv_nmos w=10u l=1u     ; third of four
xndb4 bias_ok  sense    degen    VSS      sg13_hv_nmos w=10u l=1u     ; fourth of four
xrd   degen    VSS      VSS               rppd w=0.5u l=19.29u b=41   ; 840 um in 42 bars, 0.44 MOhm, sets the threshold with ln(4)
xcb   bias_ok  VSS                        cap_cmim w=8u l=8u          ; 0.1 pF, holds bias_ok low while PG slews
xpi   bias_low bias_ok  VDD      VDD      sg13_hv_pmos w=0.3u l=2u    ; long to limit crowbar on the slow edge
xni   bias_low bias_ok  VSS      VSS      sg13_hv_nmos w=0.3u l=2u    ; long to limit crowbar on the slow edge

* settling delay
xpc   delay    PG       VDD      VDD      sg13_hv_pmos w=0.3u l=2u    ; narrow PG copy, 0.09 to 0.11 uA
xnc   delay    bias_low VSS      VSS      sg13_hv_nmos w=0.3u l=0.6u  ; resets the cap while bias is low
xcd   delay    VSS                        cap_cmim w=23u l=23u        ; 0.8 pF, 7 to 9 us after bias is up

* hold
* COL is held one VGS above VSS, not at VSS. Holding it at VSS saturates the
* sense transistors, and their base current then pulls VB down.
xph   hold     delay    VDD      VDD      sg13_hv_pmos w=0.3u l=2u    ; long to limit crowbar on the slow ramp
xnh   hold     delay    VSS      VSS      sg13_hv_nmos w=0.3u l=2u    ; long to limit crowbar on the slow ramp
xns   COL      hold     clamp    VSS      sg13_hv_nmos w=1u l=0.6u    ; hold switch, sinks I_load
xnk   clamp    clamp    VSS      VSS      sg13_hv_nmos w=1u l=1u      ; diode, COL near 0.6 to 0.9 V while held

.ends ct_output
