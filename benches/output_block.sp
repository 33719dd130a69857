output block testbench
* ---------------------------------------------------------------------------
* output_block.sp: COL sink current at which OTS flips, ct_output alone
* ---------------------------------------------------------------------------

vdd vdd 0 {vdd}
vref vref 0 1.2

* bias as the mirror builds it
* 2 uA pulled out of a wide-swing PG/PC unit stack, PC from a PMOS diode at
* 0.5 uA and 480 kOhm, so the PG units sit near 0.3 V of VSD as in the macro.
ipg   pg    0     2u
xmi1  stack pg    vdd   vdd sg13_hv_pmos w=2.5u l=2u
xmi2  stack pg    vdd   vdd sg13_hv_pmos w=2.5u l=2u
xmi3  stack pg    vdd   vdd sg13_hv_pmos w=2.5u l=2u
xmi4  stack pg    vdd   vdd sg13_hv_pmos w=2.5u l=2u
xci1  pg    pc    stack vdd sg13_hv_pmos w=2.5u l=1u
xci2  pg    pc    stack vdd sg13_hv_pmos w=2.5u l=1u
xci3  pg    pc    stack vdd sg13_hv_pmos w=2.5u l=1u
xci4  pg    pc    stack vdd sg13_hv_pmos w=2.5u l=1u
rpc   vdd   rc    480k
xdc   pc    pc    rc    vdd sg13_hv_pmos w=1u l=1u
ipc   pc    0     0.5u

* collector sink
* An NMOS mirror stands in for the cascoded sense devices, and the meter
* reads what it really sinks.
isink vdd   sd    2u
xsd   sd    sd    0     0   sg13_hv_nmos w=2u l=2u
xss   sink  sd    0     0   sg13_hv_nmos w=2u l=2u
vcol  col   sink  0

* TEST low, HYS into the gate of the string's R2 switch
vtest test  0     0
vch   chan  0     0.45
xr2   chan  hys   chan  0   sg13_hv_nmos w=5u l=0.6u
cots  ots   0     0.5p

xdut vdd 0 vref pg pc col test hys ots ct_output

.control
set noaskquit

* The sweep stops at 2.1 uA. Further up COL sits near VSS, the hold's clamp
* node floats at -40 C, and the operating point needs the transient fallback.
dc isink 1.8u 2.1u 0.2n
meas dc supply find v(vdd) at=2u
let half = supply/2
let sink_ua = i(vcol)*1e6
meas dc flip_ua find sink_ua when v(ots)=$&half rise=1
meas dc col_flip find v(col) when v(ots)=$&half rise=1
meas dc ots_before find v(ots) at=1.801u
meas dc ots_after find v(ots) at=2.099u
let ots_swing = (ots_after - ots_before)/supply
echo "threshold_ua = $&flip_ua"
echo "col_at_flip_v = $&col_flip"
echo "ots_swing = $&ots_swing"
.endc
.end
