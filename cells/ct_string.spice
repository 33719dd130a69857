* ---------------------------------------------------------------------------
* ct_string.spice: R1/R2 string with trim and hysteresis switches
* ---------------------------------------------------------------------------
* Every resistor is a straight 2 um rppd bar (b=0) in one row of 72 slots at
* a 2.9 um pitch, with a dummy bar tied to VSS in slots 0 and 71 (drawn only).
* R1 takes slots 1 to 26 and 45 to 70, and the switched segments lie between
* its halves, so a gradient along the row moves all of them alike. In the
* kit's model at 27 C and tt a bar is 129.22 Ohm per um plus 35 Ohm of heads,
* and an ngspice operating point of each segment on its own (schematic, 27 C,
* tt) puts every segment within 0.02% of the single bar it replaced. Every
* switched segment is drawn longer by its switch's Ron at the trip (at tt,
* 3.3 V, 150 C: 71 Ohm for a trim or test switch, 590 Ohm for the smaller R2
* switch), so a segment changes VB by exactly its weight whether its switch
* is open or closed.

.subckt ct_string VB HYS TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* R1, 52 bars of 4.10 kOhm, typed by cells/typed.py r1
xr1_01 VB  r01 VSS rppd w=2u l=31.45u           ; slot 1, R1 split over both ends of the row
xr1_02 r01 r02 VSS rppd w=2u l=31.45u           ; slot 2
xr1_03 r02 r03 VSS rppd w=2u l=31.45u           ; slot 3
xr1_04 r03 r04 VSS rppd w=2u l=31.45u           ; slot 4
xr1_05 r04 r05 VSS rppd w=2u l=31.45u           ; slot 5
xr1_06 r05 r06 VSS rppd w=2u l=31.45u           ; slot 6
xr1_07 r06 r07 VSS rppd w=2u l=31.45u           ; slot 7
xr1_08 r07 r08 VSS rppd w=2u l=31.45u           ; slot 8
xr1_09 r08 r09 VSS rppd w=2u l=31.45u           ; slot 9
xr1_10 r09 r10 VSS rppd w=2u l=31.45u           ; slot 10
xr1_11 r10 r11 VSS rppd w=2u l=31.45u           ; slot 11
xr1_12 r11 r12 VSS rppd w=2u l=31.45u           ; slot 12
xr1_13 r12 r13 VSS rppd w=2u l=31.45u           ; slot 13
xr1_14 r13 r14 VSS rppd w=2u l=31.45u           ; slot 14
xr1_15 r14 r15 VSS rppd w=2u l=31.45u           ; slot 15
xr1_16 r15 r16 VSS rppd w=2u l=31.45u           ; slot 16
xr1_17 r16 r17 VSS rppd w=2u l=31.45u           ; slot 17
xr1_18 r17 r18 VSS rppd w=2u l=31.45u           ; slot 18
xr1_19 r18 r19 VSS rppd w=2u l=31.45u           ; slot 19
xr1_20 r19 r20 VSS rppd w=2u l=31.45u           ; slot 20
xr1_21 r20 r21 VSS rppd w=2u l=31.45u           ; slot 21
xr1_22 r21 r22 VSS rppd w=2u l=31.45u           ; slot 22
xr1_23 r22 r23 VSS rppd w=2u l=31.45u           ; slot 23
xr1_24 r23 r24 VSS rppd w=2u l=31.45u           ; slot 24
xr1_25 r24 r25 VSS rppd w=2u l=31.45u           ; slot 25
xr1_26 r25 r26 VSS rppd w=2u l=31.45u           ; slot 26
xr1_27 r26 r27 VSS rppd w=2u l=31.45u           ; slot 70, reached under the row from slot 26
xr1_28 r27 r28 VSS rppd w=2u l=31.45u           ; slot 69
xr1_29 r28 r29 VSS rppd w=2u l=31.45u           ; slot 68
xr1_30 r29 r30 VSS rppd w=2u l=31.45u           ; slot 67
xr1_31 r30 r31 VSS rppd w=2u l=31.45u           ; slot 66
xr1_32 r31 r32 VSS rppd w=2u l=31.45u           ; slot 65
xr1_33 r32 r33 VSS rppd w=2u l=31.45u           ; slot 64
xr1_34 r33 r34 VSS rppd w=2u l=31.45u           ; slot 63
xr1_35 r34 r35 VSS rppd w=2u l=31.45u           ; slot 62
xr1_36 r35 r36 VSS rppd w=2u l=31.45u           ; slot 61
xr1_37 r36 r37 VSS rppd w=2u l=31.45u           ; slot 60
xr1_38 r37 r38 VSS rppd w=2u l=31.45u           ; slot 59
xr1_39 r38 r39 VSS rppd w=2u l=31.45u           ; slot 58
xr1_40 r39 r40 VSS rppd w=2u l=31.45u           ; slot 57
xr1_41 r40 r41 VSS rppd w=2u l=31.45u           ; slot 56
xr1_42 r41 r42 VSS rppd w=2u l=31.45u           ; slot 55
xr1_43 r42 r43 VSS rppd w=2u l=31.45u           ; slot 54
xr1_44 r43 r44 VSS rppd w=2u l=31.45u           ; slot 53
xr1_45 r44 r45 VSS rppd w=2u l=31.45u           ; slot 52
xr1_46 r45 r46 VSS rppd w=2u l=31.45u           ; slot 51
xr1_47 r46 r47 VSS rppd w=2u l=31.45u           ; slot 50
xr1_48 r47 r48 VSS rppd w=2u l=31.45u           ; slot 49
xr1_49 r48 r49 VSS rppd w=2u l=31.45u           ; slot 48
xr1_50 r49 r50 VSS rppd w=2u l=31.45u           ; slot 47
xr1_51 r50 r51 VSS rppd w=2u l=31.45u           ; slot 46
xr1_52 r51 nh  VSS rppd w=2u l=31.45u           ; slot 45

