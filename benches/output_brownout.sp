output brownout testbench
* ---------------------------------------------------------------------------
* output_brownout.sp: hold response to a supply dip, ct_output alone
* ---------------------------------------------------------------------------

* dip level, 1.5 V in the rows
.param dip=1.5

* VDD settles at the corner's supply, falls in 2 us to the dip and returns
vdd   vdd   0     pwl(0 0 10u {vdd} 60u {vdd} 62u {dip} 82u {dip} 84u {vdd})
vref  vref  0     1.2

* bias as the mirror builds it, 2 uA through the dip
ipg   pg    0     2u
xmi1  stack pg    vdd   vdd sg13_hv_pmos w=2.5u l=2u
xmi2  stack pg    vdd   vdd sg13_hv_pmos w=2.5u l=2u
xmi3  stack pg    vdd   vdd sg13_hv_pmos w=2.5u l=2u
xmi4  stack pg    vdd   vdd sg13_hv_pmos w=2.5u l=2u
xci1  pg    pc    stack vdd sg13_hv_pmos w=2.5u l=1u
xci2  pg    pc    stack vdd sg13_hv_pmos w=2.5u l=1u
xci3  pg    pc    stack vdd sg13_hv_pmos w=2.5u l=1u
xci4  pg    pc    stack vdd sg13_hv_pmos w=2.5u l=1u
rpc   vdd   rc    480k
xdc   pc    pc    rc    vdd sg13_hv_pmos w=1u l=1u
ipc   pc    0     0.5u

* collector sink, half the load so the part is not tripped, TEST low
isink vdd   sd    1u
xsd   sd    sd    0     0   sg13_hv_nmos w=2u l=2u
xss   col   sd    0     0   sg13_hv_nmos w=2u l=2u
vtest test  0     0
vch   chan  0     0.45
xr2   chan  hys   chan  0   sg13_hv_nmos w=5u l=0.6u
cots  ots   0     0.5p

xdut vdd 0 vref pg pc col test hys ots ct_output

.control
set noaskquit
save v(vdd) v(ots) v(xdut.not_ready)
tran 20n 130u 0 50n

* response, from VDD falling through 2.0 V to not_ready past half of VDD
meas tran cross_at when v(vdd)=2.0 fall=1
let excess = v(xdut.not_ready) - v(vdd)/2
meas tran request_at when excess=0 rise=1 from=$&cross_at
let response = (request_at - cross_at)*1e6
echo "dip_response_us = $&response"

* OTS raised during the dip, and low again after the hold
meas tran ots_dip min v(ots) from=70u to=82u
meas tran vdd_dip min v(vdd) from=70u to=82u
let raised = ots_dip/vdd_dip
echo "dip_ots_ratio = $&raised"
meas tran ots_end find v(ots) at=130u
meas tran vdd_end find v(vdd) at=130u
let ots_end_ratio = ots_end/vdd_end
echo "end_ots_ratio = $&ots_end_ratio"
.endc
.end
