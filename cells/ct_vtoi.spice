* ---------------------------------------------------------------------------
* ct_vtoi.spice: V-to-I converter, PC bias and start-up
* ---------------------------------------------------------------------------

.subckt ct_vtoi VDD VSS VREF X SENSE PG PC IREF

* ---------------------------------------------------------------------------
* Op-amp
* ---------------------------------------------------------------------------
* SENSE is tied to X in the top cell. It is a pin of its own only so the
* stability testbench can break the loop there.

* tail, 1 uA
xt1 cs PG VDD VDD sg13_hv_pmos w=2.5u l=2u      ; PG unit, single device, 0.68 V of VSD at ss and -40 C
xt2 cs PG VDD VDD sg13_hv_pmos w=2.5u l=2u      ; PG unit

* input pair, own n-well tied to cs
* Each side is two 4/2 um units in the order A B B A, with shorted dummies
* at both ends of the row.
xp1a o1 VREF cs cs sg13_hv_pmos w=4u l=2u       ; xp1 8/2 um in all, weak inversion, lowest VSG for the tail's headroom
xp2a nd SENSE cs cs sg13_hv_pmos w=4u l=2u      ; xp2 8/2 um in all, matched to xp1, 1 mV offset sigma
xp2b nd SENSE cs cs sg13_hv_pmos w=4u l=2u      ; xp2 unit
xp1b o1 VREF cs cs sg13_hv_pmos w=4u l=2u       ; xp1 unit

* mirror load
xn1 o1 nd VSS VSS sg13_hv_nmos w=2u l=2u        ; moderate inversion, small gm against the pair's
xn2 nd nd VSS VSS sg13_hv_nmos w=2u l=2u        ; diode

* second stage, 1 uA
xn3 gate o1 VSS VSS sg13_hv_nmos w=2u l=2u      ; two copies of xn1 at twice its current, no systematic offset
xn4 gate o1 VSS VSS sg13_hv_nmos w=2u l=2u      ; second copy
xl1 gate PG VDD VDD sg13_hv_pmos w=2.5u l=2u    ; PG unit, uncascoded, saturated up to VDD - 0.2 V
xl2 gate PG VDD VDD sg13_hv_pmos w=2.5u l=2u    ; PG unit

* compensation
xcc gate cz cap_cmim w=18.3u l=18.3u            ; 0.5 pF, unity gain near 2 MHz
xrz cz o1 VSS rppd w=0.5u l=180u                ; 100 kOhm, above 1/gm of the second stage, zero in the left half-plane

* ---------------------------------------------------------------------------
* Follower and R_vi
* ---------------------------------------------------------------------------

* follower
* The body stays at VSS. The op-amp output then still has 0.49 V to VDD
* at ss, 2.7 V and -40 C, so no isolated p-well is needed.
xf IREF gate X VSS sg13_hv_nmos w=10u l=1u      ; wide for a low VGS, 1.01 V at ss and -40 C

* R_vi, 28 units of 21.44 kOhm, typed by cells/typed.py rvi
* The bars are longer than the string's 31.45 um ones, so their head
* resistance is a smaller share and leaves a drift of about 0.06 C between
* 125 and 150 C.
xrv01 X rv01 VSS rppd w=2u l=165.68u            ; 2 um unit as in R1, 600 kOhm in all sets 2.000 uA at tt
xrv02 rv01 rv02 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv03 rv02 rv03 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv04 rv03 rv04 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv05 rv04 rv05 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv06 rv05 rv06 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv07 rv06 rv07 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv08 rv07 rv08 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv09 rv08 rv09 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv10 rv09 rv10 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv11 rv10 rv11 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv12 rv11 rv12 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv13 rv12 rv13 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv14 rv13 rv14 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv15 rv14 rv15 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv16 rv15 rv16 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv17 rv16 rv17 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv18 rv17 rv18 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv19 rv18 rv19 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv20 rv19 rv20 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv21 rv20 rv21 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv22 rv21 rv22 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv23 rv22 rv23 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv24 rv23 rv24 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv25 rv24 rv25 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv26 rv25 rv26 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv27 rv26 rv27 VSS rppd w=2u l=165.68u         ; R_vi unit
xrv28 rv27 VSS VSS rppd w=2u l=165.68u          ; R_vi unit

* ---------------------------------------------------------------------------
* Cascode bias PC
* ---------------------------------------------------------------------------
* The drop across xrc1 to xrc4 is a PG copy of I_ref times a ratio of rppd,
* so it holds the PG units' VSD near 0.3 V at every corner. The diode is a
* little denser than the PC unit and adds a small positive TC that follows
* their saturation voltage.

