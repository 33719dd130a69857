current testbench
* ---------------------------------------------------------------------------
* current.sp: supply current from a transient, code 16
* ---------------------------------------------------------------------------

vdd vdd 0 pwl(0 0 10u {vdd})
vref vref 0 1.2
rref vref vref_pin 10k
xdut vdd 0 vref_pin trim4 trim3 trim2 trim1 trim0 test ots cobalt_trip
rt4 vdd trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
rtest test 0 1k
cots ots 0 0.5p
.include cells/cobalt_trip.spice

.control
set noaskquit

* idle current, averaged well after power-up
* The operating point is not used because a failed one silently becomes a
* transient one and can leave the output latch half way.
tran 0.1u 120u
meas tran idd_avg avg i(vdd) from=100u to=120u
meas tran ots_end find v(ots) at=120u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
echo "ots_end_v = $&ots_end"
.endc
.end
