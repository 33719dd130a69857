powerup testbench
* ---------------------------------------------------------------------------
* powerup.sp: output after a supply ramp from zero
* ---------------------------------------------------------------------------

* default for runs by hand; the value that signoff writes after the deck wins
.param ramp_us=10
.csparam tstop={(ramp_us+70)*1u}
.csparam tmax={ramp_us > 100 ? 0.1u : 50n}

vdd    vdd      0        pwl(0 0 {ramp_us*1u} {vdd})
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

* ramp, then 70 us
* A 1 ms ramp runs on a 0.1 us step limit, which places the output's last
* fall to within a step, far inside the 50 us budget.
let tstep = tstop/4000
tran $&tstep $&tstop 0 $&tmax

* settling record for the post script
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(vdd) v(ots)

meas tran vce_peak_v max v(xdut.xsense.nc)
meas tran ots_end_v find v(ots) at=$&tstop
echo "vce_peak_v = $&vce_peak_v"
echo "ots_end_v = $&ots_end_v"
.endc
.end
