* ---------------------------------------------------------------------------
* ct_string.spice: R1/R2 string with trim and hysteresis switches
* ---------------------------------------------------------------------------
* All resistors are rppd, 2 um wide like R_vi, so VB is VREF times a ratio of
* like resistors. At 27 C the rppd here is 129.2 Ohm per um plus 35 Ohm of
* heads. Every switched segment is drawn longer by its switch's Ron at the
* trip (at tt, 3.3 V, 150 C: 71 Ohm for a trim or test switch, 590 Ohm for
* the smaller R2 switch), so a segment changes VB by exactly its weight
* whether its switch is open or closed.

.subckt ct_string VB HYS TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* R1, ten units of 21.32 kOhm
xr1a VB  r1a VSS rppd w=2u l=164.7u             ; 2 um unit shared with R_vi
xr1b r1a r1b VSS rppd w=2u l=164.7u             ; R1 unit
xr1c r1b r1c VSS rppd w=2u l=164.7u             ; R1 unit
xr1d r1c r1d VSS rppd w=2u l=164.7u             ; R1 unit
xr1e r1d r1e VSS rppd w=2u l=164.7u             ; R1 unit
xr1f r1e r1f VSS rppd w=2u l=164.7u             ; R1 unit
xr1g r1f r1g VSS rppd w=2u l=164.7u             ; R1 unit
xr1h r1g r1h VSS rppd w=2u l=164.7u             ; R1 unit
xr1i r1h r1i VSS rppd w=2u l=164.7u             ; R1 unit
xr1j r1i nh  VSS rppd w=2u l=164.7u             ; R1 unit

* hysteresis, shorted while HYS is high
* Keep the R2 switch small. Its gate is the only one that moves, and the
* charge it dumps at each trip pulls VB down before R2 can raise it.
xr2 nh nt VSS rppd w=2u l=128.0u                ; 16.0 kOhm = VBE(130 C) - VBE(150 C) at 2 uA, plus Ron
xsh nh HYS nt VSS sg13_hv_nmos w=5u l=0.6u      ; 590 Ohm at the trip, small gate so HYS edges inject little charge

* test segment, open while TEST is high
xrt nt n4 VSS rppd w=2u l=158.5u                ; 20.45 kOhm = VBE(124.4 C) - VBE(150 C) at 2 uA, plus Ron
xst nt testb n4 VSS sg13_hv_nmos w=40u l=0.6u ng=4 ; same switch as the others
xti testb TEST VDD VDD sg13_hv_pmos w=1u l=0.5u ; TEST inverter, static load only
xtn testb TEST VSS VSS sg13_hv_nmos w=1u l=0.6u ; TEST inverter

* trim segments, LSB 1.0 kOhm (2.0 mV, 1.25 C)
xs4 n4 n3 VSS rppd w=2u l=124.1u                ; 16 LSB plus Ron
xw4 n4 TRIM4 n3 VSS sg13_hv_nmos w=40u l=0.6u ng=4 ; Ron 71 Ohm, leakage 0.3 nA at 170 C
xs3 n3 n2 VSS rppd w=2u l=62.18u                ; 8 LSB plus Ron
xw3 n3 TRIM3 n2 VSS sg13_hv_nmos w=40u l=0.6u ng=4 ; same Ron keeps the weights binary
xs2 n2 n1 VSS rppd w=2u l=31.22u                ; 4 LSB plus Ron
xw2 n2 TRIM2 n1 VSS sg13_hv_nmos w=40u l=0.6u ng=4 ; same switch
xs1 n1 n0 VSS rppd w=2u l=15.74u                ; 2 LSB plus Ron
xw1 n1 TRIM1 n0 VSS sg13_hv_nmos w=40u l=0.6u ng=4 ; same switch
xs0 n0 VSS VSS rppd w=2u l=8.0u                 ; 1 LSB plus Ron
xw0 n0 TRIM0 VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4 ; same switch

* VB filter
xcb VB VSS cap_cmim w=36.5u l=36.5u             ; 2.0 pF, 0.46 us with the string, keeps 10 MHz ripple off VB

.ends ct_string
