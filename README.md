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
20 C.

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

The blocks are hand-written SPICE subcircuits in `cells/`, one a file. The
top cell `cobalt_trip` only connects them.

| Block | Contents |
|---|---|
| ct_vtoi | two-stage Miller op-amp, NMOS follower, R_vi (600 kOhm of 2 um rppd), PC bias, level-sensing start-up |
| ct_mirror | cascoded sg13_hv PMOS mirror, wide-swing input at PG, 2 pF and 1 pF bypass to VDD |
| ct_sense | four npn13G2 (selft=0), NMOS cascode and its gate bias |
| ct_string | R1, R2 with its switch, test segment, five binary trim segments with switches, 2 pF VB filter |
| ct_output | collector load, COL to N1 gate, HYS = NAND(N1, not TEST), slew-limited OTS driver, power-up hold |

The pins of the macro are listed below.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | ground | substrate |
| VREF | input | 1.200 V from the chip's bandgap, gate input, source impedance up to 10 kOhm |
| TRIM4 to TRIM0 | input | trim code, VDD-domain levels, the trip rises with the code, 16 is the centre |
| TEST | input | high lowers the trip by 25 C plus half an LSB and holds the R2 switch closed |
| OTS | output | high above the trip, low below the release, CMOS into 0.5 pF |

## 2 Results

The table below is the spec/table.md of `signoff run signoff/cobalt_trip.toml`
on commit e4ffda0 (2026-12-25). Every figure comes from the schematic: the
blocks were simulated from their SPICE netlists with estimated wire loads,
and no layout was drawn or extracted. The npn13G2 and rppd models are used
above their characterised range (-40 to 125 C) near 150 to 170 C, so every
trip and release figure relies on the models' extrapolation there. Rows of
the model are not measured because the model is not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trips and releases with hysteresis at code 16, typical | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Trips and releases with hysteresis at code 16, every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Trips and releases with hysteresis at code 16, under mismatch | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| Trip after trim minus 150 C, every corner, 2.7 to 3.6 V | at least -3, at most 3 | -1.1328 | C | fast vdd=2.7 | -1.1328 | 0.3516 | met on the schematic |
| Trip after trim minus 150 C, under mismatch, 2.7 and 3.6 V | at least -3, at most 3 | -1.0547 | C | tt vdd=2.7 sample 5 | -1.0547 | 1.0547 | met on the schematic |
| Trip minus release after trim, every corner, 2.7 to 3.6 V | at least 17, at most 23 | 19.672 | C | fast vdd=2.7 | 19.672 | 20.234 | met on the schematic |
| Trip minus release after trim, under mismatch, 2.7 and 3.6 V | at least 17, at most 23 | 19.109 | C | tt vdd=2.7 sample 16 | 19.109 | 20.891 | met on the schematic |
| Trip after trim within 2 C, every corner, 2.7 to 3.6 V | at least -2, at most 2 | -1.1328 | C | fast vdd=2.7 | -1.1328 | 0.3516 | met on the schematic (stretch) |
| Trip at code 16 before trim, every corner | no limit | 149.73 | C | tt vdd=2.7 | 146.4 | 155.26 | measured on the schematic (stretch) |
| Trip at code 16 before trim, mean and 3 sigma under mismatch | no limit | 137.9 | C | tt vdd=2.7, 3sigma of 20 samples | 137.9 | 160.82 | measured on the schematic (stretch) |
| Trip shift across 2.7 to 3.6 V, every corner | at most 1 | 0.175 | C | tt | 0.15 | 0.175 | met on the schematic |
| Trip at code 16 minus trip at code 0, every corner | at least 16 | 19.7 | C | fast | 19.7 | 19.9 | met on the schematic |
| Trip at code 31 minus trip at code 16, every corner | at least 16 | 18.15 | C | tt | 18.15 | 18.15 | met on the schematic |
| Largest trip change between adjacent codes, every corner | at most 1.5 | 1.25 | C | tt | 1.25 | 1.25 | met on the schematic |
| Supply current from a transient, typical, 3.3 V, 27 C | at most 25 | 8.4759 | uA | tt | 8.4759 | 8.4759 | met on the schematic |
| Output edges in 2 us of 100 mVpp 10 MHz ripple at 2 C below the trimmed trip, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Output settled low after the end of a 10 us supply ramp at -40 C, every corner | at most 50 | 25.857 | us | slow temp=-40 | 11.261 | 25.857 | met on the schematic |
| Reference current within 1% after the end of the supply ramp, every corner | at most 25 | 17.701 | us | slow ramp_us=10 temp=-40 | 0 | 17.701 | met on the schematic |
| Phase margin of the V-to-I loop, every corner | at least 45 | 77.969 | deg | fast temp=170 | 77.969 | 94.157 | met on the schematic |
| Model trip minus transistor trip, magnitude, code 16, every corner | at most 1 |  | C |  |  |  | not measured |
| Model release minus transistor release, magnitude, code 16, every corner | at most 1 |  | C |  |  |  | not measured |
| Model trim yield within 3 C over 1,000 dice | at least 99 |  | % |  |  |  | not measured (stretch) |
| Area of the sense block | no limit |  | um2 |  |  |  | not measured (stretch) |
| Area of the trimmed string | no limit |  | um2 |  |  |  | not measured (stretch) |
| Area of the mirror | no limit |  | um2 |  |  |  | not measured (stretch) |
| Sense device VCE after power-up at -40 C, 3.6 V, code 31, every corner | at most 1 | 0.6299 | V | fast | 0.60556 | 0.6299 | met on the schematic |
| Largest sense device VCE in the confirming runs, every corner (BVCEO is 1.4 V minimum) | at most 1.2 | 0.6417 | V | fast | 0.607 | 0.6417 | met on the schematic |
| Largest sense device VCE during a 10 us power-up at -40 C, every corner | at most 1.2 | 0.62823 | V | fast temp=-40 | 0.59813 | 0.62823 | met on the schematic |
| Largest sense device VCE during the supply ramps, every corner | at most 1.2 | 0.64025 | V | fast ramp_us=1000 temp=-40 | 0.48465 | 0.64025 | met on the schematic |
| Power-up between release and trip leaves OTS high, every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Reference current within 1% after VREF arrives 100 us after VDD, every corner | at most 25 | 7.3046 | us | slow temp=170 | 1.5304 | 7.3046 | met on the schematic |
| OTS held high until VREF arrives 100 us after VDD, every corner | at least 1 | 1 |  | tt temp=-40 | 1 | 1 | met on the schematic |
| Op-amp output headroom to VDD at the follower's gate, every corner | at least 0.25 | 0.48888 | V | slow temp=-40 | 0.48888 | 1.6417 | met on the schematic |
| Reference current I1, every corner | no limit | 1.9999 | uA | tt | 1.8359 | 2.1541 | measured on the schematic (stretch) |
| Largest VB step between adjacent codes at 2 uA, every corner | no limit | 2.0494 | mV | tt | 1.8617 | 2.246 | measured on the schematic (stretch) |
| Power-up hold keeps OTS high while only the V-to-I start-up current flows, every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |

