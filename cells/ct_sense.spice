* ---------------------------------------------------------------------------
* ct_sense.spice: npn13G2 sense device and its cascode
* ---------------------------------------------------------------------------
* Four separate instances, so each draws its own area mismatch and the
* spread of their sum is half that of one device. selft=0 on every npn13G2
* because their self-heating is a few mK and the kit's thermal node stalls
* at the picoamps they carry when cold.

.subckt ct_sense VB COL IB_CAS VSS

* sense devices, 0.5 uA each at the trip
* le and we give the emitter window of the kit's npn13G2 cell as drawn
* (0.07 x 0.90 um) in place of the model's defaults (0.12 x 0.96 um). The
* model scales with Nx alone, and VBE at 2 uA and 150 C stayed 457.54 mV at
* tt (sense_block bench, schematic, run before and after the change).
xq1 nc VB VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0 ; smallest emitter, 0.5 uA sits at the VBE the string is sized for
xq2 nc VB VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0 ; second of four
xq3 nc VB VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0 ; third of four
xq4 nc VB VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0 ; fourth of four

* cascode
xmc1 COL IB_CAS nc VSS sg13_hv_nmos w=5u l=1u       ; weak inversion at 0.5 uA, keeps VCE near 0.46 V at the trip
xmc2 COL IB_CAS nc VSS sg13_hv_nmos w=5u l=1u       ; second of four
xmc3 COL IB_CAS nc VSS sg13_hv_nmos w=5u l=1u       ; third of four
xmc4 COL IB_CAS nc VSS sg13_hv_nmos w=5u l=1u       ; fourth of four

* cascode gate bias
* A long, narrow diode runs in strong inversion, so its gate voltage rises
* with temperature as mobility falls. That cancels most of the cascode's own
* subthreshold drop when the sense devices carry only picoamps, and VCE stays
* near 0.63 V at -40 C instead of rising by a VBE's temperature swing.
xmb IB_CAS IB_CAS VSS VSS sg13_hv_nmos w=0.5u l=10u     ; about 0.45 V more VGS than the cascode at 0.5 uA
xcf IB_CAS VSS cap_cmim w=21.3u l=4.7u                ; 0.15 pF over the cascodes, holds the gate through COL's edges

.ends ct_sense
