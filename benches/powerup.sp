powerup testbench
* ---------------------------------------------------------------------------
* powerup.sp: output settling after a 10 us supply ramp
* ---------------------------------------------------------------------------

vdd    vdd      0        pwl(0 0 10u {vdd})
vref   vref     0        1.2
rref   vref     vref_pin 10k
xdut   vdd      0        vref_pin trim4 trim3 trim2 trim1 trim0 test ots cobalt_trip
rt4    vdd      trim4    1k
rt3    trim3    0        1k
rt2    trim2    0        1k
rt1    trim1    0        1k
rt0    trim0    0        1k
rtest  test     0        1k
cots   ots      0        0.5p
.include cells/cobalt_trip.spice

.control
set noaskquit
save v(vdd) v(ots) v(xdut.xsense.nc)
tran 20n 80u 0 50n

* settling record for the post script
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(vdd) v(ots)

meas tran vce_peak_v max v(xdut.xsense.nc)
meas tran ots_end_v find v(ots) at=80u
echo "vce_peak_v = $&vce_peak_v"
echo "ots_end_v = $&ots_end_v"
.endc
.end
