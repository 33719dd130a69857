string testbench
* ---------------------------------------------------------------------------
* string.sp: VB of the string at every trim code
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

* every code, untripped
set count = 0
set largest = -1
set smallest = 1
while $count < 32
  alterparam code = $count
  reset
  op
  let vbnow = v(vb)
  if $count > 0
    let step = $previous - vbnow
    if step > $largest
      set largest = "$&step"
    end
    if step < $smallest
      set smallest = "$&step"
    end
  else
    set code0 = "$&vbnow"
  end
  if $count = 16
    set code16 = "$&vbnow"
  end
  set previous = "$&vbnow"
  let next = $count + 1
  set count = "$&next"
end

let vb_code0_mv  = $code0*1000
let vb_code16_mv = $code16*1000
let vb_code31_mv = $previous*1000
let lsb_mean_mv  = ($code0 - $previous)/31*1000
let lsb_max_mv   = $largest*1000
let lsb_min_mv   = $smallest*1000
echo "vb_code0_mv = $&vb_code0_mv"
echo "vb_code16_mv = $&vb_code16_mv"
echo "vb_code31_mv = $&vb_code31_mv"
echo "lsb_mean_mv = $&lsb_mean_mv"
echo "lsb_max_mv = $&lsb_max_mv"
echo "lsb_min_mv = $&lsb_min_mv"

* hysteresis and test steps at code 16
alterparam code = 16
alterparam hys = 0
reset
op
let hys_step_mv = v(vb)*1000 - $code16*1000
echo "hys_step_mv = $&hys_step_mv"
alterparam hys = 1
alterparam test = 1
reset
op
let test_step_mv = v(vb)*1000 - $code16*1000
echo "test_step_mv = $&test_step_mv"
.endc
.end
