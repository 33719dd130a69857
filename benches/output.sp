output block testbench
* ---------------------------------------------------------------------------
* output.sp: collector load threshold and power-up hold
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Stand-ins
* ---------------------------------------------------------------------------

* bias stand-in
* V(level) is the reference current in uA. The input is the mirror's
* wide-swing unit stack and PC comes from a diode at half that current, which
* puts the PG unit's VSD near 0.3 V as in the macro.
.subckt bias_stand_in vdd pg pc level
gref  pg    0     level 0 1u
gcas  pc    0     level 0 0.5u
xmi1  stack pg    vdd   vdd sg13_hv_pmos w=2.5u l=2u
xmi2  stack pg    vdd   vdd sg13_hv_pmos w=2.5u l=2u
xmi3  stack pg    vdd   vdd sg13_hv_pmos w=2.5u l=2u
xmi4  stack pg    vdd   vdd sg13_hv_pmos w=2.5u l=2u
xci1  pg    pc    stack vdd sg13_hv_pmos w=2.5u l=1u
xci2  pg    pc    stack vdd sg13_hv_pmos w=2.5u l=1u
xci3  pg    pc    stack vdd sg13_hv_pmos w=2.5u l=1u
xci4  pg    pc    stack vdd sg13_hv_pmos w=2.5u l=1u
xcd   pc    pc    vdd   vdd sg13_hv_pmos w=0.5u l=2u
cpg   pg    vdd   2p
cpc   pc    vdd   1p
.ends bias_stand_in

* sense stand-in
* Sinks V(level) uA from COL and saturates below about 0.5 V like the
* cascoded npn13G2, so a tripped COL sits at 0.4 to 0.6 V.
.subckt sense_stand_in col level
bsink col 0 i = 1u*v(level)*tanh(max(v(col), 0)/0.5)
.ends sense_stand_in

* ---------------------------------------------------------------------------
* Supply and common inputs
* ---------------------------------------------------------------------------

vdd    vdd    0      pwl(0 0 10u {vdd})
vtest  test_a 0      0
rtest  test_a test   1k
vtest1 test1a 0      pwl(0 0 170u 0 170.01u {vdd})
rtest1 test1a test1  1k

* ---------------------------------------------------------------------------
* Threshold: full bias, COL sink ramped through I_load
* ---------------------------------------------------------------------------

vm1   vdd   vdd1  0
vref1 ref1  0     pwl(0 0 1u 2)
vcol1 col1s 0     pwl(0 1.0 40u 1.0 140u 3.0)
xb1   vdd   pg1   pc1   ref1  bias_stand_in
va1   col1  sink1  0
xs1   sink1 col1s sense_stand_in
x1    vdd1  0     pg1   pc1   col1  test1 hys1 ots1 ct_output
cl1   ots1  0     0.5p

* ---------------------------------------------------------------------------
* Release: start-up current, then full bias at 50 us
* ---------------------------------------------------------------------------

vm2   vdd   vdd2  0
vref2 ref2  0     pwl(0 0 1u 0.2 50u 0.2 50.1u 2)
vcol2 col2s 0     1.0
xb2   vdd   pg2   pc2   ref2  bias_stand_in
va2   col2  sink2  0
xs2   sink2 col2s sense_stand_in
x2    vdd2  0     pg2   pc2   col2  test  hys2  ots2  ct_output
cl2   ots2  0     0.5p

* ---------------------------------------------------------------------------
* Start-up current alone, 0.3 uA, and half of the reference
* ---------------------------------------------------------------------------

vref3 ref3  0     pwl(0 0 1u 0.3)
vcol3 col3s 0     1.0
xb3   vdd   pg3   pc3   ref3  bias_stand_in
va3   col3  sink3  0
xs3   sink3 col3s sense_stand_in
x3    vdd   0     pg3   pc3   col3  test  hys3  ots3  ct_output
cl3   ots3  0     0.5p