That run took 3,594 s of CPU (3,571 s user and 23 s system) and 531 s of
wall time on 8 cores, measured with /usr/bin/time around `signoff run`. The
plan's budget is under 60 CPU minutes in all and about 1 s a transient, so
the run sits at that limit. On a 2-core machine the same CPU time comes to
about 30 minutes of wall time, an estimate that was not run.

The benches were also run once outside CI at five corner crossings (slow
transistors and passives at 2.7 V and 170 C, fast at 2.7 V and 170 C, fast
at 3.6 V and -40 C, and each transistor corner with the other corner's
passives), with `make crossings` on commit e4ffda0's circuits. Every run
finished and the function bench worked at each crossing. The trimmed trip
lay between -1.13 and +0.43 C of 150 C and the hysteresis between 19.48 and
20.23 C (schematic). The recorded table is runs/crossings.md.

The two curves below were made by `make plots` with `signoff sim` on the
same circuits (schematic). The first is the rising trip at every code from
the trim_range bench at tt and 3.3 V. The second is a power-up at the slow
corner and -40 C, where the hold keeps OTS high until the bias is up and
then releases it 25.9 us after the ramp ends.

![Trip against trim code](doc/trim_range_tt.png)

![Power-up at the slow corner](doc/powerup_slow.png)

The open items are listed in `signoff/pending`. They are the two model rows
and the parts that are not built yet: the Verilog-A model, the trim yield
sweep, the drawn core with its DRC, LVS and extraction, the own rule
script, the planted faults and the datasheet.

## 3 Use

Two commands do all the set-up on a fresh machine. The first runs the main
job, the function bench at typical, and prints the trip and the release.
The second runs the Python tests and then the whole sign-off.

```
make function
make test
```

`make bench BENCH=trim CORNER=slow` runs one bench at one corner, and
`make pending` prints the open items. CI runs `.ci/run`, which installs what
it needs and calls `make test`.

The sign-off command `signoff` is a required tool and comes with the
machine image, as do ngspice 45 (with libngspice) and the IHP SG13G2 PDK
under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. While
items stand in `signoff/pending` the expected verdict is SIGNOFF OPEN, and
SIGNOFF FAIL fails CI.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | block subcircuits and the top cell |
| benches/ | ngspice testbenches |
| cobalt_trip/ | trim procedure, bisection, edge counting and settling (Python) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | Python tests, with their inputs in tests/cases/ |
| doc/ | design review table and design notes |
