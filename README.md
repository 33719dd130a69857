<!-- ------------------------------------------------------------------------
     README.md: cobalt-trip thermal-shutdown macro
     ------------------------------------------------------------------------ -->

# cobalt-trip

cobalt-trip is a trimmed thermal-shutdown hard macro for IHP SG13G2. It runs
from a 3.3 V rail (2.7 to 3.6 V) over -40 to 170 C, drives OTS high when the
die passes 150 C and low again once the die has cooled by 20 C. One
production trim at 125 C sets the trip. Every device is a kit device:
sg13_hv MOS, npn13G2, rppd and cap_cmim.

## 1 Design

A V-to-I converter copies the 1.2 V reference onto an rppd resistor, and a
cascoded PMOS mirror copies that 2 uA into the R1/R2 string (I1) and into
the collector load of the sense devices (I_load). The base voltage VB is
therefore VREF times a ratio of like resistors. Four npn13G2 devices in
parallel turn on when their falling VBE at I_load meets VB. The collector
then falls, N1 rises, OTS goes high and HYS opens the switch across R2, so
VB rises by I1 x R2 and holds the trip until the die has cooled by about
20 C. The first gate on the collector is a Schmitt trigger with about
0.5 V of hysteresis, about 1 mK of die temperature. In noiseless simulation
this keeps a test-mode comparison, which has no R2 step, to one OTS edge.
Device noise is far larger than this hysteresis, so within a fraction of a
degree of the threshold OTS can toggle, and the trim search reads a level.

At power-up the output block holds the collector low, so OTS starts high,
until VDD has passed a supply detector (half of VDD against VREF, 2.42 V
rising) and the bias is up, and then for a settling delay of 7 to 9 us.
Inside the hysteresis band OTS stays high when VREF has settled before
the hold ends. A 40 us VREF rise lets OTS fall there at 2.7 and 3.0 V at
the fast corner, and at every corner at some supply when VREF rises with
VDD; at typical and the fast corner at 2.7 V such a VREF also lets OTS
fall for a few microseconds above the trip (hand runs of `signoff sim` on
the extracted blocks, datasheet, section 3.1). A dip of VDD below the
detector holds the collector low again, so a brown-out reads as a
shutdown. Inside the band OTS then stays high until the die cools below
the release if VREF stays at 1.2 V through the dip, and falls at 2.7 V if
VREF dips too and takes 40 us to return.

```
               VDD
                |
  VREF --> [ct_vtoi] --PG,PC--> [ct_mirror] --I1--> VB --> [ct_string] --> VSS
                |                     |             |        ^     ^
                |                     IB_CAS        |        |     TRIM[4:0], TEST
                |                     |             v        |
                +--PG,PC--> [ct_output] <--COL-- [ct_sense]  |
                               |    |                        |
                               |    +-------- HYS -----------+
                               +--> OTS
```

The blocks are SPICE subcircuits in `cells/`, one a file, written by hand
but for three regular series chains (R1 of the string, R_vi and the
start-up limiter of ct_vtoi), which `cells/typed.py` types and a test holds
to the netlists. The top cell `cobalt_trip` connects the blocks and puts an
antenna diode on TEST and on each TRIM pin.

| Block | Contents |
|---|---|
| ct_vtoi | two-stage Miller op-amp, NMOS follower, R_vi (600 kOhm of 2 um rppd), PC bias, level-sensing start-up with an 18-PMOS limiter |
| ct_mirror | cascoded sg13_hv PMOS mirror, wide-swing input at PG, 2 pF and 1 pF bypass to VDD, substrate ring on VSS |
| ct_sense | four npn13G2 (selft=0), NMOS cascode and its gate bias |
| ct_string | R1, R2 with its switch, test segment, five binary trim segments with switches, 2 pF VB filter |
| ct_output | collector load, Schmitt first gate on COL, HYS = NAND(N1, not TEST), slew-limited OTS driver, power-up hold on a bias detector and a supply detector (half of VDD against VREF) |

The drawn macro is shown below, 287 by 388.5 um with its pins on the
bottom edge (section 2.1).

![Drawn macro with its pins](doc/layout_cobalt_trip.png)

The pins of the macro are listed below, in their order along the bottom
edge from the left.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | ground | substrate |
| VREF | input | 1.200 V from the chip's bandgap, gate input of the V-to-I converter and the supply detector, source impedance up to 10 kOhm, must rise from 0 to 1.2 V within 40 us once it starts to rise; this limit holds at each corner's own supply for a VREF that starts 100 us after VDD, and a 40 us rise lets OTS fall inside the hysteresis band at 2.7 and 3.0 V at the fast corner, and at typical, at the fast corner and at the slow corner near the release when VREF rises with VDD, and then at typical and the fast corner at 2.7 V briefly also above the trip |
| TRIM4 to TRIM0 | input | trim code, VDD-domain levels, TRIM4 the MSB, the trip rises with the code, 16 is the centre; code 0, as read before the trim register is loaded, puts the trip near 130 C (126.9 to 135.7 C over the corners); each pin carries a P+ antenna diode to VDD, which conducts if the pin is driven while VDD is off |
| TEST | input | high lowers the trip by 25 C plus half an LSB and holds the R2 switch closed; its antenna diode to VDD conducts if TEST is driven while VDD is off |
| OTS | output | high above the trip, low below the release, CMOS into 0.5 pF, high at every power-up and supply dip until the hold ends |

## 2 Results

