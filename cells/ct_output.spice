* ---------------------------------------------------------------------------
* ct_output.spice: collector load, gate chain and power-up hold
* ---------------------------------------------------------------------------

.subckt ct_output VDD VSS VREF PG PC COL TEST HYS OTS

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

* first gate, a Schmitt trigger on COL
* Each OTS edge kicks COL by up to 15 mV, and COL moves about 0.47 V/mK near
* the threshold, so a plain inverter let a test-mode comparison (R2 held
* shorted) oscillate, and the PG kick of each OTS edge then carried COL on
* by 0.2 V. The feedback pair gives 0.47 to 0.56 V of hysteresis, about
* 1 mK. With COL ramped through the block's own load (output_schmitt bench,
* extracted block, every corner at its own temperature and at -40 and
* 170 C) COL falls through 1.33 to 1.94 V at the trip and rises through
* 1.83 to 2.49 V at the release, clear of the tripped COL.
xp1a  y        COL      VDD      VDD      sg13_hv_pmos w=0.8u l=2u    ; sets the falling threshold against xpf
xp1b  n1       COL      y        VDD      sg13_hv_pmos w=0.8u l=2u    ; series pair
xn1b  n1       COL      x        VSS      sg13_hv_nmos w=0.3u l=5u    ; series pair
xn1a  x        COL      VSS      VSS      sg13_hv_nmos w=0.3u l=5u    ; long, so a held COL near 0.9 V draws only nA
xpf   VSS      n1       y        VDD      sg13_hv_pmos w=1.5u l=10u   ; feedback, wide enough to outlast the PG kick of an OTS edge
xnf   VDD      n1       x        VSS      sg13_hv_nmos w=1.5u l=10u   ; feedback, long so the rising threshold stays under VDD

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
* so the 0.5 pF load is switched in 30 to 75 ns. The slow gate drive lets the
* output pair conduct together: at tt each edge draws a supply peak of 208 uA
* (rising) or 163 uA (falling) and 12.3 or 9.2 pC from VDD (schematic, output
* bench stand-ins).

xpd   drive    n1       VDD      VDD      sg13_hv_pmos w=0.3u l=4u    ; starved, about 9 uA into the Miller cap on an edge
xnd   drive    n1       VSS      VSS      sg13_hv_nmos w=0.3u l=8u    ; starved, about 5 uA
xpo   OTS      drive    VDD      VDD      sg13_hv_pmos w=4u l=0.5u    ; output, 0.5 pF in well under 1 us
xno   OTS      drive    VSS      VSS      sg13_hv_nmos w=2u l=0.6u    ; output
xcm   OTS      drive                      cap_cmim w=8u l=8u          ; 0.1 pF Miller capacitor
xnp   drive    hold     VSS      VSS      sg13_hv_nmos w=2u l=0.6u    ; hold pulls drive low, because the first gate misreads the held COL below 2 V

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

