mirror block testbench
* ---------------------------------------------------------------------------
* mirror_block.sp: copy ratio of the reference mirror alone
* ---------------------------------------------------------------------------

* supply and 2 uA pulled out of PG
vdd vdd 0 {vdd}
ipg pg 0 2u

* PC bias as the V-to-I converter builds it
* 0.5 uA through a PMOS diode and 480 kOhm puts PC one diode VSG plus
* 0.24 V below VDD, which holds the PG units' VSD near 0.3 V.
rpc vdd rc 480k
xdc pc pc rc vdd sg13_hv_pmos w=1u l=1u
ipc pc 0 0.5u

* outputs into fixed voltages, I1 over the VB range
vi1 i1 0 0.5
vib ibcas 0 1.0
xdut vdd pg pc i1 ibcas 0 ct_mirror

.control
set noaskquit

dc vi1 0.3 0.7 0.01
let ratio = i(vi1)/2e-6
let ib_ua = i(vib)*1e6
meas dc least min ratio
meas dc greatest max ratio
meas dc bias avg ib_ua
echo "ratio_min = $&least"
echo "ratio_max = $&greatest"
echo "ib_cas_ua = $&bias"
.endc
.end