The table below is the spec/table.md of `signoff run signoff/cobalt_trip.toml`
in the CI run on a clean clone of commit 20fa46d (2026-12-26), with a
column added that says what each figure was simulated on. The run ended in
SIGNOFF PASS: all 65 spec items met, both planted circuit faults caught,
and no row of `signoff/pending` failing. "Extracted blocks" means that all five blocks
were simulated from their drawn layouts, extracted by Magic with wiring
capacitance, in the top cell's SPICE with the wire loads that the
extraction of the whole macro gives between the blocks (section 2.1).
"Model" means the Verilog-A model of section 2.5, fitted in the same run to
the extracted blocks. "Device pairs" are the kit devices of the mismatch
bench, and "drawn GDS" rows are measured on the layout. The npn13G2 and
rppd models are used above their characterised range (-40 to 125 C) near
150 to 170 C, so every trip and release figure, the model's included,
relies on the models' extrapolation there.

| Row | Limit | Worst | Unit | Where | Least | Greatest | From | Status |
|---|---|---|---|---|---|---|---|---|
| Trips and releases with hysteresis at code 16, typical | at least 1 | 1 |  | tt | 1 | 1 | extracted blocks | met |
| Trips and releases with hysteresis at code 16, every corner | at least 1 | 1 |  | tt | 1 | 1 | extracted blocks | met |
| Trips and releases with hysteresis at code 16, under mismatch | at least 1 | 1 |  | tt sample 1 | 1 | 1 | extracted blocks | met |
| Trip after trim minus 150 C, every corner, 2.7 to 3.6 V | at least -3, at most 3 | -1.0547 | C | fast vdd=2.7 | -1.0547 | 0.1172 | extracted blocks | met |
| Trip after trim minus 150 C, under mismatch, 2.7 and 3.6 V | at least -3, at most 3 | -1.5234 | C | tt vdd=2.7 sample 15 | -1.5234 | 0.3516 | extracted blocks | met |
| Trip minus release after trim, every corner, 2.7 to 3.6 V | at least 17, at most 23 | 19.672 | C | fast vdd=2.7 | 19.672 | 20.234 | extracted blocks | met |
| Trip minus release after trim, under mismatch, 2.7 and 3.6 V | at least 17, at most 23 | 19.016 | C | tt vdd=2.7 sample 10 | 19.016 | 20.609 | extracted blocks | met |
| Trip after trim within 2 C, every corner, 2.7 to 3.6 V | at least -2, at most 2 | -1.0547 | C | fast vdd=2.7 | -1.0547 | 0.1172 | extracted blocks | met (stretch) |
| Trip at code 16 before trim, every corner | no limit | 149.96 | C | tt vdd=2.7 | 146.54 | 155.73 | extracted blocks | measured (stretch) |
| Trip at code 16 before trim, mean and 3 sigma under mismatch | no limit | 139.97 | C | tt vdd=2.7, 3sigma of 20 samples | 139.97 | 160.73 | extracted blocks | measured (stretch) |
| Trip shift across 2.7 to 3.6 V, every corner | at most 1 | 0.175 | C | tt | 0.15 | 0.175 | extracted blocks | met |
| Trip at code 16 minus trip at code 0, every corner | at least 16 | 19.707 | C | fast | 19.707 | 19.902 | extracted blocks | met |
| Trip at code 31 minus trip at code 16, every corner | at least 16 | 18.157 | C | tt | 18.157 | 18.157 | extracted blocks | met |
| Largest trip change between adjacent codes, every corner | at most 1.5 | 1.257 | C | tt | 1.2523 | 1.257 | extracted blocks | met |
| Supply current from a transient, typical, 3.3 V, 27 C | at most 25 | 8.9925 | uA | tt | 8.9925 | 8.9925 | extracted blocks | met |
| Output edges in 2 us of 100 mVpp 10 MHz ripple at 2 C below the trimmed trip, every corner | at most 0 | 0 |  | tt | 0 | 0 | extracted blocks | met |
| Output settled low after the end of a 10 us supply ramp at -40 C, every corner | at most 50 | 21.726 | us | slow temp=-40 | 9.5809 | 21.726 | extracted blocks | met |
| Reference current within 1% after the end of the supply ramp, every corner | at most 25 | 12.869 | us | slow ramp_us=10 temp=-40 | 0 | 12.869 | extracted blocks | met |
| Phase margin of the V-to-I loop, every corner | at least 45 | 68.376 | deg | fast temp=170 | 68.376 | 86.263 | extracted blocks (V-to-I and mirror) | met |
| Model trip minus transistor trip, magnitude, code 16, every corner | at most 1 | 0.0977 | C | tt | 0 | 0.0977 | model against extracted blocks | met |
| Model release minus transistor release, magnitude, code 16, every corner | at most 1 | 0.0977 | C | tt | 0.0977 | 0.0977 | model against extracted blocks | met |
| Model trim yield within 3 C over 1,000 dice | at least 99 | 99.7 | % | tt | 99.7 | 99.7 | model | met (stretch) |
| Area of the sense block | no limit | 622.93 | um2 | the bounding box of ct_sense | 622.93 | 622.93 | drawn GDS | measured (stretch) |
| Area of the trimmed string | no limit | 13399 | um2 | the bounding box of ct_string | 13399 | 13399 | drawn GDS | measured (stretch) |
| Area of the mirror | no limit | 2911.6 | um2 | the bounding box of ct_mirror | 2911.6 | 2911.6 | drawn GDS | measured (stretch) |
| Trip at code 16 minus its test-mode trip, both at 3.3 V, every corner (design 25.625 C) | no limit | 25.391 | C | tt vdd=3.3 | 25.297 | 25.578 | extracted blocks | measured (stretch) |
| Trip at code 16 minus its test-mode trip, both at 3.3 V, sigma under mismatch | no limit | 0.56289 | C | tt vdd=3.6, sigma of 20 samples | 0.56289 | 0.56289 | extracted blocks | measured (stretch) |
| Largest number of OTS edges in test-mode comparisons 10 uK apart across their threshold, code 16, 3.3 V, every corner | at most 1 | 1 |  | tt vdd=3.3 | 1 | 1 | extracted blocks | met |
| Largest number of OTS edges in test-mode comparisons 10 uK apart across their threshold, code 16, 3.3 V, under mismatch | at most 1 | 1 |  | tt vdd=3.3 sample 1 | 1 | 1 | extracted blocks | met |
| Model trip minus model release at code 16, fitted to the blocks, every corner | at least 17, at most 23 | 19.707 | C | tt | 19.707 | 19.707 | model | met |
| Peak die temperature of the model's shutdown cycle minus its trip, magnitude, every corner | at most 1 | 0.0177 | C | fast | 0.0074 | 0.0177 | model | met |
| Trough die temperature of the model's shutdown cycle minus its release, magnitude, every corner | at most 1 | 0.1134 | C | tt | 0.0371 | 0.1134 | model | met |
| Period of the model's shutdown cycle, 3 W on 20 K/W and 1 mJ/K from 105 C | no limit | 28.471 | ms | tt | 27.979 | 28.471 | model | measured (stretch) |
| Sense device VCE after power-up at -40 C, 3.6 V, code 31, every corner | at most 1 | 0.63269 | V | fast | 0.60863 | 0.63269 | extracted blocks | met |
| Largest sense device VCE in the confirming runs, every corner (BVCEO is 1.4 V minimum) | at most 1.2 | 0.6747 | V | fast | 0.6286 | 0.6747 | extracted blocks | met |
| Largest sense device VCE during a 10 us power-up at -40 C, every corner | at most 1.2 | 0.631 | V | fast temp=-40 | 0.602 | 0.631 | extracted blocks | met |
| Largest sense device VCE during the supply ramps, every corner | at most 1.2 | 0.64026 | V | fast ramp_us=1000 temp=-40 | 0.48451 | 0.64026 | extracted blocks | met |
| Power-up between release and trip leaves OTS high, every corner | at least 1 | 1 |  | tt | 1 | 1 | extracted blocks | met |
| Reference current within 1% after VREF arrives 100 us after VDD, every corner | at most 25 | 8.2485 | us | slow temp=170 | 2.1535 | 8.2485 | extracted blocks | met |
| OTS held high until VREF arrives 100 us after VDD, every corner | at least 1 | 1 |  | tt temp=-40 | 1 | 1 | extracted blocks | met |
| Lowest OTS over VDD from 15 us on, VREF rising in 40 us from 100 us after VDD, at 136.5 and 165 C, every corner | at least 0.5 | 1 |  | tt temp=136.5 vref_ramp_us=40 | 1 | 1 | extracted blocks | met |
| OTS high 70 us after a 10 us supply ramp at 140 C, inside the hysteresis band, every corner | at least 1 | 1 |  | tt ramp_us=10 temp=140 | 1 | 1 | extracted blocks | met |
| OTS high 70 us after a 1 ms supply ramp at 140 C, inside the hysteresis band, tt and slow | at least 1 | 1 |  | tt ramp_us=1000 temp=140 | 1 | 1 | extracted blocks | met |
| Lowest OTS over VDD once VDD has passed 2.7 V on a 1 ms ramp at 165 C, every corner | at least 0.5 | 1 |  | tt ramp_us=1000 temp=165 | 1 | 1 | extracted blocks | met |
| Output settled low after the end of a 1 ms supply ramp at -40 C, every corner | at most 50 | 0 | us | tt ramp_us=1000 temp=-40 | 0 | 0 | extracted blocks | met |
| OTS high 70 us after a 20 us dip of VDD to 1.5 V at 140 C, inside the hysteresis band, every corner | at least 1 | 1 |  | tt temp=140 | 1 | 1 | extracted blocks | met |
| OTS raised by the power-up hold during a 20 us dip of VDD to 1.5 V at -40 C, every corner | at least 1 | 1 |  | tt temp=-40 | 1 | 1 | extracted blocks | met |
| OTS low again 70 us after a 20 us dip of VDD to 1.5 V at -40 C, every corner | at most 0 | 0 |  | tt temp=-40 | 0 | 0 | extracted blocks | met |
| Op-amp output headroom to VDD at the follower's gate, every corner | at least 0.25 | 0.49727 | V | slow temp=-40 | 0.49727 | 1.6482 | extracted blocks (V-to-I and mirror) | met |
| Reference current I1, every corner | no limit | 1.9985 | uA | tt | 1.8345 | 2.1524 | extracted blocks (V-to-I and mirror) | measured (stretch) |
| Largest VB step between adjacent codes at 2 uA, every corner | no limit | 2.0495 | mV | tt | 1.8613 | 2.2461 | extracted string | measured (stretch) |
| Power-up hold keeps OTS high while only the V-to-I start-up current flows, every corner | at least 1 | 1 |  | tt | 1 | 1 | extracted output block | met |
| Current difference of two mirror PG units at 0.5 uA, sigma | no limit | 3.3333 | % | tt, sigma of 20 samples | 3.3333 | 3.3333 | device pairs | measured (stretch) |
| Current difference of two hv NMOS (2/2 um) at 0.5 uA, sigma | no limit | 9.3803 | % | tt, sigma of 20 samples | 9.3803 | 9.3803 | device pairs | measured (stretch) |
| VBE difference of two npn13G2 at 0.5 uA, sigma | no limit | 3.4258 | mV | tt, sigma of 20 samples | 3.4258 | 3.4258 | device pairs | measured (stretch) |
| Resistance difference of two 2 um rppd units, sigma | no limit | 0.35505 | % | tt, sigma of 20 samples | 0.35505 | 0.35505 | device pairs | measured (stretch) |
| Resistance of one 2 um rppd unit, mean of the mismatch draws | no limit | 4.0076 | kOhm | tt, mean of 20 samples | 4.0076 | 4.0076 | device pairs | measured (stretch) |
| Capacitance difference of two 2 pF cap_cmim, sigma | no limit | 0.03982 | % | tt, sigma of 20 samples | 0.03982 | 0.03982 | device pairs | measured (stretch) |
| N+ pieces in the substrate farther than 20 um from a P+ tie (LU.b), ct_sense, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| Metal1 spaces under 0.22 um beside a line wider than 0.3 um over a run above 1 um, ct_sense, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| Metal2 to Metal5 spaces under 0.24 um beside a line wider than 0.39 um over a run above 1 um, ct_sense, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| Metal1 to Metal5 spaces under 0.6 um where width and run pass 10 um, ct_sense, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| TopMetal2 spaces under 5 um beside a line wider than 5 um over a run above 50 um, ct_sense, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| N+ pieces in the substrate farther than 20 um from a P+ tie (LU.b), ct_string, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| Metal1 spaces under 0.22 um beside a line wider than 0.3 um over a run above 1 um, ct_string, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| Metal2 to Metal5 spaces under 0.24 um beside a line wider than 0.39 um over a run above 1 um, ct_string, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| Metal1 to Metal5 spaces under 0.6 um where width and run pass 10 um, ct_string, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| TopMetal2 spaces under 5 um beside a line wider than 5 um over a run above 50 um, ct_string, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| N+ pieces in the substrate farther than 20 um from a P+ tie (LU.b), ct_mirror, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| Metal1 spaces under 0.22 um beside a line wider than 0.3 um over a run above 1 um, ct_mirror, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| Metal2 to Metal5 spaces under 0.24 um beside a line wider than 0.39 um over a run above 1 um, ct_mirror, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| Metal1 to Metal5 spaces under 0.6 um where width and run pass 10 um, ct_mirror, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| TopMetal2 spaces under 5 um beside a line wider than 5 um over a run above 50 um, ct_mirror, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| N+ pieces in the substrate farther than 20 um from a P+ tie (LU.b), ct_vtoi, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| Metal1 spaces under 0.22 um beside a line wider than 0.3 um over a run above 1 um, ct_vtoi, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| Metal2 to Metal5 spaces under 0.24 um beside a line wider than 0.39 um over a run above 1 um, ct_vtoi, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| Metal1 to Metal5 spaces under 0.6 um where width and run pass 10 um, ct_vtoi, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| TopMetal2 spaces under 5 um beside a line wider than 5 um over a run above 50 um, ct_vtoi, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| N+ pieces in the substrate farther than 20 um from a P+ tie (LU.b), ct_output, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| Metal1 spaces under 0.22 um beside a line wider than 0.3 um over a run above 1 um, ct_output, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| Metal2 to Metal5 spaces under 0.24 um beside a line wider than 0.39 um over a run above 1 um, ct_output, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| Metal1 to Metal5 spaces under 0.6 um where width and run pass 10 um, ct_output, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| TopMetal2 spaces under 5 um beside a line wider than 5 um over a run above 50 um, ct_output, own script on the drawn GDS | at most 0 | 0 |  | tt | 0 | 0 | drawn GDS | met |
| Area of the V-to-I converter | no limit | 29852 | um2 | the bounding box of ct_vtoi | 29852 | 29852 | drawn GDS | measured (stretch) |
| Area of the output block | no limit | 9177.1 | um2 | the bounding box of ct_output | 9177.1 | 9177.1 | drawn GDS | measured (stretch) |