* supply detect
* Two like stacks of four PMOS, each in a well of its own on its source,
* halve VDD exactly, because the upper stack is a diode and the lower one has
* its gates on VSS and the same VSG. The comparison of that half with VREF
* puts the rising threshold at 2 VREF (2.41 V) at every corner. The lower
* stack's current biases the comparator, so the detector needs no bias and
* reads 'supply low' from 1 V up. Below 2 V that current is pA to nA, so a
* copy of PG is added to the tail and the second stage's sink. A dip of VDD
* is then answered within a few us while the bias is up.
xsa1  sa1      tap      VDD      VDD      sg13_hv_pmos w=0.3u l=10u   ; diode stack, 0.26 uA at 3.6 V, ff and -40 C
xsa2  sa2      tap      sa1      VDD      sg13_hv_pmos w=0.3u l=10u   ; diode stack
xsa3  sa3      tap      sa2      VDD      sg13_hv_pmos w=0.3u l=10u   ; diode stack
xsa4  tap      tap      sa3      VDD      sg13_hv_pmos w=0.3u l=10u   ; diode stack
xsb1  sb1      VSS      tap      tap      sg13_hv_pmos w=0.3u l=10u   ; like xsa1, gates on VSS
xsb2  sb2      VSS      sb1      tap      sg13_hv_pmos w=0.3u l=10u   ; lower stack
xsb3  sb3      VSS      sb2      tap      sg13_hv_pmos w=0.3u l=10u   ; lower stack
xsb4  sbias    VSS      sb3      tap      sg13_hv_pmos w=0.3u l=10u   ; lower stack, stays saturated over sbias
xsd   sbias    sbias    VSS      VSS      sg13_hv_nmos w=2u l=2u      ; diode, under 0.65 V so xsb4 stays saturated
xst   tail     sbias    VSS      VSS      sg13_hv_nmos w=0.5u l=2u    ; a quarter of the stack current
xsr   sref     VREF     tail     VSS      sg13_hv_nmos w=2u l=2u      ; pair, VREF takes only a gate
xsh   sup_low  tap      tail     VSS      sg13_hv_nmos w=2u l=2u      ; pair
xlr   sref     sref     VDD      VDD      sg13_hv_pmos w=2u l=2u      ; load diode
xlh   sup_low  sref     VDD      VDD      sg13_hv_pmos w=1u l=4u      ; a quarter of the diode while the supply is good, sets the dip response
xlk   keep     sref     VDD      VDD      sg13_hv_pmos w=1.5u l=2u    ; with xlh a full copy while the supply is low
xls   sup_low  sup_ok   keep     VDD      sg13_hv_pmos w=0.5u l=2u    ; switch, ln 4 of hysteresis, 0.12 to 0.21 V on VDD
xcs   sup_low  VDD                        cap_cmim w=4u l=4u          ; 25 fF, holds the second stage off while the currents are pA
xpo2  sup_ok   sup_low  VDD      VDD      sg13_hv_pmos w=0.3u l=4u    ; second stage, long for little leakage at 170 C
xno2  sup_ok   sbias    VSS      VSS      sg13_hv_nmos w=0.3u l=2u    ; second stage current sink
xco   sup_ok   VSS                        cap_cmim w=5u l=5u          ; 39 fF, outweighs the PMOS gates that pull sup_ok up on a ramp

* detector current from the bias
xpq   qbias    PG       VDD      VDD      sg13_hv_pmos w=0.3u l=4u    ; narrow PG copy, tens of nA while the bias is up
xnq   qbias    qbias    VSS      VSS      sg13_hv_nmos w=0.5u l=2u    ; diode
xtq   tail     qbias    VSS      VSS      sg13_hv_nmos w=1u l=2u      ; twice the diode, the tail sets how fast sup_low rises
xoq   sup_ok   qbias    VSS      VSS      sg13_hv_nmos w=0.5u l=2u    ; second stage sink, pulls sup_ok down in about 1 us

* hold request, NAND(bias_ok, sup_ok)
xpr1  not_ready bias_ok VDD      VDD      sg13_hv_pmos w=0.3u l=2u    ; long to limit crowbar on the slow edge
xpr2  not_ready sup_ok  VDD      VDD      sg13_hv_pmos w=0.3u l=2u    ; long to limit crowbar on the slow edge
xnr1  not_ready bias_ok ready    VSS      sg13_hv_nmos w=0.3u l=2u    ; series pair
xnr2  ready    sup_ok   VSS      VSS      sg13_hv_nmos w=0.3u l=2u    ; series pair

* settling delay
xpc   delay    PG       VDD      VDD      sg13_hv_pmos w=0.3u l=2u    ; narrow PG copy, 0.09 to 0.11 uA
xnc   delay    not_ready VSS     VSS      sg13_hv_nmos w=0.3u l=0.6u  ; resets the cap until bias and supply are up
xcd   delay    VSS                        cap_cmim w=23u l=23u        ; 0.8 pF, 7 to 9 us after both are up

* hold
* COL is held one VGS above VSS, not at VSS. Holding it at VSS saturates the
* sense transistors, and their base current then pulls VB down.
xph   hold     delay    VDD      VDD      sg13_hv_pmos w=0.3u l=2u    ; long to limit crowbar on the slow ramp
xnh   hold     delay    VSS      VSS      sg13_hv_nmos w=0.3u l=2u    ; long to limit crowbar on the slow ramp
xns   COL      hold     clamp    VSS      sg13_hv_nmos w=1u l=0.6u    ; hold switch, sinks I_load
xnk   clamp    clamp    VSS      VSS      sg13_hv_nmos w=1u l=1u      ; diode, COL near 0.6 to 0.9 V while held

.ends ct_output
