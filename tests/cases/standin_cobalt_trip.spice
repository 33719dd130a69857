* ---------------------------------------------------------------------------
* standin_cobalt_trip.spice: behavioural stand-in of the macro for tests
* ---------------------------------------------------------------------------
* Same pins and state nodes as cells/cobalt_trip.spice (col, hys,
* xoutput.n1, xsense.nc). VBE falls 1.6 mV/K through 0.46 V at 150 C, an LSB
* is 2 mV (1.25 C), R2 adds 32 mV (20 C) and TEST adds 41 mV (25.625 C).
* The header sets standin_dvbe (mV), which moves VBE to make other dice, and
* standin_supply (mV/V), which moves VB with the supply.

.subckt standin_sense vb col vss
bnc nc  vss v = 0.35 + 0.25*tanh(v(col,vss))
rnc nc  vss 1meg
.ends standin_sense

.subckt standin_output vdd vss col test hys ots
* first gate
bn1 n1t vss v = 0.5*v(vdd,vss)*(1 - tanh((v(col,vss) - 0.5*v(vdd,vss))/0.05))
rn1 n1t n1  100k
cn1 n1  vss 100f

* HYS = NAND(n1, not TEST)
bhy hyt vss v = v(vdd,vss)*(1 - 0.25*(1 + tanh((v(n1,vss) - 0.5*v(vdd,vss))/0.05))*(1 - tanh((v(test,vss) - 0.5*v(vdd,vss))/0.05)))
rhy hyt hys 100k
chy hys vss 100f

* output
bot ott vss v = v(n1,vss)
rot ott ots 10k
.ends standin_output

.subckt cobalt_trip vdd vss vref trim4 trim3 trim2 trim1 trim0 test ots

* inputs
bcd code vss v = 16*(v(trim4,vss) > 0.5*v(vdd,vss)) + 8*(v(trim3,vss) > 0.5*v(vdd,vss)) + 4*(v(trim2,vss) > 0.5*v(vdd,vss)) + 2*(v(trim1,vss) > 0.5*v(vdd,vss)) + (v(trim0,vss) > 0.5*v(vdd,vss))
bts tst  vss v = 0.5*(1 + tanh((v(test,vss) - 0.5*v(vdd,vss))/0.05))
bhc hyc  vss v = 0.5*(1 + tanh((v(hys,vss) - 0.5*v(vdd,vss))/0.05))
cvr vref vss 50f

* VB with its 0.5 us filter
bvt vbt vss v = v(vref,vss)/1.2*(0.46 - 0.002*(v(code,vss) - 16) + 0.041*v(tst,vss) + 0.032*(1 - v(hyc,vss))) + {standin_supply}*1e-3*(v(vdd,vss) - 3.3)
rvb vbt vb  250k
cvb vb  vss 2p

* VBE of the sense devices
bbe vbe vss v = 0.46 + {standin_dvbe}*1e-3 - 0.0016*(temper - 150)

* collector node, load current against sense current
bcl col vss i = 2u*tanh((v(vb,vss) - v(vbe,vss))/0.002) + 20u*v(hold,vss) + 1m*max(v(col,vss) - v(vdd,vss), 0) - 1m*max(0.5*min(v(vdd,vss), 1) - v(col,vss), 0)
ccl col vss 100f

* power-up hold of COL
rdl vdd dly 100k
cdl dly vss 50p
bhd hold vss v = 0.5*(1 + tanh((0.9*v(vdd,vss) + 0.05 - v(dly,vss))/0.02))

xsense  vb col vss standin_sense
xoutput vdd vss col test hys ots standin_output

.ends cobalt_trip