The CI run of commit 20fa46d (`bash .ci/run` on a clean clone with an empty
HOME, on this 8-core machine) exited 0 in 1,729 s of wall time, within the
30 minutes that CI aims at. pytest passed 379 tests. `signoff run
signoff/cobalt_trip.toml` took 1,564 s of wall time and 11,768 s of CPU,
`signoff/cobalt_trip_macro.toml` 74 s and 227 s of CPU (SIGNOFF PASS), and
the five block configurations 5 to 26 s each (SIGNOFF PASS), about 12,300
CPU seconds in all, about 205 CPU minutes against the plan's budget of 200,
which is therefore exceeded by about 3%. The benches that took the most
CPU were the trim bench (4,830 s over its 49 runs, up to 145 s a run), the
function bench (1,689 s over 23 runs), the edge bench of the test-mode
comparisons (1,478 s over 23 runs) and trim_range (about 1,000 s of wall
time in its three runs, each running its 32 codes as four parallel
ladders, the longest serial run at about 5.5 minutes). The first CI run
with the new rows, on commit 7d15230, took 2,005 s and failed (design
notes 3.27 to 3.31); its figures are not used here. Two later CI runs
passed as well: one of ea11ab1 (the start-up deck on a 0.1 us step for
every ramp) in 1,817 s, and one of 0dd90cc, which ran the smaller
configurations beside the main one, in 1,915 s, a change that was then
taken back. The CI's wall time therefore sits at the 30 minutes that it
aims at, between 29 and 32 minutes in these runs, with no margin. On a 2-core machine
the same CPU time would come to about 100 minutes, an estimate that was
not run.

