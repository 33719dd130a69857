vtoi testbench
* ---------------------------------------------------------------------------
* vtoi.sp: reference current and op-amp headroom
* ---------------------------------------------------------------------------

* The current is read where the string takes it, at the mirror's I1 output
* held at the trip's VB, so op-amp offset, R_vi and mirror error all count.

.include cells/ct_vtoi.spice
.include cells/ct_mirror.spice

* supply and reference
vdd vdd 0 pwl(0 0 10u {vdd})
vref vref 0 1.2
rref vref vref_pin 10k

* V-to-I with the mirror as its load
xvtoi vdd 0 vref_pin x x pg pc pg ct_vtoi
xmirror vdd pg pc i1 ib_cas 0 ct_mirror
vi1 i1 0 0.46
vib ib_cas 0 1.0

* wire loads as in the top cell
xwpg pg 0 cparasitic c=60f
xwpc pc 0 cparasitic c=60f

.control
set noaskquit
save v(vdd) v(x) v(pg) v(pc) v(xvtoi.gate) v(xmirror.ain) i(vi1)

* settled state after a supply ramp
tran 0.1u 80u
meas tran i1_end find i(vi1) at=80u
meas tran vdd_end find v(vdd) at=80u
meas tran x_end find v(x) at=80u
meas tran gate_end find v(xvtoi.gate) at=80u
meas tran ain_end find v(xmirror.ain) at=80u

let iref_ua = i1_end*1e6
let out_margin_v = vdd_end - gate_end
let follower_vgs_v = gate_end - x_end
let mirror_vsd_v = vdd_end - ain_end
echo "iref_ua = $&iref_ua"
echo "out_margin_v = $&out_margin_v"
echo "follower_vgs_v = $&follower_vgs_v"
echo "mirror_vsd_v = $&mirror_vsd_v"
echo "x_v = $&x_end"
.endc
.end
