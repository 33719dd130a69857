output block testbench
* ---------------------------------------------------------------------------
* output.sp: collector load threshold, logic, power-up hold and edges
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

* next stages
* HYS drives the gate of the string's R2 switch, COL carries its wire.
.subckt output_load col hys ots
vchannel channel 0     0.45
xswitch  channel hys   channel 0 sg13_hv_nmos w=5u l=0.6u
ccol     col     0     25f
cots     ots     0     0.5p
.ends output_load

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------

vdd    vdd    0      pwl(0 0 10u {vdd})
vref   vref   0      1.2

* ---------------------------------------------------------------------------
* Threshold, logic and edges: sink ramped through I_load and back
* ---------------------------------------------------------------------------

vtest1  test1s 0      pwl(0 0 100u 0 100.1u {vdd})
rtest1  test1s test1  1k
vref1   ref1   0      pwl(0 0 10u 0 11u 2)
vsink1  sink1s 0      pwl(0 1 40u 1 90u 3 120u 3 170u 1)
vmeter1 vdd    vdd1   0
vcol1   col1   sink1  0
xbias1  vdd    pg1    pc1    ref1   bias_stand_in
xsense1 sink1  sink1s sense_stand_in
xdut1   vdd1   0      vref   pg1    pc1    col1   test1  hys1   ots1   ct_output
xload1  col1   hys1   ots1   output_load

* load current at a fixed COL, and the clamp while held
vref0   ref0   0      pwl(0 0 10u 0 11u 2)
vcol0   col0   0      1.0
xbias0  vdd    pg0    pc0    ref0   bias_stand_in
xdut0   vdd    0      vref   pg0    pc0    col0   0      hys0   ots0   ct_output
xload0  col0   hys0   ots0   output_load

* static threshold, swept in a dc analysis
vdd5    vdd5   0      {vdd}
vref5   ref5   0      2
vsink5  sink5s 0      1.0
vcol5   col5   sink5  0
xbias5  vdd5   pg5    pc5    ref5   bias_stand_in
xsense5 sink5  sink5s sense_stand_in
xdut5   vdd5   0      vref   pg5    pc5    col5   0      hys5   ots5   ct_output
xload5  col5   hys5   ots5   output_load

* ---------------------------------------------------------------------------
* Hold: start-up current for 50 us, then full bias
* ---------------------------------------------------------------------------

* The sense stand-in sinks nothing, as when cold, so the clamp carries the
* whole load while held.
vref2   ref2   0      pwl(0 0 10u 0.3 50u 0.3 51u 2)
vsink2  sink2s 0      0
vcol2   col2   sink2  0
xbias2  vdd    pg2    pc2    ref2   bias_stand_in
xsense2 sink2  sink2s sense_stand_in
xdut2   vdd    0      vref   pg2    pc2    col2   0      hys2   ots2   ct_output
xload2  col2   hys2   ots2   output_load

* ---------------------------------------------------------------------------
* Hold: start-up current alone for the whole run
* ---------------------------------------------------------------------------

vref3   ref3   0      pwl(0 0 10u 0.3)
vsink3  sink3s 0      1.0
vcol3   col3   sink3  0
xbias3  vdd    pg3    pc3    ref3   bias_stand_in
xsense3 sink3  sink3s sense_stand_in
xdut3   vdd    0      vref   pg3    pc3    col3   0      hys3   ots3   ct_output
xload3  col3   hys3   ots3   output_load

* ---------------------------------------------------------------------------
* Detect level: reference current ramped slowly from 0 to 1.5 uA
* ---------------------------------------------------------------------------

vref4   ref4   0      pwl(0 0 10u 0 170u 1.5)
vsink4  sink4s 0      1.0
vcol4   col4   sink4  0
xbias4  vdd    pg4    pc4    ref4   bias_stand_in
xsense4 sink4  sink4s sense_stand_in
xdut4   vdd    0      vref   pg4    pc4    col4   0      hys4   ots4   ct_output
xload4  col4   hys4   ots4   output_load

.control
set noaskquit
save v(vdd) v(col1) v(xdut1.n1) v(hys1) v(ots1) i(vmeter1) i(vcol1)
save i(vcol0)
save v(col2) v(xdut2.hold) v(hys2) v(ots2)
save v(col3) v(xdut3.hold) v(hys3) v(ots3)
save v(xdut4.not_ready) v(ref4) v(xdut5.n1) v(col5) v(vdd5)
tran 20n 180u 0 50n

meas tran supply find v(vdd) at=175u
let half = supply/2
let tenth = supply/10
let ninety = supply*0.9

* load current, COL at 1 V
meas tran load_now find i(vcol0) at=175u
let i_load_ua = abs(load_now)*1e6
echo "i_load_ua = $&i_load_ua"
set load_ua = $&i_load_ua