### 2.1 Drawn blocks and macro

Every block is drawn by its own script in `layout/` through klayout.db.
The scripts place the kit's PCells (and the npn13G2 cell of the kit's
sg13g2_pr.gds) and draw every wire and via by coordinates, with a few
shared helpers in `layout/common.py`. `layout/cobalt_trip.py` writes each
block's GDS and assembles the macro from the five block cells. Each block
has a sign-off configuration of its own (kind analog, the three locked
corners) with a bench that instantiates only that block. The results below
are from `signoff run signoff/ct_sense.toml` (and ct_string, ct_mirror,
ct_vtoi, ct_output) in the CI run of section 2, each ending in SIGNOFF PASS
with zero DRC errors and an LVS match. Every figure is from the extracted
block.

| Block | Layout | Rows of the block alone | Worst figure | Area |
|---|---|---|---|---|
| ct_sense | four npn13G2 at a 7.1 um pitch, their four cascodes and the bias diode above them, 0.15 pF cap_cmim over the cascodes, ptap1 ring; the emitters on a VSS piece of their own, apart from the ring, under a TopMetal2 plate on that piece | VBE at 2 uA and 150 C, 440 to 475 mV; block VBE minus one npn13G2 at 0.5 uA, within 3 mV | 469.01 mV (slow); -0.006 mV | 622.93 um2 |
| ct_string | one row of 72 straight 2 um rppd bars at a 2.9 um pitch, dummy bars at both ends and three dummy pieces over the short TRIM1 and TRIM0 bars, R1 split across both ends with R2, the test segment and the trim segments between its halves; switches and TEST inverter below, 2 pF cap_cmim beside under a TopMetal2 plate on its VSS piece; the grounded end and the filter on a VSS piece of their own | VB at code 16, 415 to 510 mV; R2 step, 29 to 36 mV; test step, 37 to 45.5 mV; VB, R2 and test steps in mean LSBs; trim bit weights within 4% | 425.56 mV (fast); 35.43 mV (slow); 44.62 mV (slow); 2.54% (slow) | 13,399 um2 |
| ct_mirror | common-centroid row of PG units D A B B A C A B B A D (A input, B I1, C IB_CAS, D dummy), PC units above in the same order, 2 pF and 1 pF cap_cmim over and beside the array, ring on VSS, a TopMetal2 plate on VDD over both caps | I1 over input current, 0.99 to 1.01 over VB from 0.3 to 0.7 V; IB_CAS 0.49 to 0.51 uA | 1.0009 (fast); 0.50025 uA (fast) | 2,911.6 um2 |
| ct_vtoi | input pair as two units a side in the order A B B A with dummies, R_vi as 28 bars of 165.68 um at the string's pitch with dummies at both ends, Miller cap and zero resistor, PC bias, start-up with its 18-device limiter and gate capacitor, ring on VSS | IREF over the current of an R_vi replica at 1.2 V, 0.99 to 1.01 | 0.99997 (tt) | 29,852 um2 |
| ct_output | load units D A A A A D over their PC units, a PMOS row and an NMOS row holding the Schmitt gate, the gate chain, the driver, the hold and the supply detector (its lower stack in an n-well on its own tap), a channel of Metal1 tracks with VSS lines on both sides of COL and below PG, Miller, hold and detector caps, the 840 um hold rppd drawn with 41 bends, ring on VSS | COL sink current at which OTS rises, 1.95 to 2.05 uA; Schmitt hysteresis on COL, at least 0.05 V; supply detector rising threshold 2.0 to 2.6 V, hysteresis at least 0.05 V, current with the bias off at most 0.5 uA, output at least 0.2 V under VDD/2 below its threshold; hold request within 6 us of VDD falling through 2.0 V, OTS raised during and low after a dip to 1.5 V (every corner, the detector and dip rows also at -40 and 170 C) | 2.0006 uA (fast); 0.473 V (slow, 170 C); 2.418 to 2.428 V; 0.124 V (fast, -40 C); 0.365 uA (fast, -40 C); 0.251 V (fast); 5.35 us (slow, 170 C) | 9,177.1 um2 |

