string block testbench
* ---------------------------------------------------------------------------
* string_block.sp: ct_string alone, VB at code 16 and its steps
* ---------------------------------------------------------------------------

.param code=16 hys=1 test=0
vdd vdd 0 {vdd}
ii1 0 vb 2u
xdut vb hys_n test_n t4 t3 t2 t1 t0 vdd 0 ct_string
vhys hys_n 0 {hys*vdd}
vtest test_n 0 {test*vdd}
vt4 t4 0 {vdd*floor(code/16)}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}

.control
set noaskquit

* code 16 in each HYS and TEST state, then the ends of the trim range
op
set on = "$&v(vb)"
alterparam hys = 0
reset
op
set off = "$&v(vb)"
alterparam hys = 1
alterparam test = 1
reset
op
set tested = "$&v(vb)"
alterparam test = 0
alterparam code = 0
reset
op
set low = "$&v(vb)"
alterparam code = 31
reset
op
let lsb_mean_mv   = ($low - v(vb))/31*1000
let vb_hys_on_mv  = $on*1000
let vb_hys_off_mv = $off*1000
let vb_test_mv    = $tested*1000
let vb_code0_mv   = $low*1000
let vb_code31_mv  = v(vb)*1000
let hys_step_mv   = vb_hys_off_mv - vb_hys_on_mv
let test_step_mv  = vb_test_mv - vb_hys_on_mv
echo "vb_hys_on_mv = $&vb_hys_on_mv"
echo "vb_hys_off_mv = $&vb_hys_off_mv"
echo "vb_test_mv = $&vb_test_mv"
echo "vb_code0_mv = $&vb_code0_mv"
echo "vb_code31_mv = $&vb_code31_mv"
echo "hys_step_mv = $&hys_step_mv"
echo "test_step_mv = $&test_step_mv"
echo "lsb_mean_mv = $&lsb_mean_mv"

* steps in mean LSBs, so the corner's sheet resistance drops out
let hys_step_lsb  = hys_step_mv/lsb_mean_mv
let test_step_lsb = test_step_mv/lsb_mean_mv
let vb_code16_lsb = vb_hys_on_mv/lsb_mean_mv
echo "hys_step_lsb = $&hys_step_lsb"
echo "test_step_lsb = $&test_step_lsb"
echo "vb_code16_lsb = $&vb_code16_lsb"
set lsb = "$&lsb_mean_mv"

* weight of each trim bit alone, and its largest error
set worst = 0
foreach bit 0 1 2 3 4
  let power = 2^$bit
  set weight = "$&power"
  alterparam code = $weight
  reset
  op
  let bit_lsb = ($low - v(vb))*1000/$lsb
  echo "trim_lsb_$bit = $&bit_lsb"
  let error = abs(bit_lsb/$weight - 1)*100
  if error > $worst
    set worst = "$&error"
  end
end
let trim_error_pct = $worst
echo "trim_error_pct = $&trim_error_pct"
.endc
.end