* hysteresis, shorted while HYS is high
* Keep the R2 switch small. Its gate is the only one that moves, and the
* charge it dumps at each trip pulls VB down before R2 can raise it.
xr2_1 nh  h1  VSS rppd w=2u l=31.80u            ; slot 44, R2 is 16.0 kOhm = VBE(130 C) - VBE(150 C) at 2 uA, plus Ron
xr2_2 h1  h2  VSS rppd w=2u l=31.80u            ; slot 43
xr2_3 h2  h3  VSS rppd w=2u l=31.80u            ; slot 42
xr2_4 h3  nt  VSS rppd w=2u l=31.80u            ; slot 41
xsh nh HYS nt VSS sg13_hv_nmos w=5u l=0.6u      ; 590 Ohm at the trip, small gate so HYS edges inject little charge

* test segment, open while TEST is high
xrt_1 nt  t1  VSS rppd w=2u l=31.48u            ; slot 40, 20.45 kOhm = VBE(124.4 C) - VBE(150 C) at 2 uA, plus Ron
xrt_2 t1  t2  VSS rppd w=2u l=31.48u            ; slot 39
xrt_3 t2  t3  VSS rppd w=2u l=31.48u            ; slot 38
xrt_4 t3  t4  VSS rppd w=2u l=31.48u            ; slot 37
xrt_5 t4  n4  VSS rppd w=2u l=31.48u            ; slot 36
xst nt testb n4 VSS sg13_hv_nmos w=40u l=0.6u ng=4 ; same switch as the others
xti testb TEST VDD VDD sg13_hv_pmos w=1u l=0.5u ; TEST inverter, static load only
xtn testb TEST VSS VSS sg13_hv_nmos w=1u l=0.6u ; TEST inverter

* trim segments, LSB 1.0 kOhm (2.0 mV, 1.25 C)
xs4_1 n4  s41 VSS rppd w=2u l=30.82u            ; slot 35, TRIM4 is 16 LSB plus Ron in four bars
xs4_2 s41 s42 VSS rppd w=2u l=30.82u            ; slot 34
xs4_3 s42 s43 VSS rppd w=2u l=30.82u            ; slot 33
xs4_4 s43 n3  VSS rppd w=2u l=30.82u            ; slot 32
xw4 n4 TRIM4 n3 VSS sg13_hv_nmos w=40u l=0.6u ng=4 ; Ron 71 Ohm, leakage 0.3 nA at 170 C
xs3_1 n3  s31 VSS rppd w=2u l=30.95u            ; slot 31, TRIM3 is 8 LSB plus Ron in two bars
xs3_2 s31 n2  VSS rppd w=2u l=30.95u            ; slot 30
xw3 n3 TRIM3 n2 VSS sg13_hv_nmos w=40u l=0.6u ng=4 ; same Ron keeps the weights binary
xs2 n2 n1 VSS rppd w=2u l=31.22u                ; slot 29, 4 LSB plus Ron
xw2 n2 TRIM2 n1 VSS sg13_hv_nmos w=40u l=0.6u ng=4 ; same switch
xs1 n1 n0 VSS rppd w=2u l=15.74u                ; slot 28, 2 LSB plus Ron
xw1 n1 TRIM1 n0 VSS sg13_hv_nmos w=40u l=0.6u ng=4 ; same switch
xs0 n0 VSS VSS rppd w=2u l=8.0u                 ; slot 27, 1 LSB plus Ron
xw0 n0 TRIM0 VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4 ; same switch

* VB filter
xcb VB VSS cap_cmim w=36.5u l=36.5u             ; 2.0 pF, 0.46 us with the string, keeps 10 MHz ripple off VB

.ends ct_string