The macro is 287 by 388.5 um (111,500 um2), drawn in the picture of
section 1. The string lies along the bottom, mirrored so that its trim
switches run in the order of the pins below them. The V-to-I converter
fills the left side above it, mirrored so that its ports face right and
R_vi's bars run along y beside the string's bars, since VB is a ratio of
the two and package stress would otherwise move it. The sense block and
the mirror sit in a row right of the converter's ports, and the output
block stands on its side above the sense block, so COL drops straight onto
the sense block's band. Nets between blocks run on Metal3 (vertical) and
Metal4 (horizontal) by coordinates. VDD is a Metal3 strap down the left
side and up the right side, joined by a Metal4 strap along the top, and
VSS is a Metal4 strap along the bottom. Every pin is a Metal3 shape on the
bottom edge, in the order of the pin table. VREF runs up beside the
converter's ports and on, along a Metal4 band under the output block, to
the supply detector.

Three TopMetal2 plates keep the integrator's routing off the capacitors
whose top plates lie on TopMetal1: one on the string's VSS piece over the
VB filter, one on the sense emitters' VSS over the IB_CAS capacitor, and
one on VDD over the PG and PC capacitors, whose bottom plates are on VDD.
Plates wider than 26 um are strips 2.2 um apart, for the kit's slit rules
(design note 4.21). The abstract (build/lef/cobalt_trip.lef) gives the
macro's size, each pin on Metal3 and an obstruction over every metal
layer up to TopMetal2. VREF is an analog pin with 20 um2 of gate area (the
V-to-I input pair and the detector), and each TRIM pin and TEST carries
its gate area and the 0.61 um2 of its antenna diode. The areas are summed
from the netlists by the layout script. Every cell below the top cell
carries the prefix ct_, so the macro's GDS merges by name with another
KLayout-drawn block without a clash (design note 4.23). The kit's no-fill
markers, TopMetal1 and TopMetal2 among them, cover the string, R_vi and
the sense array.

VB never runs beside HYS, TEST or OTS, and the extracted macro holds no
capacitance from any of them on VB. COL holds 0.19 fF from HYS, 0.07 fF
from TEST and 0.09 fF from OTS, and PG 4.2 fF from HYS, almost all inside
the output block's channel. The function and trim benches simulate these
couplings with the extracted blocks.

The sense emitters and the string's grounded end with its VB filter are
VSS pieces of their own in their blocks. One Metal4 line joins them and
reaches the VSS strap alone, so it carries only the string's and the sense
devices' currents. The emitter band meets the sense ring nowhere else, and
a test on the drawn ct_sense holds the two apart (design note 4.20). TEST and each TRIM pin carry a kit antenna diode
(dpantenna, in one well on VDD) beside the pin, in the schematic as well.
The sign-off checks no antenna rule, and the kit's antenna deck was not
run.

