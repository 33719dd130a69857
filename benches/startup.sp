startup testbench
* ---------------------------------------------------------------------------
* startup.sp: reference start-up on a supply ramp
* ---------------------------------------------------------------------------

* default for runs by hand; the value that signoff writes after the deck wins
.param ramp_us=10
.csparam tstop={(ramp_us+60)*1u}

vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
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
save v(vdd) v(xdut.x) v(xdut.xsense.nc)

* ramp, then 60 us to settle
* The step is held to 0.1 us. With ngspice's default of tstop/50, and
* with 1 us, ramps stopped on 'timestep too small' in the start-up of
* ct_vtoi (1 ms at slow and 170 C, 10 us at ff, bcs, 3.6 V and -40 C), and
* at 0.2 us where the supply detector switches (1 ms, fast, -40 C) and in
* the sense devices (10 us, ss with bcs passives, 2.7 V, -40 C).
let tstep = tstop/2000
tran $&tstep $&tstop 0 0.1u

* settling record for the post script
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(vdd) v(xdut.x)

meas tran vce_peak_v max v(xdut.xsense.nc)
echo "vce_peak_v = $&vce_peak_v"
.endc
.end
