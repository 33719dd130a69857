vtoi block testbench
* ---------------------------------------------------------------------------
* vtoi_block.sp: reference current of the V-to-I block alone
* ---------------------------------------------------------------------------

* supply ramp and reference
vdd vdd 0 pwl(0 0 10u {vdd})
vref vref 0 1.2
rref vref vref_pin 10k

* block, SENSE tied to X as in the top cell
xdut vdd 0 vref_pin x x pg pc iref ct_vtoi
viref pg iref 0

* mirror input stand-in
* The input leg of the reference mirror, four PG units under four PC
* units with the diode taken at the cascode's drain, so PG and PC sit
* where the macro holds them.
xmin1 ain pg vdd vdd sg13_hv_pmos w=2.5u l=2u
xmin2 ain pg vdd vdd sg13_hv_pmos w=2.5u l=2u
xmin3 ain pg vdd vdd sg13_hv_pmos w=2.5u l=2u
xmin4 ain pg vdd vdd sg13_hv_pmos w=2.5u l=2u
xcin1 pg pc ain vdd sg13_hv_pmos w=2.5u l=1u
xcin2 pg pc ain vdd sg13_hv_pmos w=2.5u l=1u
xcin3 pg pc ain vdd sg13_hv_pmos w=2.5u l=1u
xcin4 pg pc ain vdd sg13_hv_pmos w=2.5u l=1u

* R_vi replica at 1.2 V
* IREF over this current leaves out the spread of the rppd corners, so one
* bar more or less in R_vi moves the ratio by 3.7% at every corner.
vrep rep00 0 1.2
xrep01 rep00 rep01 0 rppd w=2u l=165.68u
xrep02 rep01 rep02 0 rppd w=2u l=165.68u
xrep03 rep02 rep03 0 rppd w=2u l=165.68u
xrep04 rep03 rep04 0 rppd w=2u l=165.68u
xrep05 rep04 rep05 0 rppd w=2u l=165.68u
xrep06 rep05 rep06 0 rppd w=2u l=165.68u
xrep07 rep06 rep07 0 rppd w=2u l=165.68u
xrep08 rep07 rep08 0 rppd w=2u l=165.68u
xrep09 rep08 rep09 0 rppd w=2u l=165.68u
xrep10 rep09 rep10 0 rppd w=2u l=165.68u
xrep11 rep10 rep11 0 rppd w=2u l=165.68u
xrep12 rep11 rep12 0 rppd w=2u l=165.68u
xrep13 rep12 rep13 0 rppd w=2u l=165.68u
xrep14 rep13 rep14 0 rppd w=2u l=165.68u
xrep15 rep14 rep15 0 rppd w=2u l=165.68u
xrep16 rep15 rep16 0 rppd w=2u l=165.68u
xrep17 rep16 rep17 0 rppd w=2u l=165.68u
xrep18 rep17 rep18 0 rppd w=2u l=165.68u
xrep19 rep18 rep19 0 rppd w=2u l=165.68u
xrep20 rep19 rep20 0 rppd w=2u l=165.68u
xrep21 rep20 rep21 0 rppd w=2u l=165.68u
xrep22 rep21 rep22 0 rppd w=2u l=165.68u
xrep23 rep22 rep23 0 rppd w=2u l=165.68u
xrep24 rep23 rep24 0 rppd w=2u l=165.68u
xrep25 rep24 rep25 0 rppd w=2u l=165.68u
xrep26 rep25 rep26 0 rppd w=2u l=165.68u
xrep27 rep26 rep27 0 rppd w=2u l=165.68u
xrep28 rep27 0 0 rppd w=2u l=165.68u

.control
set noaskquit
save v(vdd) v(x) v(pg) i(viref) i(vrep)

tran 10n 80u 0 0.1u
meas tran iref_end find i(viref) at=80u
meas tran x_end find v(x) at=80u
meas tran rep_end find i(vrep) at=80u
let iref_ua = iref_end*1e6
let iref_ratio = -iref_end/rep_end
echo "iref_ua = $&iref_ua"
echo "iref_ratio = $&iref_ratio"
echo "x_v = $&x_end"
.endc
.end
