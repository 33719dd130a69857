sense testbench
* ---------------------------------------------------------------------------
* sense.sp: VBE of the sense block at I_load, VCE when cold
* ---------------------------------------------------------------------------

* sense block alone, 2 uA drawn through its cascode
vbase vbase 0 0.45
vcol col 0 2.0
ibias 0 ibcas 0.5u
xsense vbase col ibcas 0 ct_sense

* whole macro at 3.6 V and code 31, the lowest VB, for the cold VCE
vdd vdd 0 pwl(0 0 10u 3.6)
vref vref 0 1.2
rref vref vref_pin 10k
xdut vdd 0 vref_pin trim4 trim3 trim2 trim1 trim0 test ots cobalt_trip
rt4 vdd trim4 1k
rt3 vdd trim3 1k
rt2 vdd trim2 1k
rt1 vdd trim1 1k
rt0 vdd trim0 1k
rtest test 0 1k
cots ots 0 0.5p
.include cells/cobalt_trip.spice

.control
set noaskquit

* VBE at I_load
foreach celsius 125 130 150 170
  option temp=$celsius
  dc vbase 0.30 0.60 0.5m
  meas dc vbe find v(vbase) when i(vcol)=-2u
  let vbe_mv = vbe*1000
  echo "vbe_mv_$celsius = $&vbe_mv"
end

* cold VCE after power-up
option temp=-40
tran 0.1u 80u
meas tran vce_cold_v find v(xdut.xsense.nc) at=80u
meas tran vce_peak_v max v(xdut.xsense.nc)
echo "vce_cold_v = $&vce_cold_v"
echo "vce_peak_v = $&vce_peak_v"
.endc
.end
