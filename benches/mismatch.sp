mismatch testbench
* ---------------------------------------------------------------------------
* mismatch.sp: one pair of each device kind as the macro uses it
* ---------------------------------------------------------------------------

* Every device is its own instance, so each draws its own mismatch. The
* bench prints each pair's relative difference (second minus first) and
* the absolute values that show a draw shifted away from the model's mean.

vdd vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Pairs
* ---------------------------------------------------------------------------

* PG units of the mirror, 0.5 uA, gate from a third unit
ipg pg 0 0.5u
xpd pg pg vdd vdd sg13_hv_pmos w=2.5u l=2u
xpa vdd_pa pg vdd vdd sg13_hv_pmos w=2.5u l=2u
xpb vdd_pb pg vdd vdd sg13_hv_pmos w=2.5u l=2u
vpa vdd_pa 0 1.5
vpb vdd_pb 0 1.5

* hv NMOS of the op-amp load, 0.5 uA
ing vdd ng 0.5u
xnd ng ng 0 0 sg13_hv_nmos w=2u l=2u
xna dna ng 0 0 sg13_hv_nmos w=2u l=2u
xnb dnb ng 0 0 sg13_hv_nmos w=2u l=2u
vna dna 0 1.5
vnb dnb 0 1.5

* npn13G2 sense devices, 0.5 uA each, diode connected
iqa 0 qa 0.5u
iqb 0 qb 0.5u
xqa qa qa 0 0 npn13G2 Nx=1 selft=0
xqb qb qb 0 0 npn13G2 Nx=1 selft=0

* rppd units of the string, 1 uA each
ira 0 ra 1u
irb 0 rb 1u
xra ra 0 0 rppd w=2u l=30.7u
xrb rb 0 0 rppd w=2u l=30.7u

* cap_cmim as the VB filter, read from its 1 MHz admittance
vca ca 0 dc 0 ac 1
vcb cb 0 dc 0 ac 1
xca ca 0 cap_cmim w=36.5u l=36.5u
xcb cb 0 cap_cmim w=36.5u l=36.5u

.control
set noaskquit
op

* MOS pairs
let pmos_pg_pct = (i(vpb) - i(vpa)) / (-(i(vpa) + i(vpb)) / 2) * 100
let nmos_pct = (i(vnb) - i(vna)) / ((i(vna) + i(vnb)) / 2) * 100
echo "pmos_pg_pct = $&pmos_pg_pct"
echo "nmos_pct = $&nmos_pct"

* npn pair
let npn_dvbe_mv = (v(qb) - v(qa)) * 1000
let npn_vbe_mv = v(qa) * 1000
echo "npn_dvbe_mv = $&npn_dvbe_mv"
echo "npn_vbe_mv = $&npn_vbe_mv"

* rppd pair
let rppd_a_kohm = v(ra) / 1u / 1000
let rppd_b_kohm = v(rb) / 1u / 1000
let rppd_pct = (rppd_b_kohm - rppd_a_kohm) / ((rppd_a_kohm + rppd_b_kohm) / 2) * 100
echo "rppd_pct = $&rppd_pct"
echo "rppd_kohm = $&rppd_a_kohm"

* cap_cmim pair
ac lin 1 1meg 1meg
let cmim_a_pf = -imag(i(vca)) / (2 * pi * 1e6) * 1e12
let cmim_b_pf = -imag(i(vcb)) / (2 * pi * 1e6) * 1e12
let cmim_pct = (cmim_b_pf - cmim_a_pf) / ((cmim_a_pf + cmim_b_pf) / 2) * 100
echo "cmim_pct = $&cmim_pct"
echo "cmim_pf = $&cmim_a_pf"
.endc
.end