* logic, TEST low then high
meas tran col_low find v(col1) at=95u
meas tran hys_untripped find v(hys1) at=38u
meas tran ots_untripped find v(ots1) at=38u
meas tran hys_tripped find v(hys1) at=95u
meas tran ots_tripped find v(ots1) at=95u
meas tran hys_test_tripped find v(hys1) at=115u
meas tran ots_test_tripped find v(ots1) at=115u
meas tran hys_test_untripped find v(hys1) at=175u
meas tran ots_test_untripped find v(ots1) at=175u
let col_tripped_v = col_low
let logic_ok = (hys_untripped gt ninety) and (ots_untripped lt tenth) and (hys_tripped lt tenth) and (ots_tripped gt ninety) and (hys_test_tripped gt ninety) and (ots_test_tripped gt ninety) and (hys_test_untripped gt ninety) and (ots_test_untripped lt tenth)
echo "col_tripped_v = $&col_tripped_v"
echo "hys_untripped_v = $&hys_untripped"
echo "ots_untripped_v = $&ots_untripped"
echo "hys_tripped_v = $&hys_tripped"
echo "ots_tripped_v = $&ots_tripped"
echo "hys_test_tripped_v = $&hys_test_tripped"
echo "ots_test_tripped_v = $&ots_test_tripped"
echo "hys_test_untripped_v = $&hys_test_untripped"
echo "ots_test_untripped_v = $&ots_test_untripped"
echo "logic_ok = $&logic_ok"

* OTS edges into 0.5 pF
meas tran ots_rise_start when v(ots1)=$&tenth rise=1 td=40u
meas tran ots_rise_end when v(ots1)=$&ninety rise=1 td=40u
meas tran ots_fall_start when v(ots1)=$&ninety fall=1 td=120u
meas tran ots_fall_end when v(ots1)=$&tenth fall=1 td=120u
let ots_rise_ns = (ots_rise_end - ots_rise_start)*1e9
let ots_fall_ns = (ots_fall_end - ots_fall_start)*1e9
echo "ots_rise_ns = $&ots_rise_ns"
echo "ots_fall_ns = $&ots_fall_ns"

* supply current, tripped and untripped
* The untripped figure is taken late, once the hold capacitor has charged.
meas tran idd_tripped avg i(vmeter1) from=93u to=98u
meas tran idd_untripped avg i(vmeter1) from=172u to=178u
meas tran sink_untripped avg i(vcol1) from=172u to=178u
let idd_ua = idd_tripped*1e6
let idd_untripped_ua = idd_untripped*1e6
let idd_extra_ua = (idd_untripped - sink_untripped)*1e6
echo "idd_ua = $&idd_ua"
echo "idd_untripped_ua = $&idd_untripped_ua"
echo "idd_extra_ua = $&idd_extra_ua"

* hold, start-up current then full bias at 51 us
meas tran col_startup find v(col2) at=45u
meas tran col_held find v(col2) at=53u
meas tran ots_held_min min v(ots2) from=10u to=51u
meas tran hold_fall when v(xdut2.hold)=$&half fall=1
meas tran ots_low_at when v(ots2)=$&tenth fall=1
let col_held_v = col_held
let hold_release_us = (hold_fall - 51u)*1e6
let ots_settle_us = (ots_low_at - 51u)*1e6
echo "col_held_v = $&col_held_v"
echo "col_startup_v = $&col_startup"
echo "ots_held_min_v = $&ots_held_min"
echo "hold_release_us = $&hold_release_us"
echo "ots_settle_us = $&ots_settle_us"

* start-up current alone
meas tran hold_startup_min min v(xdut3.hold) from=10u to=180u
meas tran ots_startup_min min v(ots3) from=10u to=180u
meas tran hys_startup_max max v(hys3) from=10u to=180u
let hold_startup_only = (hold_startup_min gt ninety) and (ots_startup_min gt ninety) and (hys_startup_max lt tenth)
echo "ots_startup_min_v = $&ots_startup_min"
echo "hold_startup_only = $&hold_startup_only"

* detect level against the 0.3 uA start-up limit
meas tran detect_at when v(xdut4.not_ready)=$&half fall=1
meas tran detect_level find v(ref4) at=detect_at
let detect_ua = detect_level
let detect_margin = detect_ua/0.3
echo "detect_ua = $&detect_ua"
echo "detect_margin = $&detect_margin"

* static threshold of the first gate
dc vsink5 1.9 2.1 0.0002
let half = mean(v(vdd5))/2
meas dc sink_at_flip when v(xdut5.n1)=$&half rise=1
meas dc col_at_flip find v(col5) when v(xdut5.n1)=$&half rise=1
let threshold_ua = sink_at_flip
let threshold_ratio = threshold_ua/$load_ua
let col_threshold_v = col_at_flip
echo "threshold_ua = $&threshold_ua"
echo "threshold_ratio = $&threshold_ratio"
echo "col_threshold_v = $&col_threshold_v"
.endc

.end