xpc nb PG VDD VDD sg13_hv_pmos w=2.5u l=2u      ; PG unit, 0.5 uA
xnb nb nb VSS VSS sg13_hv_nmos w=2u l=4u        ; diode, long for matching with xns
xns PC nb VSS VSS sg13_hv_nmos w=2u l=4u        ; sink, copy of xnb
xrc1 VDD rc1 VDD rppd w=0.5u l=107.14u b=1      ; 215 um with the bend, 120 kOhm, narrow since only the drop matters
xrc2 rc1 rc2 VDD rppd w=0.5u l=107.14u b=1      ; drop resistor
xrc3 rc2 rc3 VDD rppd w=0.5u l=107.14u b=1      ; drop resistor
xrc4 rc3 rc4 VDD rppd w=0.5u l=107.14u b=1      ; drop resistor
xdc PC PC rc4 VDD sg13_hv_pmos w=1u l=1u        ; 2.5 times the PC unit's current density

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* The op-amp is biased from PG, so zero current is a stable state. Until X
* passes an NMOS threshold, det stays high and the limiter pulls 0.06 to
* 0.29 uA out of PG. The detector is a level, not a power-on pulse, so a
* reference that arrives after VDD still starts the loop, and while VREF is
* low the loop rests at zero current with the start-up on. The switch sits
* between the mirror's copy and PG, so the limiter and the mirror's input
* carry their current at all times and no node is left to discharge through
* a diode once the loop runs. su itself is left with only xsm to hold it
* once the switch opens, and with its junctions alone ngspice lost the time
* step there, so it carries a gate capacitor.

xcd det VDD cap_cmim w=8.2u l=8.2u              ; 0.1 pF, det follows the VDD ramp so the start-up is armed at once
xdp det PG VDD VDD sg13_hv_pmos w=2.5u l=2u     ; PG unit, holds det high once the start-up current flows
xdx det X VSS VSS sg13_hv_nmos w=0.5u l=4u      ; long, leaks little into det while X is low
xsd sm sm VSS VSS sg13_hv_nmos w=1u l=6u       ; mirror input, carries the limiter's current at all times
xsm su sm VSS VSS sg13_hv_nmos w=1u l=6u       ; copy of the limiter's current
xss PG det su VSS sg13_hv_nmos w=0.5u l=10u     ; switch, narrow and long, 60 pA off at ff and 170 C
xcs VSS su VSS VSS sg13_hv_nmos w=5u l=10u      ; gate capacitor, gives su about 0.1 pF

* limiter, 18 PMOS of 0.3/10 um in series at full gate drive, typed by
* cells/typed.py limiter
* The string sets 0.06 to 0.28 uA over corner and supply, as one NMOS of
* 0.3/600 um would, within the PCell's 10 um length. Sixty NMOS of 10 um
* in series left the operating point of the loop without convergence. The
* mirror is 6 um long because with 4, 8 or 10 um one of the 1 ms supply
* ramps of the start-up testbench stopped on a time-step failure in the
* sense devices as they tripped.
xsl01 sl01 VSS VDD VDD sg13_hv_pmos w=0.3u l=10u
xsl02 sl02 VSS sl01 VDD sg13_hv_pmos w=0.3u l=10u
xsl03 sl03 VSS sl02 VDD sg13_hv_pmos w=0.3u l=10u
xsl04 sl04 VSS sl03 VDD sg13_hv_pmos w=0.3u l=10u
xsl05 sl05 VSS sl04 VDD sg13_hv_pmos w=0.3u l=10u
xsl06 sl06 VSS sl05 VDD sg13_hv_pmos w=0.3u l=10u
xsl07 sl07 VSS sl06 VDD sg13_hv_pmos w=0.3u l=10u
xsl08 sl08 VSS sl07 VDD sg13_hv_pmos w=0.3u l=10u
xsl09 sl09 VSS sl08 VDD sg13_hv_pmos w=0.3u l=10u
xsl10 sl10 VSS sl09 VDD sg13_hv_pmos w=0.3u l=10u
xsl11 sl11 VSS sl10 VDD sg13_hv_pmos w=0.3u l=10u
xsl12 sl12 VSS sl11 VDD sg13_hv_pmos w=0.3u l=10u
xsl13 sl13 VSS sl12 VDD sg13_hv_pmos w=0.3u l=10u
xsl14 sl14 VSS sl13 VDD sg13_hv_pmos w=0.3u l=10u
xsl15 sl15 VSS sl14 VDD sg13_hv_pmos w=0.3u l=10u
xsl16 sl16 VSS sl15 VDD sg13_hv_pmos w=0.3u l=10u
xsl17 sl17 VSS sl16 VDD sg13_hv_pmos w=0.3u l=10u
xsl18 sm VSS sl17 VDD sg13_hv_pmos w=0.3u l=10u

.ends ct_vtoi
