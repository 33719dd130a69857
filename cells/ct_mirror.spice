* ---------------------------------------------------------------------------
* ct_mirror.spice: cascoded PMOS reference mirror
* ---------------------------------------------------------------------------
* Wide-swing cascode. The input diode is tied at the cascode's drain, so the
* follower in ct_vtoi pulls its current straight out of PG. Every branch is
* built from one unit pair (PG unit over PC unit) so copies ratio exactly.

.subckt ct_mirror VDD PG PC I1 IB_CAS VSS

* input, 2 uA from the follower
xmin1 ain PG VDD VDD sg13_hv_pmos w=2.5u l=2u   ; PG unit, 0.5 uA, about 0.15 V overdrive at 150 C
xmin2 ain PG VDD VDD sg13_hv_pmos w=2.5u l=2u   ; PG unit
xmin3 ain PG VDD VDD sg13_hv_pmos w=2.5u l=2u   ; PG unit
xmin4 ain PG VDD VDD sg13_hv_pmos w=2.5u l=2u   ; PG unit
xcin1 PG PC ain VDD sg13_hv_pmos w=2.5u l=1u    ; PC unit, short since only its VSD matters
xcin2 PG PC ain VDD sg13_hv_pmos w=2.5u l=1u    ; PC unit
xcin3 PG PC ain VDD sg13_hv_pmos w=2.5u l=1u    ; PC unit
xcin4 PG PC ain VDD sg13_hv_pmos w=2.5u l=1u    ; PC unit

* string current I1, 2 uA
xmi11 ai1 PG VDD VDD sg13_hv_pmos w=2.5u l=2u   ; PG unit, matched to the input
xmi12 ai1 PG VDD VDD sg13_hv_pmos w=2.5u l=2u   ; PG unit
xmi13 ai1 PG VDD VDD sg13_hv_pmos w=2.5u l=2u   ; PG unit
xmi14 ai1 PG VDD VDD sg13_hv_pmos w=2.5u l=2u   ; PG unit
xci11 I1 PC ai1 VDD sg13_hv_pmos w=2.5u l=1u    ; PC unit, holds ai1 at ain for any VB
xci12 I1 PC ai1 VDD sg13_hv_pmos w=2.5u l=1u    ; PC unit
xci13 I1 PC ai1 VDD sg13_hv_pmos w=2.5u l=1u    ; PC unit
xci14 I1 PC ai1 VDD sg13_hv_pmos w=2.5u l=1u    ; PC unit

* sense cascode bias, 0.5 uA
xmib1 aib PG VDD VDD sg13_hv_pmos w=2.5u l=2u   ; PG unit
xcib1 IB_CAS PC aib VDD sg13_hv_pmos w=2.5u l=1u ; PC unit

* bypass to VDD
* PG and PC follow VDD through these, so 10 MHz supply ripple leaves the
* gate-source voltages of every copy nearly unchanged. Bottom plates sit on
* VDD because their substrate capacitance would otherwise load the gate lines.
xcpg PG VDD cap_cmim w=36.5u l=36.5u            ; 2.0 pF, 40 times the gate line's load to VSS
xcpc PC VDD cap_cmim w=26u l=26u                ; 1.0 pF

.ends ct_mirror
