stability testbench
* ---------------------------------------------------------------------------
* stability.sp: loop gain of the V-to-I converter
* ---------------------------------------------------------------------------

* The loop is broken at SENSE by a series source. SENSE is a gate and X is
* driven through the follower's 1/gm of about 17 kOhm, so the injection is
* accurate through the unity-gain frequency, and X keeps every capacitance it
* has in the top cell.

.include cells/ct_vtoi.spice
.include cells/ct_mirror.spice

* supply and reference
vdd vdd 0 {vdd}
vref vref 0 1.2
rref vref vref_pin 10k

* V-to-I with the mirror as its load
xvtoi vdd 0 vref_pin x sense pg pc pg ct_vtoi
xmirror vdd pg pc i1 ib_cas 0 ct_mirror
vi1 i1 0 0.46
vib ib_cas 0 1.0

* wire loads as in the top cell
xwpg pg 0 cparasitic c=60f
xwpc pc 0 cparasitic c=60f

* loop break
vinj sense x dc 0 ac 1

* start from the running state, not the zero-current one
.nodeset v(x)=1.2 v(sense)=1.2

.control
set noaskquit

op
let x_op_v = v(x)
echo "x_op_v = $&x_op_v"

ac dec 40 10 1g
let loop = -v(x)/v(sense)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=unity_gain_hz
let phase_margin_deg = 180 + phase_deg
let dc_gain_db = loop_db[0]
echo "unity_gain_hz = $&unity_gain_hz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