vref4 ref4  0     pwl(0 0 1u 1.0)
vcol4 col4s 0     0.5
xb4   vdd   pg4   pc4   ref4  bias_stand_in
va4   col4  sink4  0
xs4   sink4 col4s sense_stand_in
x4    vdd   0     pg4   pc4   col4  test  hys4  ots4  ct_output
cl4   ots4  0     0.5p

* ---------------------------------------------------------------------------
* Detect level: reference current ramped from 0 to 1.2 uA
* ---------------------------------------------------------------------------

vref5 ref5  0     pwl(0 0 10u 0 210u 1.2)
vcol5 col5s 0     1.0
xb5   vdd   pg5   pc5   ref5  bias_stand_in
va5   col5  sink5  0
xs5   sink5 col5s sense_stand_in
x5    vdd   0     pg5   pc5   col5  test  hys5  ots5  ct_output
cl5   ots5  0     0.5p

.control
set noaskquit
save v(vdd) v(col1) v(x1.n1) v(hys1) v(ots1) i(vm1) i(va1) v(col2) v(x2.hold) v(hys2) v(ots2) i(vm2) i(va2) v(x3.hold) v(col3) v(ots3) v(x4.hold) v(x5.bias_low) v(ref5)
tran 20n 210u 0 50n

meas tran supply find v(vdd) at=200u
let half = supply/2
let tenth = supply/10
let ninety = supply*0.9

* threshold of the first gate
meas tran col_switch find v(col1) when v(x1.n1)=$&half rise=1 td=40u
meas tran ots_rise_start when v(ots1)=$&tenth rise=1 td=40u
meas tran ots_rise_end when v(ots1)=$&ninety rise=1 td=40u
meas tran hys_tripped find v(hys1) at=165u
meas tran ots_test find v(ots1) at=200u
meas tran hys_test find v(hys1) at=200u
meas tran idd_tripped find i(vm1) at=165u
meas tran isink_tripped find i(va1) at=165u

* release after bias-up
meas tran hold_fall when v(x2.hold)=$&half fall=1
meas tran col_held find v(col2) at=53u
meas tran ots_fall_start when v(ots2)=$&ninety fall=1
meas tran ots_fall_end when v(ots2)=$&tenth fall=1
meas tran hys_released find v(hys2) at=200u
meas tran idd_released find i(vm2) at=200u
meas tran isink_released find i(va2) at=200u

* start-up current alone and half bias
meas tran hold_startup find v(x3.hold) at=210u
meas tran ots_startup find v(ots3) at=210u
meas tran hold_half find v(x4.hold) at=210u

* detect level
meas tran detect_time when v(x5.bias_low)=$&half fall=1
meas tran detect_level find v(ref5) at=detect_time

let col_threshold_v = col_switch
let hold_release_us = (hold_fall - 50u)*1e6
let hold_with_startup_only = (hold_startup gt ninety) and (ots_startup gt ninety)
let release_at_half = hold_half lt tenth
let detect_ua = detect_level
let col_held_v = col_held
let ots_rise_ns = (ots_rise_end - ots_rise_start)*1e9
let ots_fall_ns = (ots_fall_end - ots_fall_start)*1e9
let hys_tripped_v = hys_tripped
let hys_released_v = hys_released
let hys_test_v = hys_test
let ots_test_v = ots_test
let extra_tripped_ua = (idd_tripped - isink_tripped)*1e6
let extra_released_ua = (idd_released - isink_released)*1e6

echo "col_threshold_v = $&col_threshold_v"
echo "hold_release_us = $&hold_release_us"
echo "hold_with_startup_only = $&hold_with_startup_only"
echo "release_at_half = $&release_at_half"
echo "detect_ua = $&detect_ua"
echo "col_held_v = $&col_held_v"
echo "ots_rise_ns = $&ots_rise_ns"
echo "ots_fall_ns = $&ots_fall_ns"
echo "hys_tripped_v = $&hys_tripped_v"
echo "hys_released_v = $&hys_released_v"
echo "hys_test_v = $&hys_test_v"
echo "ots_test_v = $&ots_test_v"
echo "extra_tripped_ua = $&extra_tripped_ua"
echo "extra_released_ua = $&extra_released_ua"
.endc

.end