`signoff/cobalt_trip_macro.toml` lists the macro with its layout and
abstract. It flattens the macro for DRC, LVS and extraction, checks the
abstract, and runs the function bench on the flat extracted macro at the
three corners (`python3 -m cobalt_trip.benches function --flat`). Magic's
flat netlist loses selft=0 on the npn13G2 as the block's does, so it is put
back in the same way (`make extracted`). The top cell's SPICE carries
wire loads for the models configuration, taken from this extraction
(`make wireload`, the macro's capacitance on each net less what the
blocks' own extractions hold), and the LVS netlist
(build/lvs/cobalt_trip.spice) leaves them out.

A script of the project's own (`cobalt_trip/rules.py`) measures two kit
rules on each drawn GDS and on the whole macro, and rows of the project's
own hold every count to zero. LU.b asks that every part of an N+ area
outside an n-well lies within 20 um of a substrate tie. The wide-metal
rules ask for 0.22 um on Metal1 beside a line wider than 0.3 um and 0.24
um on Metal2 to Metal5 beside a line wider than 0.39 um (runs above 1 um),
0.6 um where width and run pass 10 um, and 5 um on TopMetal2 beside a line
wider than 5 um over a run above 50 um. Every count was 0 in the run of
section 2. The first count on ct_vtoi found one NMOS piece beside the
follower 21 um from the ring, and a substrate tie was added to that row.
The TopMetal2 plates are the macro's only TopMetal2.

One planted layout fault stands in signoff/ct_string.toml. Its patch
leaves out the via that joins the TRIM3 to TRIM2 junction of the string to
its Metal2 drop, and LVS of ct_string must catch it (it did, in the runs
above).

![Layout of ct_sense](doc/layout_ct_sense.png)

![Layout of ct_string](doc/layout_ct_string.png)

![Layout of ct_mirror](doc/layout_ct_mirror.png)

![Layout of ct_vtoi](doc/layout_ct_vtoi.png)

![Layout of ct_output](doc/layout_ct_output.png)

### 2.2 Mismatch

The mismatch bench (`benches/mismatch.sp`) simulates one pair of each
device kind as the macro uses it, and rows of the project's own print the
sigma of each pair's difference over the 20 fixed-seed samples of the
sign-off. No device is treated as matched. The table gives what the kit
varies, the sigma of one device seen in the run above (the pair's sigma
over the square root of 2), the sigma assigned, and the effect on the
trimmed trip by hand analysis.

| Device | What the kit varies | Sigma seen, one device | Sigma assigned | Effect on the trimmed trip |
|---|---|---|---|---|
| sg13_hv_pmos 2.5/2 um (PG unit), 0.5 uA | threshold and mobility, scaled with 1/sqrt(WL) | 2.36% of current | the kit's | I1 error between the four-unit groups of about 1.7% moves VB by about 8 mV (5 C) before trim. After trim it is left only in the test step and in R2's step, about 0.45 C on the trip and 0.35 C on the hysteresis |
| sg13_hv_nmos 2/2 um (op-amp load), 0.5 uA | threshold and mobility, scaled with 1/sqrt(WL) | 6.6% of current | the kit's | about 3.7 mV of op-amp offset at the input, 0.3% of I1, so 0.9 C before trim and under 0.1 C after |
| npn13G2, 0.5 uA | emitter area, a fixed 10% a device | 2.42 mV of VBE | the kit's | four devices in parallel give 1.2 mV (0.8 C) before trim. Trim removes it but for its change between 125 and 150 C, under 0.05 C |
| rppd 2/30.7 um (string bar) | sheet resistance, width and length of each device | 0.25% | the kit's | 0.03 C through the test segment (five bars) and 0.03 C on the hysteresis (R2, four bars) |
| cap_cmim 36.5 x 36.5 um (2 pF) | area of each device | 0.028% | the kit's | none, because no capacitor carries DC current |

Every kind carries mismatch in the kit, so no sigma had to be assigned. The
kit's rppd draws use gauss(1, 1), so each of sheet resistance, width and
length is drawn about a mean of one sigma. The mean of the 20 samples was
4.0076 kOhm against 4.0022 kOhm without mismatch (+0.13%), and a
300-sample `signoff sim` of the same bench gave 4.0071 kOhm with a sample
sigma of 0.22%, so every rppd sits about half its own sigma high. The
shift is common to every rppd, so VB, which is VREF times a ratio of rppd,
does not move. The kit varies no temperature coefficient. The rppd TC1 of
neighbouring bars is estimated to match within 2 ppm/K (an estimate, with
no figure from the kit), which over the 25 C from the insertion to the
trip is 0.005% of VB, 0.02 mV or 0.015 C.

The whole-macro rows under mismatch (trip_trimmed_mismatch and
hysteresis_mismatch, 20 samples at 2.7 and 3.6 V on the extracted blocks)
hold every device's draw at once. In the CI run of section 2 the trimmed
trip lay between -1.52 and +0.35 C of 150 C and the hysteresis between
19.02 and 20.61 C, every one of the 40 runs measured. The untrimmed trip
at code 16 had a mean of 150.3 C at 2.7 V and 150.4 C at 3.6 V with a 3
sigma of 10.3 C, and the test step a sigma of 0.56 C. Sample 10 at 2.7 V,
whose test-mode comparison chattered before the first gate had hysteresis,
trimmed to -1.21 C with a hysteresis of 19.02 C.

### 2.3 Corner crossings

Every block bench, and the function and trim benches of the macro, ran
once outside CI at five corner crossings with `make crossings` on commit
a75238f (the circuit of the CI run): slow transistors and passives at 2.7 V
and 170 C, fast at 2.7 V and 170 C, fast at 3.6 V and -40 C, and each
transistor corner with the other corner's passives. These runs simulate
the extracted netlists of all five blocks (`make extracted`) in the top
cell with its extracted wire loads, and now include the brown-out deck and
the output block's Schmitt and dip decks. All 77 runs finished with every
figure that their bench owes. A first pass on the same circuit stopped the
start-up bench with ss transistors, bcs passives, 2.7 V and -40 C on
'timestep too small', and the start-up deck's step was held to 0.1 us for
every ramp (design note 3.29). The macro worked at every crossing, the
trimmed trip lay between -1.06 and -0.04 C of 150 C and the hysteresis
between 19.48 and 20.23 C. The V-to-I phase margin was at least 68.3
degrees, the output block held OTS on start-up current alone, its Schmitt
hysteresis was 0.45 to 0.56 V and its hold request came 3.8 to 5.4 us after
VDD fell through 2.0 V, OTS was raised during every supply dip, and the
drawn-block benches kept their own rows (largest trim bit weight error
3.28%, mirror ratio 1.000 to 1.001). The recorded table is
runs/crossings.md.

### 2.4 Curves

The curves below were made by `make plots` with `signoff sim` on commit
8c4ed2b (extracted blocks, the circuit of the CI run of section 2), which
also drew the layout pictures of section 2.1 and the thermal cycle of
section 2.5. The first is the rising trip at every code from the trim_range
bench at tt and 3.3 V (19.9 C down from code 16 to code 0, 18.16 C up to
code 31, every step 1.26 C or less). The second is a power-up at the slow
corner and -40 C, where the hold keeps OTS high until VDD has passed the
supply detector and the bias is up, and then releases it 21.7 us after
the ramp ends.

![Trip against trim code](doc/trim_range_tt.png)

![Power-up at the slow corner](doc/powerup_slow.png)

### 2.5 Model

`model/cobalt_trip.va` is a Verilog-A model of the macro without events,
compiled by OpenVAF (`make model`) into build/ and loaded into ngspice as
an OSDI device. Its pins are those of the macro plus TDIE, a voltage equal
to the die temperature in C. It computes VBE at I_load from a fitted
VBE(T), VB from VREF, I1 per volt, the string's resistances and the trim
code, and holds the state in a continuous bistable variable s with
tau ds/dt = L((VB + s dV_hyst - VBE)/V_w) - s. The state lives on an
internal node and drives OTS to VDD times s through r_out, so a load on OTS
does not move a threshold. V_w is 1 uV, and the fold offset
V_w (1 + ln(dV_hyst/V_w)) is added back so that the trip lies at VB = VBE
and the release at VB + dV_hyst = VBE. The model's own test
(`tests/test_model.py`) checks both within 0.05 C of the fitted equations,
also with 10 kOhm from OTS to VSS.

The model bench fits the model at each corner from fresh block runs at 110,
125, 140, 155 and 170 C: I1 and I_load from a DC operating point of the
V-to-I converter, the mirror and the collector load, VBE and the base
current of the sense block at I_load, and the string's resistance at code
16 with R2 open and closed, with TEST high, and at codes 0 and 31, with a
second-order temperature term. It then finds the model's trip and release
at code 16 by the same bisection as the transistors, and the transistors'
in the same run. The figures below are from the CI run of section 2 (model
fitted to the extracted blocks, transistors on the extracted blocks).

| Corner | Model trip (C) | Transistor trip (C) | Model release (C) | Transistor release (C) | Trip error (C) | Release error (C) |
|---|---|---|---|---|---|---|
| tt | 150.05 | 150.15 | 130.34 | 130.24 | 0.10 | 0.10 |
| slow | 155.52 | 155.62 | 135.81 | 135.71 | 0.10 | 0.10 |
| fast | 146.63 | 146.63 | 126.92 | 126.83 | 0.00 | 0.10 |

Reading I1 80 us after a supply ramp, as the first fit did, left I1 884 ppm
above its operating point at tt and 150 C, and the model tripped 0.2 to 0.4
C low (design note 5.5). The errors that remain come from the bisection's
0.1 C resolution on both sides, and from R2's temperature coefficient and
the base-current ratio, which the model holds at their 150 C values (about
0.07 C on the release together, from the fit's block runs).

The thermal bench trims the model by the production procedure at 125 C,
then puts it on a die thermal network of 20 K/W and 1 mJ/K at a 105 C
ambient with a 3 W power stage that OTS switches off. In the CI run it
chose codes 16, 11 and 18 at tt, slow and fast, ran four shutdown cycles of
28.0 to 28.5 ms, and every peak lay within 0.018 C of the model's trip and
every trough within 0.114 C of its release.

![Shutdown cycle on the model](doc/thermal_cycle.png)

The yield bench draws 1,000 dice with a fixed seed, each with a process
point between the corners and its own mismatch, from the spread that the
trim bench measured on commit 3165163. It trims each die on the model with
the production procedure and measures its trip. `make yield` records the
run in runs/yield.md, every die included, and draws the histogram below.
In the run on commit 8480a85 (the circuit of the CI run of section 2),
99.7% of the dice were trimmed within 3 C of 150 C and 99.3% within 2 C.
No die was rejected by the trim procedure's rails, and three dice were
rejected as undecided at both readings of one comparison. The second
reading on the 160 us window rescued none of them, because the model has
no hysteresis in test mode and settles mid-way within a few uV of its
threshold, while the transistors resolve such a comparison in their
Schmitt first gate, which the model leaves out (design note 5.7). The
spread of the dice is still the one measured on commit 3165163.

![Trimmed trip of 1,000 dice](doc/yield_histogram.png)

### 2.6 Planted faults

Two circuit faults stand in signoff/cobalt_trip.toml, each a patch that the
sign-off applies to a copy of the project. r2_at_test_resistance sizes the
four R2 bars for the test segment's 20.45 kOhm instead of 16.0 kOhm, alike
in the schematic and the layout, so the hysteresis at code 16 rises to
about 25.6 C. The model inherits it through its fitted R2, and the row
model_hysteresis (17 to 23 C) must catch it. A hand run of the model bench
at tt on a patched copy gave a model hysteresis of 25.37 C, with the model
still within 0.3 C of the transistors. miller_cap_tenth types the width
of the V-to-I Miller capacitor as 1.83 um instead of 18.3 um, alike in the
schematic and in the layout script, whose plate contacts follow that width,
so the extracted ct_vtoi carries the small capacitor too. vi_phase_margin
must catch it. A hand `signoff sim` of the stability bench at tt on a
patched copy gave 4.9 to 6.3 degrees at -40, 27 and 170 C, and LVS of the
patched ct_vtoi still matched. Both were caught in the CI run of section
2. The layout fault of section 2.1 is the third.

`signoff/pending` lists the open items. It holds one row of the project's
own at this commit, the warning flag of the specification's later work,
which is not built yet and gates no check.
The two mismatch rows that it held before (trip_trimmed_mismatch and
hysteresis_mismatch) were open because sample 10 at 2.7 V stopped on 3 OTS
edges in one test-mode comparison near its threshold. With the Schmitt
first gate every one of the 40 mismatch trim runs measured both rows, and
the rows test_mode_edges and test_mode_edges_mismatch counted at most one
edge in the comparisons across the test-mode threshold at every corner and
in every sample. The three attempts recorded for that chatter stay in
runs/attempts/. The sign-off therefore ends in SIGNOFF PASS.

### 2.7 The whole extracted macro

`signoff run signoff/cobalt_trip_macro.toml` flattens the drawn macro,
checks it with the kit's DRC deck and with LVS against the top cell and the
five block netlists, checks the abstract, extracts the flat macro and runs
the function bench on it at the three corners. In the CI run of section 2
it ended in SIGNOFF PASS, with zero DRC errors, an LVS match, the abstract accepted by the lef check, the macro's rule counts at zero and the macro_function row met at every corner. The table below sets the trip and release of
the flat extracted macro beside those of the function bench of the models
configuration, which simulates the five extracted blocks with the top
cell's wire loads. Both are bisections to 0.1 C, so agreement is read to
that resolution.

| Corner | Macro trip (C) | Blocks trip (C) | Macro release (C) | Blocks release (C) | Trip difference (C) | Release difference (C) |
|---|---|---|---|---|---|---|
| tt | 150.15 | 150.15 | 130.19 | 130.19 | 0.00 | 0.00 |
| slow | 155.62 | 155.62 | 135.66 | 135.66 | 0.00 | 0.00 |
| fast | 146.63 | 146.63 | 126.77 | 126.77 | 0.00 | 0.00 |

The flat extracted macro and the five extracted blocks give the same trip
and release at every corner, well within the 0.5 C expected.

## 3 Use

Two commands do all the set-up on a fresh machine. The first runs the main
job, the function bench at typical, and the second runs the Python tests
and then the whole sign-off.

```
make function
make test
```

`make function` installs the Python packages it lacks, draws and extracts
the blocks and the macro, compiles the model and runs the function bench
at tt without mismatch samples. It ends with the bench's figures and its
four rows, for example:

```
function tt: works=1, trip_c=150.15, release_c=130.24, hysteresis_c=19.902, vce_peak_v=0.6465, powerup_mid_high=1, powerup_27c_low=1, confirmed=4, transients=30, step_retries=0
row function_typical, met: 1 (at least 1) at tt
row function_corners, met: 1 (at least 1) at tt
row function_vce_peak, met: 0.6465 V (at most 1.2) at tt
row powerup_mid_state, met: 1 (at least 1) at tt
Not a sign-off. Configured netlists; runs in build/signoff/cobalt_trip.sim.function/spec
```

On a fresh clone of commit 028ad52 with an empty HOME it took 76 s of wall
time on this 8-core machine, of which the bench itself took 63 s of CPU on one
core. `make test` takes about 30 minutes (section 2).

`make bench BENCH=trim CORNER=slow` runs one bench at one corner without
the mismatch samples, and `make pending` prints the open items. `make layout` draws every block and
the macro into build/gds, writes the abstract into build/lef and the LVS
netlist of the top cell into build/lvs. `make extracted` writes the
extracted netlists, among them the ct_sense and macro netlists with
selft=0 put back that the configurations sign off on, `make wireload`
prints the top-level wire loads of the extracted macro, and `make model`
compiles the Verilog-A model. `make yield`
runs the 1,000-die trim yield on the model and records it in
runs/yield.md. `make plots` remakes the curves and the layout pictures in
doc/, `make crossings` the corner-crossing record, and `make vref_ramp`
bisects the VREF ramp that the power-up hold tolerates at every corner, at
the corner's own supply with VREF starting 100 us after VDD, and records it
in runs/vref_ramp.md. CI runs `.ci/run`, which installs what it needs and
calls `make test`. The datasheet is doc/datasheet.rst.

The sign-off command `signoff` is a required tool and comes with the
machine image, as do ngspice 45 (with libngspice), OpenVAF, Magic, KLayout
and the IHP SG13G2 PDK under `$PDK_ROOT`. The layout script and the rule script use
the klayout Python package, which `make setup` installs from PyPI where it
is missing. Only a last line of SIGNOFF PASS is signed off. While
items stand in `signoff/pending` the expected verdict is SIGNOFF OPEN, and
SIGNOFF FAIL fails CI.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | block subcircuits, the top cell, and the script that types their regular series chains |
| benches/ | ngspice testbenches |
| layout/ | klayout.db scripts: one a block, the shared helpers, and the macro with its abstract |
| model/ | Verilog-A model of the macro |
| cobalt_trip/ | trim procedure, bisection, edge counting, settling, model fit and benches, rule script, yield record and plots (Python) |
| runs/ | recorded sweeps: corner crossings and the trim yield |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | Python tests, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, curves and layout pictures |
