brownout testbench
* ---------------------------------------------------------------------------
* brownout.sp: supply dip to 1.5 V after a settled power-up
* ---------------------------------------------------------------------------

* The dip lies under the supply detector's lowest threshold (2.0 V), long
* enough for the hold to act, and the run ends 70 us after it.
vdd    vdd      0        pwl(0 0 10u {vdd} 100u {vdd} 102u 1.5 122u 1.5 124u {vdd})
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
tran 50n 194u 0 50n

* record for the post script
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(vdd) v(ots)

meas tran vce_peak_v max v(xdut.xsense.nc)
echo "vce_peak_v = $&vce_peak_v"
.endc
.end
