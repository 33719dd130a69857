startup_vref testbench
* ---------------------------------------------------------------------------
* startup_vref.sp: start-up with VREF arriving after VDD
* ---------------------------------------------------------------------------

* default for runs by hand; the value that signoff writes after the deck wins
.param vref_ramp_us=1
.csparam tstop={(179+vref_ramp_us)*1u}

* supply first, reference 100 us after the ramp ends
vdd vdd 0 pwl(0 0 10u {vdd})
vref vref 0 pwl(0 0 110u 0 {(110+vref_ramp_us)*1u} 1.2)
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
save v(vdd) v(vref) v(xdut.x) v(ots) v(xdut.xsense.nc)
tran 0.1u $&tstop

* settling record for the post script
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(vref) v(xdut.x) v(ots) v(vdd)

meas tran vce_peak_v max v(xdut.xsense.nc)
echo "vce_peak_v = $&vce_peak_v"
.endc
.end
