output supply detector testbench
* ---------------------------------------------------------------------------
* output_supply.sp: supply detector thresholds and current, VDD ramped slowly
* ---------------------------------------------------------------------------

* VDD up to the corner's supply in 8 ms, held, and down to 1 V in 8 ms
* The bias is left off (PG and PC on VDD) and COL on VSS, so the block draws
* only the detector's current and its own leakage.
vdd   vdd   0     pwl(0 0 8m {vdd} 8.5m {vdd} 16.5m 1)
vref  vref  0     1.2
vcol  col   0     0
vtest test  0     0
vch   chan  0     0.45
xr2   chan  hys   chan  0   sg13_hv_nmos w=5u l=0.6u
cots  ots   0     0.5p

xdut vdd 0 vref vdd vdd col test hys ots ct_output

.control
set noaskquit
save v(vdd) v(xdut.sup_ok) v(xdut.tap) i(vdd)
tran 1u 16.5m 0 2u

* thresholds, read once VDD has passed 1 V
meas tran supply find v(vdd) at=8.4m
let one_volt_at = 8m/supply
let excess = v(xdut.sup_ok) - v(vdd)/2
meas tran rise_at when excess=0 rise=1 from=$&one_volt_at
meas tran fall_at when excess=0 fall=1 from=8.5m
meas tran rising_v find v(vdd) at=rise_at
meas tran falling_v find v(vdd) at=fall_at
let hysteresis = rising_v - falling_v
echo "detect_rising_v = $&rising_v"
echo "detect_falling_v = $&falling_v"
echo "detect_hysteresis_v = $&hysteresis"

* 'supply low' below the threshold, from 1 V up
* The margin is how far sup_ok stays below half of VDD, worst case, from
* VDD = 1 V to 40 us before the rising threshold.
let low_margin = v(vdd)/2 - v(xdut.sup_ok)
let low_end = rise_at - 40u
meas tran low_worst min low_margin from=$&one_volt_at to=$&low_end
echo "detect_low_margin_v = $&low_worst"

* the half of VDD that is compared
meas tran tap_top find v(xdut.tap) at=8.4m
let tap_ratio = tap_top/supply
echo "detect_tap_ratio = $&tap_ratio"

* current at the top of the ramp
meas tran idd_top avg i(vdd) from=8.1m to=8.5m
let current_ua = -idd_top*1e6
echo "detect_current_ua = $&current_ua"
.endc
.end
