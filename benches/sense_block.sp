sense block testbench
* ---------------------------------------------------------------------------
* sense_block.sp: VBE and VCE of the sense block at I_load
* ---------------------------------------------------------------------------

* COL held at half the supply, 2 uA drawn through the cascode
.param supply = {vdd}
vbase vbase 0 0.45
vcol col 0 {supply/2}
ibias 0 ibcas 0.5u
xdut vbase col ibcas 0 ct_sense

* reference device at a quarter of I_load
* One lone npn13G2 at the block's VCE carries what each sense device should,
* so the difference of the two VBEs drops the process spread and leaves only
* what the block itself adds.
vref cref 0 0.45
xref cref vbase 0 0 npn13G2 Nx=1 le=0.9u we=0.07u selft=0

.control
set noaskquit

dc vbase 0.25 0.95 0.2m
meas dc vbe find v(vbase) when i(vcol)=-2u
meas dc vce find v(xdut.nc) when i(vcol)=-2u
meas dc vbe_ref find v(vbase) when i(vref)=-0.5u
let vbe_mv = vbe*1000
let offset_mv = (vbe - vbe_ref)*1000
echo "vbe_mv = $&vbe_mv"
echo "vbe_offset_mv = $&offset_mv"
echo "vce_v = $&vce"
.endc
.end
