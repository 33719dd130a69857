output Schmitt testbench
* ---------------------------------------------------------------------------
* output_schmitt.sp: hysteresis of the first gate, COL ramped through it
* ---------------------------------------------------------------------------

vdd   vdd   0     {vdd}
vref  vref  0     1.2

* bias as the mirror builds it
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

* collector sink, ramped through the load current and back
* The block's own load pulls COL up against an NMOS mirror, so COL crosses
* the gate at about 0.05 V/us with the impedance that it sees in the macro.
* The hold has released before the ramp starts.
isink vdd   sd    pwl(0 1.6u 30u 1.6u 130u 2.4u 140u 2.4u 240u 1.6u)
xsd   sd    sd    0     0   sg13_hv_nmos w=2u l=2u
xss   col   sd    0     0   sg13_hv_nmos w=2u l=2u

* TEST low, HYS into the gate of the string's R2 switch
vtest test  0     0
vch   chan  0     0.45
xr2   chan  hys   chan  0   sg13_hv_nmos w=5u l=0.6u
cots  ots   0     0.5p

xdut vdd 0 vref pg pc col test hys ots ct_output

.control
set noaskquit
save v(vdd) v(col) v(xdut.n1) v(ots)
tran 50n 240u 0 50n

meas tran supply find v(vdd) at=20u
let half = supply/2
meas tran col_fall find v(col) when v(xdut.n1)=$&half rise=1 td=30u
meas tran col_rise find v(col) when v(xdut.n1)=$&half fall=1 td=140u
meas tran ots_low_start find v(ots) at=30u
meas tran ots_high_mid find v(ots) at=135u
meas tran ots_low_end find v(ots) at=239u
let swings_ok = (ots_low_start lt 0.1*supply) and (ots_high_mid gt 0.9*supply) and (ots_low_end lt 0.1*supply)
let hysteresis = col_rise - col_fall
echo "col_fall_v = $&col_fall"
echo "col_rise_v = $&col_rise"
echo "swings_ok = $&swings_ok"
echo "schmitt_hysteresis_v = $&hysteresis"
.endc
.end
