.. ---------------------------------------------------------------------------
.. datasheet.rst: cobalt-trip thermal-shutdown macro datasheet
.. ---------------------------------------------------------------------------

=======================================
cobalt-trip thermal-shutdown macro
=======================================

1. Description
==============

cobalt-trip is a trimmed thermal-shutdown hard macro for IHP SG13G2. It runs
from a 3.3 V rail (2.7 to 3.6 V) over a die temperature of -40 to 170 C. OTS
goes high when the die passes 150 C and low again once the die has cooled by
20 C. One production trim at 125 C sets the trip. Every device is a kit
device: sg13_hv MOS, npn13G2, rppd and cap_cmim.

A V-to-I converter copies the chip's 1.2 V reference onto an rppd resistor.
A cascoded PMOS mirror copies that 2 uA into the rppd string (I1) and into
the collector load of the sense devices (I_load). The base voltage VB is
therefore VREF times a ratio of like resistors, and does not move with
temperature. Four npn13G2 devices in parallel turn on when their falling VBE
at I_load meets VB. The collector (COL) then falls through a Schmitt gate,
OTS goes high, and HYS opens the switch across R2. VB rises by I1 x R2 and
holds the trip until the die has cooled by about 20 C.

COL moves about 0.47 V/mK near the gate's threshold, and each OTS edge
kicks it by up to 15 mV. The Schmitt gate's hysteresis of about 0.5 V on
COL (section 3.9) is worth about 1 mK of die temperature, so it moves
neither the trip nor the release. In a test-mode comparison, where R2 is
shorted and nothing else holds the state, this hysteresis keeps the
comparison to one OTS edge in noiseless simulation. Device noise is far
larger than this hysteresis, so within a fraction of a degree of the
threshold OTS can toggle, and the search reads a level (section 4.2).

The macro holds no clocked logic. TRIM4 to TRIM0 and TEST are static
VDD-domain levels from the integrating chip's trim register, and OTS is an
asynchronous level.

1.1 Block diagram
-----------------

VDD and VSS reach every block and are left out of the diagram.

::

             +-----------+  PG, PC  +-----------+   I1
   VREF -+-->|  ct_vtoi  |----+---->| ct_mirror |----------+
         |   +-----------+    |     +-----------+          |
         |                    |           |                | VB
         |                    |         IB_CAS             v
         |                    |           v          +-------------+
         |                    |     +-----------+ VB |             |<-- TRIM[4:0]
         |                    |     | ct_sense  |<---|  ct_string  |
         |                    |     +-----------+    |             |<-- TEST
         |                    |           |          +-------------+
         |                    |          COL                ^
         |                    |           v                 | HYS
         |                    |     +-----------+           |
         |                    +---->|           |-----------+
         +------------------------->| ct_output |<-- TEST
                                    +-----------+
                                          |
                                          +--> OTS

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Contents
   * - ct_vtoi
     - Two-stage Miller op-amp, NMOS follower, R_vi (600 kOhm of 2 um
       rppd), PC bias and a level-sensing start-up
   * - ct_mirror
     - Cascoded sg13_hv PMOS mirror with a wide-swing input at PG, 2 pF and
       1 pF cap_cmim bypass to VDD
   * - ct_sense
     - Four npn13G2 in parallel, their NMOS cascode and its gate bias
   * - ct_string
     - R1, R2 with its switch, the test segment, five binary trim segments
       with their switches, 2 pF VB filter
   * - ct_output
     - Collector load, Schmitt gate from COL to N1, HYS = NAND(N1, not
       TEST), slew-limited OTS driver, and the power-up hold with its bias
       detector and supply detector

1.2 Operating modes
-------------------

In normal operation (TEST low) R2 is shorted while OTS is low, so the trip
lies at the lower VB. Once OTS is high, R2 is in the string and the release
lies about 20 C below the trip.

With TEST high, the test segment is added to the string and HYS is held
high, so R2 stays shorted. The trip then falls by 25 C plus half an LSB, and
the comparison has no hysteresis beyond the Schmitt gate's millikelvin and
keeps nothing from an earlier code. OTS is buffered from N1 and not from
HYS, so OTS shows the comparison in test mode too. TEST must be low in the
application.

1.3 Power-up and supply dips
----------------------------

At power-up ct_output holds COL low, so OTS starts high. The hold lasts
until both of its detectors read good, and then for a settling delay that
a capacitor charged from a copy of PG sets (section 3.9). The bias
detector compares a copy of PG with a fixed threshold below the full 2 uA
and reads good once the reference current has passed it. The supply
detector halves VDD with two like stacks of four PMOS, each device in a
well on its own source, and compares the half with VREF, so it reads good
at 2 VREF (about 2.42 V) at every corner. A leg of its load that is
switched off once the supply is good gives its hysteresis. The lower
stack's current biases the comparator, so the detector reads 'supply low'
from VDD = 1 V up without any bias, and a copy of PG adds to that current
once the bias is up. Section 3.9 gives its thresholds.

When the hold ends, OTS falls if the die lies below the release. Between
the release and the trip, and above the trip, OTS stays high when VREF has
settled before the hold ends (section 3.1).

A dip of VDD below the supply detector's falling threshold brings the hold
back. COL is held low again and the OTS pre-driver is pulled low, so OTS
follows VDD during the dip and a brown-out reads as a shutdown. The
pre-driver is pulled low directly, because at a low supply the Schmitt gate
does not read the held COL, one VGS above VSS, as tripped (design note
2.14). Once VDD is back, the gate reads the held COL and HYS puts R2 in
the string before the hold ends. Inside the hysteresis band OTS therefore
stays high after the dip until the die cools below the release, with VREF
at 1.2 V through the dip. A VREF that falls in the dip and takes 40 us to
return lets OTS fall inside the band at 2.7 V. In the Low-supply VREF runs
at typical and at the fast corner, 136.5 C, with VREF falling to 0.9 V in
a 20 us dip to 1.5 V, OTS was low 70 us after the dip. Below the release
OTS falls once the settling delay has run. Section 3.5 gives the power-up
and brown-out figures.

A dip to 1.0 V at the slow corner and -40 C does not raise OTS during the
dip. PG then sits only 0.79 V below VDD, the bias is lost, and neither
detector output falls far enough to reach the hold at that supply. OTS
rises once VDD is back above about 1.3 V, and the hold then lasts its
settling delay, so OTS falls 12.2 us after VDD is back (hand decks of the
brownout bench with 10 us dips, extracted blocks, design note 2.14). Dips
to 1.1 and 1.2 V at the same corner, and to 1.0 V at the slow corner and
27 C, raised OTS during the dip.

Until the integrating chip loads its trim register, TRIM4 to TRIM0 read 0.
Code 0 puts the trip near 130 C (section 3.4), below the trimmed trip, so
an untrimmed macro shuts down early rather than late.

2. Pins
=======

The pins of the macro are given below. The transistor-level subcircuit is
``cobalt_trip VDD VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST OTS``.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 2.7 to 3.6 V
   * - VSS
     - ground
     - Ground and substrate
   * - VREF
     - input
     - 1.200 V from the chip's bandgap, source impedance up to 10 kOhm.
       Gate input of the V-to-I converter and of the supply detector, with
       no DC current. Its rise at power-up is limited (section 3.1).
   * - TRIM4 to TRIM0
     - input
     - Trim code, static VDD-domain levels, TRIM4 the MSB. The trip rises
       with the code, and 16 is the centre. Each pin drives the gate of a
       trim switch and carries an antenna diode to VDD.
   * - TEST
     - input
     - Static VDD-domain level. High lowers the trip by 25 C plus half an
       LSB and holds the R2 switch closed. Low in the application. Carries
       an antenna diode to VDD.
   * - OTS
     - output
     - High above the trip, low below the release, VDD-domain CMOS into
       0.5 pF. High at every power-up and supply dip until the power-up
       hold ends (section 1.3)

Each antenna diode is a P+ diffusion in an n-well on VDD (the kit's
dpantenna). A TRIM or TEST pin that is driven high while VDD is off
therefore conducts through its diode into VDD.

3. Electrical characteristics
=============================

3.1 Operating conditions
------------------------

The conditions under which the macro is specified are listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Quantity
     - Value
   * - Supply VDD
     - 2.7 to 3.6 V
   * - Die temperature
     - -40 to 170 C
   * - VREF
     - 1.200 V behind up to 10 kOhm (the macro benches use 10 kOhm)
   * - VREF rise at power-up
     - From 0 to 1.2 V within 40 us once it starts to rise. The limit and
       its margin hold at each corner's own supply for a VREF that starts
       to rise 100 us after VDD. At 2.7 and 3.0 V at the fast corner, a
       40 us rise lets OTS fall inside the hysteresis band. A VREF that
       starts its 40 us rise with the VDD ramp lets OTS fall inside the
       band at typical at 2.7 and 3.3 V, at the fast corner at 3.6 V and
       at the slow corner at 2.7 V near the release, and at 2.7 V at
       typical and at the fast corner it lets OTS fall for a few
       microseconds above the trip before VREF arrives
   * - TRIM4 to TRIM0, TEST
     - Static levels at VDD or VSS (the macro benches drive them through
       1 kOhm)
   * - OTS load
     - 0.5 pF (as simulated)

The sg13_hv gates see up to 3.6 V at the top of the supply range. The kit
rates the HV-NMOS and HV-PMOS at a gate-source voltage of at most 3.3 V at
27 C, for a drawn gate length of at least 0.6 um (NMOS) and 0.5 um (PMOS)
(SG13G2 Process Specification, Rev. 1.2, sections 2.4 and 2.5). The
exception is accepted because the thick oxide is the kit's only MOS for a
3.3 V supply (same document, section 1), and the specification of the
macro requires the 2.7 to 3.6 V rail. Every sg13_hv device in the macro has
at least those gate lengths. The process specification gives no figure for
gate stress above 3.3 V or above 27 C, so the gate-oxide life at 3.6 V and
up to 170 C is not characterised. The integrating chip must carry this
exception in its own reliability assessment. The drain-source breakdown of
at least 5.3 V (same sections) is not approached.

The limit on the VREF rise is a requirement on the integrating chip. A
slower VREF can let the hold end before VB has reached its final value, and
OTS then falls although the die lies inside the hysteresis band or above
the trip. The late-reference bench finds the longest VREF ramp that keeps
OTS high, by bisection on a logarithmic scale at every corner at 136.5 and
165 C, each corner at its own supply (2.7 V at slow, 3.3 V at tt and 3.6 V
at fast). VDD ramps in 10 us, VREF stays at 0 V for 100 us and then ramps to
1.2 V, and a ramp passes while OTS stays above half of VDD from 15 us to
the end of the run. Its results are given below (VREF ramp run, extracted
blocks).

.. list-table::
   :header-rows: 1
   :widths: 16 20 22 22 20

   * - Corner
     - Temperature
     - Longest passing ramp
     - Shortest failing ramp
     - Runs
   * - tt
     - 136.5 C
     - 48.7 us
     - 51.4 us
     - 9
   * - tt
     - 165 C
     - 75 us
     - 79.1 us
     - 9
   * - slow
     - 136.5 C
     - 48.7 us
     - 51.4 us
     - 9
   * - slow
     - 165 C
     - 75 us
     - 79.1 us
     - 9
   * - fast
     - 136.5 C
     - 43.7 us
     - 46.1 us
     - 9
   * - fast
     - 165 C
     - 71 us
     - 75 us
     - 9

The longest ramp that passed in every case was 43.7 us, set by the fast
corner at 136.5 C, so the required rise within 40 us keeps a margin of
3.7 us at each corner's own supply for a VREF that starts to rise 100 us
after VDD. The row startup_vref_ramp_ots of the Sign-off run checks the
40 us ramp itself at every corner at 136.5 and 165 C, again at each
corner's own supply and with VREF starting 100 us after VDD (section 3.5).

At 2.7 and 3.0 V at the fast corner, a 40 us rise lets OTS fall inside the
hysteresis band. A VREF that starts its 40 us rise with the VDD ramp lets
OTS fall inside the band at typical at 2.7 and 3.3 V, at the fast corner
at 3.6 V and at the slow corner at 2.7 V near the release, and at 2.7 V at
typical and at the fast corner it lets OTS fall for a few microseconds
above the trip before VREF arrives. These cases failed in the Low-supply
VREF runs, each with the lowest OTS over VDD from 15 us on at 0.00 against
at least 0.5:

* VREF starting 100 us after VDD, fast corner, code 16: at 2.7 V and 132,
  136.5 and 140 C, and at 3.0 V and 136.5 C, OTS fell once the hold ended
  and stayed low.
* VREF rising in 40 us from the start of the VDD ramp, inside the band:
  OTS fell 35 to 41 us after the start of the ramp and stayed low at
  typical at 2.7 and 3.3 V (136.5 C, code 16), at the fast corner at 3.6 V
  (136.5 C at code 18, its trimmed code, and 132 C at code 16) and at the
  slow corner at 2.7 V (136.5 C at code 16, where the release at 3.3 V is
  135.66 C, section 3.3, and where OTS stayed high with VREF starting
  100 us after VDD).
* The same VREF above the trip at 2.7 V, at typical (code 16, 151 and
  152 C) and at the fast corner (code 18, 151 and 155 C): OTS fell 35 to
  36 us after the start of the ramp, with VREF at 1.06 to 1.09 V, and was
  high again 40 to 42 us after the start, once VREF had arrived. It then
  stayed high.

In the same runs OTS stayed high in these cases:

* VREF starting 100 us after VDD, fast corner, code 16: at 3.3 and 3.6 V
  (136.5 C), at 2.7 V and 145 and 165 C, and at 2.7 V with 20 and 30 us
  rises.
* VREF rising in 40 us from the start of the VDD ramp, inside the band:
  at typical at 3.6 V and at the fast corner at 3.6 V and code 16
  (136.5 C), at the slow corner at code 11 at 2.7 and 3.6 V (136.5 C),
  and at the slow corner at code 16 at 2.7 V and 140 and 145 C. At one
  corner, supply and code, the falls inside the band lay at the lower
  temperatures of the band.
* VREF rising in 10, 20 and 30 us from the start of the VDD ramp, at
  typical at 3.3 V (code 16) and at the fast corner at 3.6 V (code 18),
  136.5 C.
* The 40 us VREF from the start of the VDD ramp above the trip, 151 C: at
  3.3 V at typical (code 16) and at the fast corner (code 18), and at the
  slow corner at 2.7 V (code 11).

The settling delay of the hold is a capacitor charged to about half of VDD,
so it ends sooner at a low supply, and nothing in the hold waits for VREF
itself. The hold then ends while VB is still short of its final value, the
sense devices cannot sink the collector load, and OTS falls. Inside the
band the hysteresis then keeps OTS low. Above the trip OTS rises again once
VB arrives.

VB is VREF times a ratio of rppd, so a VREF error moves VB in proportion.
The trim removes a static VREF error that is present at the insertion. A
change of VREF between 125 C and the trip, or with the supply, is not
trimmed out and moves the trip by about 0.25 C per mV of VREF (hand
estimate from VB at code 16 and the VBE slope of the sense bench).

3.2 Conditions of the figures
-----------------------------

Every trip and release figure relies on the npn13G2 and rppd models above
their characterised range. The kit extracts its temperature coefficients
for -40 to 125 C (SG13G2 Process Specification, Rev. 1.2, section 1.2).
The trip lies near 150 C, and the fast corner and the top of the range
reach 170 C, so the models are extrapolated there.

The corners are given below. Trip and release are found by bisection on
temperature, so for those figures a corner sets the process, passive and
HBT models and, where the row names none, the supply.

.. list-table::
   :header-rows: 1
   :widths: 12 18 12 16 42

   * - Corner
     - MOS
     - VDD
     - Temperature
     - Passives and HBT
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - slow
     - ss
     - 2.7 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 3.6 V
     - 170 C
     - bcs

Each figure below names the netlist it was simulated on and the run that
made it. "Extracted blocks" means that all five blocks were simulated from
their drawn layouts, extracted by Magic with wiring capacitance, in the top
cell's SPICE with the wire loads that the extraction of the whole macro
gives between the blocks. "Extracted output block" (or another block)
means one block's own extraction in a bench of its own. "Extracted macro"
means the whole macro extracted flat by Magic from its GDS, with wiring
capacitance and wire resistance. "Model" means the Verilog-A model of
section 7, fitted in the same run to the extracted blocks. The runs are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - What was run
   * - Sign-off
     - CI run of 20fa46d: ``bash .ci/run`` on a clean clone of commit
       20fa46d with an empty HOME. It ran ``signoff run
       signoff/cobalt_trip.toml`` on the extracted blocks and the model,
       with 20 fixed-seed mismatch samples where a row asks for them, then
       signoff/cobalt_trip_macro.toml on the extracted macro and the five
       block configurations (ct_mirror, ct_output, ct_sense, ct_string and
       ct_vtoi) on each block's own extraction. Its circuit and layout are
       those of commit be0947e. Every configuration ended in SIGNOFF PASS
   * - VREF ramp
     - ``make vref_ramp`` on commit be0947e, the circuit of the Sign-off
       run, the late-reference bench on the extracted blocks at seed 1,
       recorded in runs/vref_ramp.md
   * - Crossings
     - ``make crossings`` on the circuit of be0947e and the Sign-off run,
       with the checkout at commit a75238f, extracted blocks, recorded in
       runs/crossings.md. Its benches are those of the Sign-off run but
       for the start-up deck's time step (section 3.6)
   * - Curves
     - ``make plots`` on the circuit and layout of be0947e and the
       Sign-off run. The checkout was at commit 8c4ed2b and then a75238f
       during the run, and neither changes a cell or a bench that it runs.
       Its trim and power-up curves come from ``signoff sim`` on the
       extracted blocks, its thermal cycle from the thermal bench on the
       model at tt, and its layout pictures from the GDS that ``make
       layout`` writes
   * - Yield
     - ``make yield`` on commit 8480a85, the yield bench at tt, recorded in
       runs/yield.md with every die. Its circuit is that of be0947e and the
       Sign-off run. The commits after be0947e change the README, the
       design review and the macro's layout script, where two wire steps
       were moved into a helper that draws the same shapes
   * - Earlier yield
     - ``make yield`` on commit bf83ab2, an earlier circuit and the trim
       procedure before its second reading, the yield bench at tt
   * - Low-supply VREF
     - ``signoff sim`` of the late-reference and brown-out benches on
       commits 786613e and 2535093, the circuit of the Sign-off run,
       extracted blocks, with ``--at`` setting VDD, the temperature and the
       VREF rise. For a VREF that starts with the VDD ramp, or falls to
       0.9 V in the dip and returns in 40 us, the VREF source of the
       written run deck was edited, for a code other than 16 its TRIM
       resistors too, and the deck run again by ngspice in its own folder

The Sign-off run met all 65 spec items of signoff/cobalt_trip.toml and
caught both of its planted faults: miller_cap_tenth by the V-to-I phase
margin and r2_at_test_resistance by the model hysteresis. The macro
configuration met its 7 spec items and passed the kit's DRC with no
violation, LVS with 262 devices and 10 ports matched, the extraction
(3,198 fF and 111 resistors of wiring) and the check of its abstract
(10 pins, 287 by 388.5 um, no metal outside a pin or an obstruction).
Every block configuration passed DRC, LVS and its own spec items, and the
planted fault missing_trim_via of ct_string was caught by LVS. The kit's
antenna rules were not run (section 8.2).

The time of the Sign-off run is given below. The whole job includes the
379 tests of pytest, which passed, the layout and the extractions. A
bench's CPU time is the sum of the figures that its runs print in their
command.log.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Step
     - Runs
     - Wall time
     - CPU time
   * - ``bash .ci/run``, whole job
     -
     - 1,729 s
     -
   * - signoff/cobalt_trip.toml
     -
     - 1,564 s
     - 11,768 s
   * - Trim bench
     - 49
     -
     - 4,830 s
   * - Function bench
     - 23
     -
     - 1,689 s
   * - Test-mode edge bench
     - 23
     -
     - 1,478 s
   * - signoff/cobalt_trip_macro.toml
     -
     - 74 s
     - 228 s
   * - signoff/ct_output.toml
     -
     - 26 s
     - 181 s
   * - The other four block configurations, each
     -
     - 5 to 8 s
     - 13 to 18 s

3.3 Trip and hysteresis
-----------------------

The trimmed trip and hysteresis are given below, with the untrimmed figures
at code 16 beside them. The trim bench runs the trim procedure of section 4
at 125 C and 3.3 V and then finds the trip and release at the row's supply.
The untrimmed hysteresis comes from the function bench of the same run,
which works at code 16 and the corner's supply.

.. list-table::
   :header-rows: 1
   :widths: 14 20 17 17 10 11 11

   * - Parameter
     - Condition
     - After trim
     - Before trim, code 16
     - Limit, after trim
     - Netlist
     - Run
   * - Trip
     - All corners at 2.7, 3.3 and 3.6 V
     - 148.95 to 150.12 C (-1.05 to +0.12 C from 150 C)
     - 146.54 to 155.73 C
     - 150 C ± 3 C (stretch ± 2 C)
     - extracted blocks
     - Sign-off
   * - Trip
     - 20 mismatch samples, tt, 2.7 and 3.6 V
     - -1.52 to +0.35 C from 150 C
     - 143.85 to 155.79 C. Mean ± 3 sigma spans 139.97 to 160.73 C
     - 150 C ± 3 C
     - extracted blocks
     - Sign-off
   * - Hysteresis (trip minus release)
     - All corners at 2.7, 3.3 and 3.6 V
     - 19.67 to 20.23 C
     - 19.86 to 19.95 C
     - 17 to 23 C
     - extracted blocks
     - Sign-off
   * - Hysteresis
     - 20 mismatch samples, tt
     - 19.02 to 20.61 C (2.7 and 3.6 V)
     - 19.11 to 20.80 C (3.3 V, function bench)
     - 17 to 23 C
     - extracted blocks
     - Sign-off
   * - Trip
     - Five corner crossings (section 3.6)
     - -1.055 to -0.039 C from 150 C
     - 146.4 to 155.8 C
     - 150 C ± 3 C
     - extracted blocks
     - Crossings
   * - Hysteresis
     - Five corner crossings
     - 19.48 to 20.23 C
     - 19.58 to 20.14 C
     - 17 to 23 C
     - extracted blocks
     - Crossings

The trim procedure chose code 11 at slow, 16 at tt and 18 at fast, and
codes 10 to 21 for the mismatch samples, in the Sign-off run.

The macro configuration finds the trip and release at code 16 on the
extracted macro with the bench of the function rows. Its figures are given
below, and at every corner they equal those of the function bench on the
extracted blocks of the same run. No trim was simulated on the extracted
macro.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Trip, code 16
     - Release, code 16
     - Hysteresis
     - Run
   * - tt
     - 150.15 C
     - 130.19 C
     - 19.95 C
     - Sign-off
   * - slow
     - 155.62 C
     - 135.66 C
     - 19.95 C
     - Sign-off
   * - fast
     - 146.63 C
     - 126.77 C
     - 19.86 C
     - Sign-off

3.4 Supply, trim range, test mode and current
---------------------------------------------

The supply dependence, the trim range, the test mode and the supply
current are given below.

.. list-table::
   :header-rows: 1
   :widths: 18 30 16 12 13 11

   * - Parameter
     - Condition
     - Value
     - Limit
     - Netlist
     - Run
   * - Trip shift with supply
     - Code 16, 2.7 to 3.6 V, all corners
     - 0.15 to 0.175 C
     - at most 1 C
     - extracted blocks
     - Sign-off
   * - Trim range below code 16
     - Trip at code 16 minus trip at code 0, all corners
     - 19.71 to 19.90 C
     - at least 16 C
     - extracted blocks
     - Sign-off
   * - Trim range above code 16
     - Trip at code 31 minus trip at code 16, all corners
     - 18.16 C at every corner
     - at least 16 C
     - extracted blocks
     - Sign-off
   * - Trim step
     - Largest trip change between adjacent codes, all corners
     - 1.252 to 1.257 C
     - at most 1.5 C
     - extracted blocks
     - Sign-off
   * - Trip at code 0
     - Untrimmed, as before the trim register is loaded, all corners
     - 126.92 to 135.71 C (130.24 C at tt)
     - none
     - extracted blocks
     - Sign-off
   * - Trim step in VB
     - Largest VB change between adjacent codes at 2 uA, all corners
     - 1.86 to 2.25 mV
     - none
     - extracted string
     - Sign-off
   * - Test step
     - Trip at code 16 with TEST low minus trip with TEST high, both at
       3.3 V, in the trim runs at 3.3 and 3.6 V, all corners (design
       25.625 C)
     - 25.30 to 25.58 C
     - none
     - extracted blocks
     - Sign-off
   * - Test step
     - The same, 20 mismatch samples, tt, trim runs at 3.6 V
     - 24.36 to 26.42 C, sigma 0.56 C
     - none
     - extracted blocks
     - Sign-off
   * - Test-mode edges
     - Largest OTS edge count of five test-mode comparisons 10 uK apart,
       placed across the threshold of the 160 us reading from a time-law
       prediction and a probe, code 16, 3.3 V, all corners
     - 1 at every corner
     - at most 1
     - extracted blocks
     - Sign-off
   * - Test-mode edges
     - The same, 20 mismatch samples, tt
     - 1 in every sample
     - at most 1
     - extracted blocks
     - Sign-off
   * - Supply current
     - tt, 3.3 V, 27 C, code 16, OTS low, mean over 100 to 120 us of a
       transient after a 10 us ramp
     - 8.99 uA
     - at most 25 uA
     - extracted blocks
     - Sign-off
   * - Reference current I1
     - All corners
     - 1.83 to 2.15 uA (2.00 uA at tt)
     - none
     - extracted V-to-I and mirror
     - Sign-off
   * - OTS rise and fall time
     - 10% to 90% into 0.5 pF, all corners
     - 32.5 to 42.5 ns rising, 48.1 to 62.3 ns falling
     - none
     - extracted output block
     - Sign-off
   * - Supply peak and charge of an OTS edge
     - tt, 0.5 pF
     - 208 uA and 12.3 pC rising, 163 uA and 9.2 pC falling
     - none
     - schematic output block
     - hand runs

The test-mode edge counts come from noiseless transients, because the
devices of ngspice make no noise in a transient (section 1).

The OTS driver's pre-driver is starved and its Miller capacitor sets the
output slope, so the output pair conducts together during an edge. The
supply peak and charge of an edge come from hand runs of the output
bench's stand-ins on the schematic, which the ct_output netlist records,
and no row of the sign-off checks them.

3.5 Ripple, power-up, supply dips and start-up
----------------------------------------------

The dynamic figures are given below. The ripple bench trims the part, finds
its trip, starts untripped 2 C below it, lets VB settle for 10 us and then
applies the ripple. A control run 2 C above the trip must show exactly one
OTS edge, or the bench fails. The brown-out bench powers the macro up in
10 us, lets it settle, and then drops VDD in 2 us to 1.5 V, below the
supply detector's falling threshold, for 20 us before it returns in 2 us.
VREF stays at 1.2 V through the dip.
Each run ends 70 us after the supply ramp or the dip.

.. list-table::
   :header-rows: 1
   :widths: 18 30 16 12 13 11

   * - Parameter
     - Condition
     - Value
     - Limit
     - Netlist
     - Run
   * - Ripple immunity
     - OTS edges during 2 us of 100 mVpp 10 MHz on VDD, 2 C below the
       trimmed trip, all corners
     - 0
     - 0
     - extracted blocks
     - Sign-off
   * - Power-up settling
     - OTS settled low after the end of a 10 us VDD ramp, VREF at 1.2 V
       from the start of the ramp, -40 C, all corners
     - 9.58 to 21.73 us (13.50 us at tt)
     - at most 50 us
     - extracted blocks
     - Sign-off
   * - Power-up settling, slow ramp
     - OTS settled low after the end of a 1 ms VDD ramp, VREF at 1.2 V
       from the start of the ramp, -40 C, all corners
     - 0 us (low before the ramp ends)
     - at most 50 us
     - extracted blocks
     - Sign-off
   * - Power-up inside the hysteresis
     - OTS after power-up midway between release and trip, all corners
     - high
     - must be high
     - extracted blocks
     - Sign-off
   * - Power-up in the hysteresis band
     - OTS 70 us after a 10 us VDD ramp, 140 C, all corners
     - high
     - must be high
     - extracted blocks
     - Sign-off
   * - Power-up in the hysteresis band, slow ramp
     - OTS 70 us after a 1 ms VDD ramp, 140 C, tt and slow
     - high
     - must be high
     - extracted blocks
     - Sign-off
   * - Power-up above the trip
     - Lowest OTS over VDD once VDD has passed 2.7 V on a 1 ms ramp,
       165 C, all corners
     - 1.00
     - at least 0.5
     - extracted blocks
     - Sign-off
   * - Brown-out in the hysteresis band
     - OTS 70 us after the dip, 140 C, all corners
     - high
     - must be high
     - extracted blocks
     - Sign-off
   * - Brown-out, cold
     - OTS raised by the hold during the dip, -40 C, all corners
     - raised
     - must be raised
     - extracted blocks
     - Sign-off
   * - Brown-out release, cold
     - OTS 70 us after the dip, -40 C, all corners
     - low
     - must be low
     - extracted blocks
     - Sign-off
   * - Bias start-up
     - I1 within 1% after the end of a 10 us or 1 ms VDD ramp, -40 and
       170 C, all corners
     - At most 12.87 us (slow, 10 us ramp, -40 C). I1 had settled by the
       end of every 1 ms ramp
     - at most 25 us
     - extracted blocks
     - Sign-off
   * - Late reference
     - I1 within 1% after VREF arrives 100 us after VDD, -40 and 170 C,
       all corners
     - 2.15 to 8.25 us
     - at most 25 us
     - extracted blocks
     - Sign-off
   * - OTS with a late reference
     - OTS held high until VREF arrives, -40 and 170 C, all corners
     - held
     - must hold
     - extracted blocks
     - Sign-off
   * - OTS with a slow reference
     - Lowest OTS over VDD from 15 us on, VREF rising from 0 to 1.2 V in
       40 us from 100 us after VDD, 136.5 and 165 C, all corners, each at
       its own supply
     - 1.00. Fails at the fast corner at 2.7 V and 136.5 C (0.00, section
       3.1)
     - at least 0.5
     - extracted blocks
     - Sign-off, and Low-supply VREF at 2.7 V
   * - Hold on start-up current
     - Output block with only the V-to-I start-up current flowing, all
       corners
     - OTS held high
     - must hold
     - extracted output block
     - Sign-off
   * - V-to-I phase margin
     - -40, 27 and 170 C, all corners
     - 68.38 to 86.26 degrees
     - at least 45 degrees
     - extracted V-to-I and mirror
     - Sign-off
   * - Op-amp output headroom
     - To VDD at the follower's gate, -40, 150 and 170 C, all corners
     - at least 0.497 V (slow, -40 C)
     - at least 0.25 V
     - extracted V-to-I and mirror
     - Sign-off

The 1 ms ramp at 140 C was run at tt and slow only, and the fast corner of
that case was not simulated. It is the cut that the configuration names
beside the row in advance, to keep the sign-off within its CPU budget, and
slow is kept because it carries the lowest supply and the least margin of
the supply detector. The 10 us ramp at 140 C ran at every corner.

No response time to a temperature step is given, because every benched
transient runs at a fixed temperature. Dips deeper than 1.5 V are covered
only by the hand decks of section 1.3.

3.6 Corner crossings
--------------------

The function, trim, start-up, late-reference, brown-out, V-to-I, stability,
output, sense and string benches of signoff/cobalt_trip.toml, and the block
benches of the mirror, the sense block, the string and the output block's
Schmitt gate and brown-out, were run at five crossings beyond the three
corners: slow transistors and passives at 2.7 V and 170 C, fast at 2.7 V
and 170 C, fast at 3.6 V and -40 C, and each transistor corner with the
other corner's passives (ss with bcs at 2.7 V and -40 C, ff with wcs at
3.6 V and 170 C). The power-up bench ran at the two crossings at -40 C.
These runs are the Crossings run on the extracted blocks of the final
circuit, and all 77 gave every figure that their bench owes.

An earlier run of the same record, with the start-up deck of the Sign-off
run, stopped the 10 us ramp at ss transistors, bcs passives, 2.7 V and
-40 C on 'timestep too small' at 26.0 us, in a sense device
(runs/crossings.md as committed with a75238f). That deck held the step to
0.2 us on ramps up to 100 us. The deck now holds it to 0.1 us on every
ramp, and the Crossings run used it. The start-up rows of the Sign-off run
(section 3.5) were made with the earlier deck, which finished at all
three corners.

The macro worked at every crossing, with the trimmed trip between -1.055
and -0.039 C of 150 C and the hysteresis between 19.48 and 20.23 C. The
V-to-I phase margin was at least 68.32 degrees, I1 was within 1% at most
10.36 us after the end of a 10 us ramp, and the output block held OTS on
start-up current alone.
The Schmitt hysteresis on COL lay between 0.447 and 0.563 V, and the dip
response of the output block between 3.83 and 5.35 us.

3.7 Sense device stress
-----------------------

The npn13G2 collector-emitter voltage is held by the cascode. Its largest
values are given below, against a BVCEO of at least 1.4 V (SG13G2 Process
Specification, Rev. 1.2, section 3.1). The limits are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 44 18 14 13 11

   * - Condition
     - Largest VCE
     - Limit
     - Netlist
     - Run
   * - Confirming runs around the trip and release, all corners
     - 0.675 V
     - at most 1.2 V
     - extracted blocks
     - Sign-off
   * - The same runs of the macro configuration, all corners
     - 0.683 V (fast)
     - none, no row
     - extracted macro
     - Sign-off
   * - 10 us power-up at -40 C, all corners
     - 0.631 V
     - at most 1.2 V
     - extracted blocks
     - Sign-off
   * - 10 us and 1 ms supply ramps at -40 and 170 C, all corners
     - 0.640 V (fast, 1 ms ramp, -40 C)
     - at most 1.2 V
     - extracted blocks
     - Sign-off
   * - Settled after power-up at -40 C, 3.6 V, code 31, all corners
     - 0.633 V
     - at most 1.0 V
     - extracted blocks
     - Sign-off
   * - Brown-out dips and the other power-up runs of section 3.5, -40,
       140 and 165 C, all corners
     - 0.656 V (brown-out, fast, -40 C)
     - none, no row
     - extracted blocks
     - Sign-off

3.8 Model agreement, thermal cycle and yield
--------------------------------------------

The Verilog-A model of section 7 is compared with the transistors, run in
a die thermal network, and used for the trim yield. The model bench fits
the model to fresh block runs at each corner and then compares its trip
and release at code 16 with the transistor macro's, both found by the same
bisection to 0.1 C. The thermal bench trims the model by the procedure of
section 4 and drives TDIE from a thermal network of 20 K/W and 1 mJ/K at a
105 C ambient, heated by a 3 W power stage that is cut while OTS is high.
The yield bench passes 1,000 dice, each with its own process and mismatch
draw, through the trim procedure on the model in one ngspice session.

The figures of the Sign-off run are given below. The thermal bench trimmed
the model to code 16 at tt, 11 at slow and 18 at fast.

.. list-table::
   :header-rows: 1
   :widths: 22 32 16 12 8 10

   * - Parameter
     - Condition
     - Value
     - Limit
     - Netlist
     - Run
   * - Model trip minus transistor trip, magnitude
     - Code 16, all corners
     - 0.00 to 0.10 C (0.10 C at tt)
     - at most 1 C
     - model against extracted blocks
     - Sign-off
   * - Model release minus transistor release, magnitude
     - Code 16, all corners
     - 0.10 C at every corner
     - at most 1 C
     - model against extracted blocks
     - Sign-off
   * - Model hysteresis
     - Code 16, all corners
     - 19.71 C at every corner
     - 17 to 23 C
     - model
     - Sign-off
   * - Peak die temperature minus the model's trip, magnitude
     - Thermal cycle at the trimmed code, all corners, four cycles
     - 0.007 to 0.018 C
     - at most 1 C
     - model
     - Sign-off
   * - Trough die temperature minus the model's release, magnitude
     - Thermal cycle at the trimmed code, all corners, four cycles
     - 0.037 to 0.113 C
     - at most 1 C
     - model
     - Sign-off
   * - Cycle period
     - Thermal cycle, all corners
     - 27.98 to 28.47 ms
     - none
     - model
     - Sign-off
   * - Trim yield within ± 3 C
     - 1,000 dice at tt, each with its own process and mismatch draw
     - 99.7% (99.3% within ± 2 C). No die was rejected at a rail, and
       three were undecided twice
     - at least 99% (stretch)
     - model
     - Sign-off
   * - Trimmed trip error, mean and sigma
     - The 997 trimmed dice of the same bench
     - -0.32 C and 0.66 C, from -2.39 to +1.71 C
     - none
     - model
     - Sign-off

The model's I1 and I_load come from a DC operating point of the bias
blocks. The first fit read them 80 us after a supply ramp, when I1 was still
884 ppm high at tt and 150 C, and the model then tripped 0.2 to 0.4 C below
the transistors (design note 5.5). The errors that remain are within the
0.1 C resolution of the two bisections, plus about 0.07 C on the release
from R2's temperature coefficient and the base-current ratio, which the
model holds at their 150 C values. The base current of the sense devices is
kept in the model as a share of I1 (0.14% at fast to 0.45% at slow),
because it lowers VB by about 1 mV at tt, which is 0.7 C on both the trip
and the release. The larger base current of the saturated sense devices
while deeply tripped (design note 2.7) is not modelled, because the
release already agrees within 0.1 C.

The die draws of the yield bench come from the trim bench of the sign-off
run on commit 3165163, an earlier circuit with ct_vtoi and ct_output as
schematics. A die's process point is drawn with the slow and fast corners
taken as 3 sigma, and its mismatch from the sigmas of the 20 samples at tt
and 3.6 V (3.81 C on the untrimmed trip, 0.37 C on the hysteresis and
0.55 C on the test step). Three dice (163, 539 and 919) stayed between
10% and 90% of VDD on both readings of one comparison, at codes 20, 18 and
24, and were rejected as undecided twice. No die was rejected at a rail and
no trip measurement failed.

The Yield run on the same circuit gave exactly the figures of the table
above: 99.7% within ± 3 C and 99.3% within ± 2 C, the same three dice
undecided twice, and a trimmed error of -0.324 C mean and 0.661 C sigma,
from -2.392 to +1.710 C. runs/yield.md lists every die. The Earlier yield
run, without the second reading, gave the same yield and rejected the same
three dice after a single undecided reading.

3.9 Output block
----------------

The first gate and the supply detector of ct_output are characterised on
the block alone by the benches of signoff/ct_output.toml: the Schmitt
bench ramps COL through the block's own load, the supply bench ramps VDD
up and down over 8 ms each with the bias off, and the block's brown-out
bench drops VDD in 2 us to 1.5 V for 20 us with 2 uA into the bias. The
table below gives the figures of that configuration in the Sign-off run,
with the output bench of signoff/cobalt_trip.toml beside them. A corner
without a temperature runs at its own temperature.

.. list-table::
   :header-rows: 1
   :widths: 24 26 16 12 11 11

   * - Parameter
     - Condition
     - Value
     - Limit
     - Netlist
     - Run
   * - Schmitt swing
     - OTS low, high and low again as COL is ramped down and up through
       the first gate, all corners
     - as required
     - must swing
     - extracted output block
     - Sign-off, ct_output
   * - Schmitt hysteresis on COL
     - Rising minus falling threshold, all corners at their own
       temperature and at -40 and 170 C
     - 0.47 to 0.56 V
     - at least 0.05 V
     - extracted output block
     - Sign-off, ct_output
   * - COL at the Schmitt thresholds
     - At the trip (falling) and at the release (rising), the same runs
     - 1.33 to 1.94 V falling, 1.83 to 2.49 V rising
     - none
     - extracted output block
     - Sign-off, ct_output
   * - COL sink current at which OTS rises
     - 2 uA into the bias, DC sweep of a sink through an NMOS mirror,
       all corners
     - 2.0000 to 2.0006 uA, with COL at 1.18 to 1.79 V
     - 1.95 to 2.05 uA
     - extracted output block
     - Sign-off, ct_output
   * - COL sink current at which OTS rises
     - 2 uA into the bias, DC sweep of the sink, all corners
     - 2.0035 to 2.0355 uA, with COL at 1.18 to 1.80 V
     - none
     - extracted output block
     - Sign-off, output bench
   * - Hold end after full bias
     - From full bias to the hold's release, all corners
     - 10.89 to 16.61 us
     - none
     - extracted output block
     - Sign-off, output bench
   * - Supply detector rising threshold
     - All corners at -40 and 170 C, and tt at 27 C
     - 2.4176 to 2.4275 V
     - 2.0 to 2.6 V
     - extracted output block
     - Sign-off, ct_output
   * - Supply detector hysteresis
     - All corners at -40 and 170 C, and tt at 27 C
     - 0.1241 to 0.2085 V
     - at least 0.05 V
     - extracted output block
     - Sign-off, ct_output
   * - Compared node over VDD
     - Top of the ramp, all corners
     - 0.50002 to 0.50003
     - none
     - extracted output block
     - Sign-off, ct_output
   * - Block current, bias off
     - The corner's VDD, all corners at -40 and 170 C, and tt at 27 C
     - 0.072 to 0.365 uA (0.365 uA at fast and -40 C)
     - at most 0.5 uA
     - extracted output block
     - Sign-off, ct_output
   * - Detector current, bias up
     - ff, 3.6 V, -40 C
     - about 0.55 uA
     - none
     - schematic output block
     - hand decks, note 2.13
   * - 'Supply low' margin on a ramp
     - Half of VDD minus the detector's output, from 1 V up to the
       threshold, bias off, all corners at -40, 27 and 170 C
     - 0.251 to 0.495 V (0.251 V at fast and 27 C)
     - at least 0.2 V
     - extracted output block
     - Sign-off, ct_output
   * - Dip response
     - VDD falling through 2.0 V to the hold request, -40 and 170 C, all
       corners
     - 3.83 to 5.35 us
     - at most 6 us
     - extracted output block
     - Sign-off, ct_output
   * - OTS during a dip
     - Lowest OTS over VDD in the last 12 us of the dip, -40 and 170 C,
       all corners
     - 1.00
     - at least 0.9
     - extracted output block
     - Sign-off, ct_output
   * - OTS after a dip
     - OTS over VDD 46 us after the dip, the hold ended, -40 and 170 C,
       all corners
     - at most 1.1e-6
     - at most 0.1
     - extracted output block
     - Sign-off, ct_output

The two sink-current rows differ in their bias and sink. The block's own
bench drives 2 uA into PG and sweeps the source of an NMOS mirror that
sinks COL, and the output bench biases the block from a stand-in of the
bias blocks and sinks COL from a behavioural source. The Schmitt figures
were measured on the block with the feedback devices widened to 1.5 um
(design note 3.25).

With the bias up, copies of PG add 0.13 to 0.19 uA to the detector's
current (schematic, hand decks of the block's brown-out deck at ff and
3.6 V, design note 2.13). The detector's current then lies above the
0.5 uA budget of the block's current row, which measures the block with
the bias off. No row of the sign-off checks the current with the bias up.

3.10 Blocks
-----------

The other four block configurations check each block on its own
extraction. Their rows in the Sign-off run are given below, all at every
corner. DRC found no violation in any block, and LVS matched 76 devices
and 8 ports of ct_vtoi, 20 and 6 of ct_mirror, 10 and 4 of ct_sense, 80
and 10 of ct_string and 70 and 9 of ct_output.

.. list-table::
   :header-rows: 1
   :widths: 12 36 22 18 12

   * - Block
     - Parameter
     - Value
     - Limit
     - Run
   * - ct_vtoi
     - Current at IREF over the current of an R_vi replica at 1.2 V
     - 0.99997 to 0.99998
     - 0.99 to 1.01
     - Sign-off
   * - ct_mirror
     - I1 over the input current, VB from 0.3 to 0.7 V
     - 1.00002 to 1.00087
     - 0.99 to 1.01
     - Sign-off
   * - ct_mirror
     - Sense cascode bias current IB_CAS at 1.0 V
     - 0.50001 to 0.50025 uA
     - 0.49 to 0.51 uA
     - Sign-off
   * - ct_sense
     - VBE of the block at 2 uA and 150 C
     - 448.74 to 469.01 mV (457.54 mV at tt)
     - 440 to 475 mV
     - Sign-off
   * - ct_sense
     - Block VBE at 2 uA minus one npn13G2's VBE at 0.5 uA, 150 C
     - -0.0060 to -0.0034 mV
     - ± 3 mV
     - Sign-off
   * - ct_string
     - VB at code 16 with R2 shorted, 2 uA
     - 425.56 to 498.48 mV (457.79 mV at tt)
     - 415 to 510 mV
     - Sign-off
   * - ct_string
     - VB step when the R2 switch opens, code 16
     - 29.76 to 35.43 mV
     - 29 to 36 mV
     - Sign-off
   * - ct_string
     - VB step when TEST opens the test segment, code 16
     - 37.96 to 44.62 mV
     - 37 to 45.5 mV
     - Sign-off
   * - ct_string
     - VB at code 16 in mean LSBs
     - 227.63 to 229.15
     - 226 to 231
     - Sign-off
   * - ct_string
     - Hysteresis step in mean LSBs
     - 16.02 to 16.18
     - 15.8 to 16.4
     - Sign-off
   * - ct_string
     - Test step in mean LSBs
     - 20.37 to 20.44
     - 20.1 to 20.7
     - Sign-off
   * - ct_string
     - Largest error of a trim bit's weight against its binary value
     - 0.18 to 2.54%
     - at most 4%
     - Sign-off

The ct_sense configuration simulates Magic's own netlist of the block,
without the selft=0 that the macro's netlist adds (design note 4.1).

4. Trim procedure
=================

The trim is one insertion at 125 C and 3.3 V. With TEST high the trip is
25 C plus half an LSB lower, so a part that is trimmed to trip at 125 C in
test mode trips at 150 C in normal operation. The tester searches TRIM4 to
TRIM0 for the highest code at which OTS is high, one bit at a time from the
MSB. Because TEST holds the R2 switch closed, each comparison stands alone
and no earlier code is remembered.

4.1 Conditions
--------------

The insertion conditions are listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Quantity
     - Value
   * - Die temperature
     - 125 C
   * - VDD
     - 3.3 V
   * - VREF
     - The chip's own bandgap, as in the application
   * - TEST
     - High for the whole search
   * - Time per comparison
     - 40 us from writing the code to reading OTS, and 160 us for a
       second reading
   * - OTS reading
     - One logic reading per code, a second one only when the first is
       undecided

Power the die and wait at least 50 us, the power-up settling limit of
section 3.5, before the first comparison.

An error in the die temperature at the insertion moves the trimmed trip by
the same amount and in the same direction, because the trim sets the code
whose test-mode trip lies at the temperature that the die is at.

4.2 Search
----------

A reading is undecided when OTS lies between 10% and 90% of VDD. The
search takes these steps:

#. Set the code to 0.
#. For each bit from TRIM4 down to TRIM0, write the code with that bit set,
   wait 40 us and read OTS. If the reading is undecided, read OTS again
   160 us after the code was written. If OTS is high, keep the bit.
#. If the code is now 31, reject the die.
#. If the code is now 0, write code 0 and read OTS once more in the same
   way. If OTS is low, reject the die.
#. Otherwise write the code into the trim register and set TEST low.

A die takes five comparisons, or six when the search ends at code 0. The
first comparison is always at code 16. A comparison that is undecided on
both readings rejects the die ('undecided twice').

Keeping the highest code that trips places the test-mode trip up to one
LSB under 125 C. The extra half LSB in the test step centres the result, so
the trimmed trip lies within half an LSB (0.625 C) of 150 C, plus the error
of the test step and the supply shift. The Sign-off run gave -1.05 to
+0.12 C at the corners (section 3.3).

4.3 Rejection
-------------

Code 31 is the rail above. A die that still trips there has a trip too low
for the trim to raise to 150 C, and its right code would lie above 31, so
it is rejected. A die that does not trip even at code 0 has a trip too high
for the trim to lower, and is rejected too. From the trim range of section
3.4, a die can be trimmed when its trip at code 16 lies between about
132.5 C and 170.3 C (hand estimate). The untrimmed spread of section 3.3
lies inside that window.

Close to its threshold a part can still be settling when the 40 us window
ends, because COL approaches the Schmitt gate in a time that grows as the
inverse of the distance from the threshold. The second reading on 160 us
decides such a comparison. Only a die that is undecided on both readings of
one comparison is rejected, and the yield bench counts those dice apart
from the rail rejections. In simulation, a comparison with more than one OTS
edge, or with an edge count that does not match the final level, is a
failed insertion and is not read again.

4.4 Verification
----------------

The procedure is cobalt_trip/trim.py. Its tests in tests/ use known dice
on both sides of each rail and between codes, a die that is undecided once
and then trimmed, a die that is undecided twice and rejected, and a garbled
reading, which must fail. On the transistors, the trim bench runs each
comparison as one 40 us transient at 125 C and 3.3 V, which starts
untripped with the new code applied, and a second reading as a 160 us
transient from the same start. A change from a tripped code to the next was
not simulated.

The trim bench prints each figure as soon as it is measured, and searches
the test step last, because that figure feeds no binding row. A test-step
search that fails leaves out only its own figure, and the trimmed trip and
hysteresis of the same run stand. The edge bench judges the test-mode
comparisons around the threshold on the 160 us window of the second
reading (section 3.4). The test step is searched only in the trim runs at
3.3 and 3.6 V, because both of its searches run at 3.3 V and a run at 2.7 V
would repeat the 3.6 V search of the same die. A run that the simulator
cannot converge is reported as a failed run and not as a rejected die. The
macro benches' deck sets rshunt to 1 TOhm, which draws under 4 pA from any
node, so that the operating point converges near the trip (design note
3.28). Every one of the 49 trim runs of the Sign-off run finished.

5. Typical curves
=================

The curves below show the trim range, power-up, the thermal cycle and the
trim yield. Each caption names its run and netlist. Every curve is of the
final circuit.

.. figure:: trim_range_tt.png
   :alt: Rising trip against trim code at tt and 3.3 V

   Rising trip at every trim code, tt, 3.3 V, from the trim_range bench
   (Curves run, extracted blocks). The trip runs from 130.24 C at code 0
   to 168.30 C at code 31, and section 3.4 gives the trim range and step
   at every corner.

.. figure:: powerup_slow.png
   :alt: VDD and OTS during a 10 us supply ramp at the slow corner and -40 C

   VDD and OTS during a 10 us supply ramp at the slow corner and -40 C,
   from the powerup bench (Curves run, extracted blocks). The hold keeps
   OTS high until the bias is up, and OTS has settled low 21.73 us after
   the ramp ends.

.. figure:: thermal_cycle.png
   :alt: Die temperature and OTS in a thermal-RC shutdown cycle

   Die temperature and OTS in a thermal-RC shutdown cycle, from the thermal
   bench on the Verilog-A model at tt, trimmed to code 16 (Curves run,
   model). Each peak lies within 0.011 C of the model's trip and each
   trough within 0.113 C of its release, and the period is 28.47 ms.

.. figure:: yield_histogram.png
   :alt: Histogram of the trimmed trip over 1,000 dice

   Trimmed trip of 1,000 dice through the trim procedure, from the yield
   bench on the Verilog-A model at tt (Yield run, model). 997 dice were
   trimmed and three were undecided twice, and the lines mark ± 3 C.

The layout pictures below are drawn from the GDS that the scripts in
layout/ write (Curves run), and are not simulations. They show the final
layout of section 8, whose DRC and LVS passed in the Sign-off run
(section 3.2).

.. figure:: layout_cobalt_trip.png
   :alt: Layout of the macro

   The whole macro, 287 by 388.5 um, with its pins on the bottom edge.

.. figure:: layout_ct_sense.png
   :alt: Layout of ct_sense

   ct_sense: four npn13G2 at a 7.1 um pitch, their cascodes and the bias
   diode above them, 0.15 pF cap_cmim under its TopMetal2 plate and a
   ptap1 ring.

.. figure:: layout_ct_string.png
   :alt: Layout of ct_string

   ct_string: one row of 72 rppd bars, 2 um wide at a 2.9 um pitch, with
   dummy bars at both ends. R1 is split across both ends, with R2, the test
   segment and the trim segments between its halves. The switches and the
   TEST inverter lie below, and the 2 pF cap_cmim beside under its
   TopMetal2 plate.

.. figure:: layout_ct_mirror.png
   :alt: Layout of ct_mirror

   ct_mirror: common-centroid row of PG units D A B B A C A B B A D (A
   input, B I1, C IB_CAS, D dummy), PC units above in the same order, 2 pF
   and 1 pF cap_cmim over and beside the array under their TopMetal2
   plate.

.. figure:: layout_ct_vtoi.png
   :alt: Layout of ct_vtoi

   ct_vtoi: device rows and the start-up limiter below, R_vi as 28 bars
   with dummies above, Miller cap beside the rows, substrate ring.

.. figure:: layout_ct_output.png
   :alt: Layout of ct_output

   ct_output: load units, gate chain and driver rows around a channel with
   VSS lines beside COL and PG, caps and the bent hold resistor on the
   right. The Schmitt gate and both detectors of the hold lie in the
   rows.

6. Mismatch
===========

Every device kind in the macro carries mismatch in the kit, so the project
assigns no sigma of its own. No device is treated as matched, and every
matched device is a repeated instance, because copies made with m share one
draw. The table below gives what the kit varies and the sigma of one device
seen by the mismatch bench (the sigma of a pair's difference over the
square root of 2, from 20 fixed-seed samples of the Sign-off run, on
device pairs as schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 34 18 18

   * - Device
     - What the kit varies
     - Sigma seen, one device
     - Sigma assigned
   * - sg13_hv_pmos 2.5/2 um (PG unit), 0.5 uA
     - Threshold and mobility, scaled with 1/sqrt(WL)
     - 2.36% of current
     - the kit's
   * - sg13_hv_nmos 2/2 um (op-amp load), 0.5 uA
     - Threshold and mobility, scaled with 1/sqrt(WL)
     - 6.6% of current
     - the kit's
   * - npn13G2, 0.5 uA
     - Emitter area, a fixed 10% a device
     - 2.42 mV of VBE
     - the kit's
   * - rppd 2/30.7 um (string bar)
     - Sheet resistance, width and length of each device
     - 0.25%
     - the kit's
   * - cap_cmim 36.5 x 36.5 um (2 pF)
     - Area of each device
     - 0.028%
     - the kit's

The effects below are by hand analysis. Before trim, the I1 error of about
1.7% between the groups of PG units moves VB by about 8 mV (5 C), the
op-amp load pair gives about 3.7 mV of offset (0.9 C), and the four sense
devices give 1.2 mV (0.8 C). The trim removes all three at the insertion.
The PG error remains in the test step and in R2's step, about 0.45 C on
the trip and 0.35 C on the hysteresis. The op-amp offset leaves under
0.1 C and the sense devices under 0.05 C. The rppd bars add 0.03 C through
the test segment and 0.03 C on the hysteresis. The cap_cmim carries no DC
current and has no effect.

The kit draws its rppd parameters about a mean of one sigma rather than
zero. The 20 samples gave a mean of 4.0076 kOhm for one bar against
4.0022 kOhm without mismatch (+0.13%), and a 300-sample ``signoff sim`` of
the same bench gave 4.0071 kOhm. The shift is common to every rppd, so VB,
a ratio of rppd, does not move. The kit varies no temperature coefficient.
The rppd TC1 of neighbouring bars is estimated to match within 2 ppm/K
(an estimate, the kit gives no figure), which over the 25 C from the
insertion to the trip is about 0.015 C.

The whole-macro rows under mismatch hold every device's draw at once, and
are in section 3.3.

7. Model
========

The Verilog-A model, model/cobalt_trip.va, lets an integrator simulate the
shutdown loop of a chip in ngspice. It has no events. Its state s lies
between 0 and 1 and obeys the equation below, where L is a logistic
function, VB follows the code and TEST, dV_hyst is the step that R2 adds,
and VBE(T) is the sense devices' VBE at the die temperature. s is held on a
node inside the model, and OTS is driven to VDD times s through r_out. The
model may still change, so its parameters are given by name, unit and
meaning only.

::

   tau ds/dt = L((VB + s dV_hyst - VBE(T)) / V_w) - s

A lone state of this kind leaves its branch V_w (1 + ln(dV_hyst/V_w))
beyond VB = VBE, so that offset is added back on each branch. V_w is
1 uV, near the transistors' own input window, so in test mode, where R2
stays shorted and the state has no hysteresis, OTS is mid-level only within
a few uV of VB = VBE.

After time zero s reads nothing from OTS, so a load on OTS lowers the high
level of OTS but moves neither the trip nor the release. At the operating
point that starts a transient the model copies s from OTS instead, so a .ic
on OTS sets the starting state. The model's own test checks its trip and
release against VB = VBE within 0.05 C, with OTS unloaded and with 10 kOhm
from OTS to VSS. The model's bench fits it to the block benches at each
corner, and section 3.8 gives its agreement with the transistors.

7.1 Pins
--------

The model's pins follow the macro's and add TDIE, so the instance line is
``Nname VDD VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TEST OTS TDIE card``.
The pins are listed below in that order.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Pin
     - Behaviour in the model
   * - VDD
     - Supply. Draws the current idd and sets the OTS high level.
   * - VSS
     - Reference of every other pin, TDIE included
   * - VREF
     - Sensed, draws no current. I1 is proportional to it.
   * - TRIM4 to TRIM0
     - Sensed, draw no current, decoded around VDD/2
   * - TEST
     - Sensed, draws no current, decoded around VDD/2
   * - OTS
     - VDD times s, through r_out. Sensed only at the operating point that
       starts a transient, where s is copied from it.
   * - TDIE
     - Sensed, draws no current. Its voltage in volts is the die
       temperature in C.

TDIE takes the die temperature from the circuit and not from the
simulator's temperature, so a thermal RC network can drive it. In that
network a resistance in ohms is a thermal resistance in K/W, a capacitance
in farads is a heat capacity in J/K, and a current in amperes is a power in
watts.

7.2 Parameters
--------------

The parameters of the .model card are given below. The defaults in the
model file are the fit at tt, and a deck for another corner should carry
that corner's fitted values from the second table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Name
     - Unit
     - Meaning
   * - t_ref
     - C
     - Temperature at which VBE and the string are fitted
   * - vbe_ref
     - V
     - VBE of the sense devices at I_load and t_ref
   * - vg
     - V
     - Extrapolated band-gap voltage of VBE(T)
   * - eta
     -
     - Curvature of VBE(T)
   * - g1
     - S
     - I1 per volt of VREF at t_ref
   * - tc_g1
     - 1/K
     - Temperature coefficient of g1
   * - ib_ratio
     -
     - Sense base current at the trip over I1, taken from the string
   * - r16
     - Ohm
     - String below VB at code 16, TEST low, R2 shorted, at t_ref
   * - r_lsb
     - Ohm
     - String change of one code
   * - r_hys
     - Ohm
     - R2
   * - r_test
     - Ohm
     - Test segment
   * - tc_r
     - 1/K
     - First-order temperature coefficient of the string
   * - tc2_r
     - 1/K2
     - Second-order temperature coefficient of the string, which scales
       with 1 + tc_r (T - t_ref) + tc2_r (T - t_ref)^2
   * - dvbe
     - V
     - Offset added to VBE, one die's draw
   * - k_hys
     -
     - Scale of R2, one die's draw
   * - k_test
     -
     - Scale of the test segment, one die's draw
   * - v_w
     - V
     - Width of the logistic comparison
   * - tau
     - s
     - Time constant of the state
   * - r_out
     - Ohm
     - OTS source resistance
   * - v_logic
     - V
     - Width of the TRIM and TEST decode
   * - idd
     - A
     - Supply current

The values below were fitted by the model bench of the Sign-off run at
each corner, on the extracted blocks, and are given as its command.log
prints them. The bench prints I1 at VREF = 1.2 V, and g1 is that current
over 1.2 V. A card describes an untrimmed part, so a deck must drive the
trim pins with the code that the production trim finds for that card: 16
at tt, 11 at slow and 18 at fast in the thermal bench of the same run. I1
and I_load are read from a DC operating point of the V-to-I converter, the
mirror and the collector load, because I1 settles slowly after a supply
ramp. The converter also has a state without current, so the fit fails
unless X lies within 1% of VREF at that operating point. vg and eta are
fitting constants of VBE(T) over 110 to 170 C, not the device's band gap.
In these fits the VBE fit was within 32.2 uV at every fit temperature and
the I1 R product at code 16 within 95.8 ppm.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Name
     - Unit
     - tt
     - slow
     - fast
   * - vbe_ref
     - mV
     - 456.4922
     - 464.3305
     - 451.7012
   * - vg
     - V
     - 0.9054
     - 0.9014
     - 0.9094
   * - eta
     -
     - 6.5538
     - 6.6578
     - 6.4456
   * - I1 (g1 x 1.2 V)
     - uA
     - 1.9468
     - 1.7699
     - 2.1630
   * - g1
     - uS
     - 1.6223
     - 1.4749
     - 1.8025
   * - tc_g1
     - ppm/K
     - -245.8233
     - -247.6960
     - -244.5182
   * - ib_ratio
     - %
     - 0.2527
     - 0.4469
     - 0.1376
   * - r16
     - kOhm
     - 235.0007
     - 258.4252
     - 211.6579
   * - r_lsb
     - Ohm
     - 1026.2356
     - 1126.7825
     - 924.6181
   * - r_hys
     - kOhm
     - 16.4459
     - 17.9989
     - 14.8275
   * - r_test
     - kOhm
     - 20.9772
     - 23.0559
     - 18.8931
   * - tc_r
     - ppm/K
     - 259.1202
     - 261.5300
     - 257.3680
   * - tc2_r
     - ppm/K2
     - 0.3863
     - 0.3881
     - 0.3823

The card that the bench writes also sets t_ref to 150 C and dvbe, k_hys
and k_test to 0, 1 and 1, and leaves v_w, tau, r_out, v_logic and idd at
their defaults in the model file.

7.3 Use in ngspice
------------------

The model is compiled with OpenVAF::

   openvaf --target_cpu generic model/cobalt_trip.va -o build/model/cobalt_trip.osdi

The compiled file is loaded with ``osdi build/model/cobalt_trip.osdi`` in
.spiceinit, or with ``pre_osdi`` in a .control block as below, so that it is
loaded before the circuit is read. The instance is an N element, and its
.model card has the type cobalt_trip_model. The deck below runs a shutdown
cycle of a die that dissipates 1.5 W through 50 K/W from a 125 C ambient.
The thermal values are only an example. The deck sets method=gear, as the
sign-off does, because with ngspice's default trapezoidal method OTS
overshoots to 3.62 V at a 10 us step, against 3.34 V with gear.

::

   thermal shutdown cycle with the cobalt-trip model

   * model card, with the corner's fitted parameters
   .model tsd cobalt_trip_model

   * supply, reference and the trimmed code
   vdd   vdd   0     3.3
   vref  vref  0     1.2
   vt4   trim4 0     3.3
   vt3   trim3 0     0
   vt2   trim2 0     0
   vt1   trim1 0     0
   vt0   trim0 0     0
   vtest test  0     0

   * die: 1 V is 1 C, 1 A is 1 W, 1 Ohm is 1 K/W, 1 F is 1 J/K
   vamb  amb   0     125
   rth   tdie  amb   50
   cth   tdie  0     2m
   bpwr  0     tdie  i = 1.5 * (1 - v(ots) / 3.3)

   n1 vdd 0 vref trim4 trim3 trim2 trim1 trim0 test ots tdie tsd

   .ic v(tdie)=125 v(ots)=0
   .options method=gear
   .control
   pre_osdi build/model/cobalt_trip.osdi
   tran 1m 1
   plot v(tdie) v(ots)
   .endc
   .end

7.4 What the model leaves out
-----------------------------

The model does not contain these parts of the macro:

- The power-up hold and its supply detector. The model has no bias
  start-up and no response to a supply dip, and its state at time zero is
  copied from OTS at the operating point, so a deck should set v(ots) with
  .ic.
- The Schmitt gate's hysteresis on COL, about 1 mK of die temperature.
- A real supply current. The model draws the constant idd whatever the
  temperature, the output state or the supply.
- Any supply response. VB does not depend on VDD, so the model shows no
  supply shift of the trip and no response to ripple.
- The slew-limited OTS driver. OTS moves with tau and r_out.
- Mismatch, except through dvbe, k_hys and k_test on each instance.

The model is fitted to the same npn13G2 and rppd models as the transistor
benches, so above 125 C it inherits their extrapolation (section 3.2).

8. Layout and abstract
======================

8.1 Arrangement and area
------------------------

The macro is 287 by 388.5 um. The string lies along the bottom, mirrored
so that its trim switches run in the order of the pins below them. The
V-to-I converter fills the left side above it, mirrored so that its ports
face right and R_vi's bars run along y, parallel to the string's bars. VB
is VREF times a ratio of the two resistors, so package stress that differs
between x and y would otherwise move it after the trim. The sense block and
the mirror sit in a row right of the converter's ports, and ct_output
stands on its side above the sense block, so that COL drops straight onto
the sense block. Nets between blocks run on Metal3 (vertical) and Metal4
(horizontal). VREF runs up beside the converter's ports and on along a
Metal4 band under ct_output to the supply detector.

The areas are given below. A block's area is the bounding box of its GDS
from its script in layout/, and the macro's area is the size of its
abstract, as the area rows of the Sign-off run measured them.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - Area
     - Note
   * - ct_sense
     - 622.93 um2
     - four npn13G2, cascodes and their bias
   * - ct_string
     - 13,399 um2
     - 72 rppd bars, switches and the 2 pF VB filter
   * - ct_mirror
     - 2,911.6 um2
     - unit array and its 2 pF and 1 pF bypass caps
   * - ct_vtoi
     - 29,852 um2
     - R_vi, 600 kOhm of 2 um rppd, fills most of it
   * - ct_output
     - 9,177.1 um2
     - load, Schmitt gate, driver, hold and its two detectors
   * - cobalt_trip
     - 111,499.5 um2
     - 287 by 388.5 um, straps, pins and wiring between the blocks

8.2 Pins and abstract
---------------------

Every pin is a Metal3 shape 2 um tall on the bottom edge of the macro, in
the order of the pin table from the left. VDD is also the Metal3 strap
along the left side, which meets a Metal4 strap along the top and a Metal3
strap down the right side. VSS is a Metal4 strap along the bottom, 4 to
10 um above the edge, over which the pins pass on Metal3.

The abstract (build/lef/cobalt_trip.lef, written by ``make layout``) gives
the macro's size, each pin on Metal3, and an obstruction on every metal
from Metal1 to TopMetal2 over the whole macro but the 2.5 um pin band on
Metal3. The integrator can therefore route no wire over the macro. VREF is
an analog pin. The antenna areas are summed from the netlists by the layout
script, the gate area of every MOS gate that a pin reaches and the area of
its antenna diode. The table below gives each pin's centre, width and
antenna areas as the abstract of the Sign-off run states them.

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 12 22 22

   * - Pin
     - x of its centre
     - Width
     - Use
     - Gate area
     - Diode area
   * - VDD
     - 3.000 um
     - 6.0 um
     - power
     -
     -
   * - VSS
     - 9.000 um
     - 2.0 um
     - ground
     -
     -
   * - VREF
     - 12.500 um
     - 1.0 um
     - analog
     - 20.0 um2
     -
   * - TRIM4
     - 125.090 um
     - 1.0 um
     - signal
     - 24.0 um2
     - 0.6084 um2
   * - TRIM3
     - 130.790 um
     - 1.0 um
     - signal
     - 24.0 um2
     - 0.6084 um2
   * - TRIM2
     - 136.490 um
     - 1.0 um
     - signal
     - 24.0 um2
     - 0.6084 um2
   * - TRIM1
     - 142.190 um
     - 1.0 um
     - signal
     - 24.0 um2
     - 0.6084 um2
   * - TRIM0
     - 147.890 um
     - 1.0 um
     - signal
     - 24.0 um2
     - 0.6084 um2
   * - TEST
     - 152.500 um
     - 1.0 um
     - signal
     - 2.2 um2
     - 0.6084 um2
   * - OTS
     - 156.000 um
     - 1.0 um
     - signal
     -
     -

The sign-off checks no antenna rule, and the kit's antenna deck was not
run on the macro.

8.3 Top metal, fill and cell names
----------------------------------

Three TopMetal2 plates cover the capacitors whose top plates lie on
TopMetal1, so that no wire of the integrator's can couple onto them. A
plate on the string's VSS piece covers the VB filter, one on the sense
emitters' VSS covers the IB_CAS capacitor, and one on VDD covers the PG and
PC capacitors, whose bottom plates are on VDD. Each plate is tied through
TopVia1 and TopVia2 to its capacitor's bottom plate. A plate wider than
26 um is drawn as strips 2.2 um apart, joined at both ends, because the
kit allows no TopMetal2 wider than 30 um without slits and no slit over a
MIM (design note 4.21). The plates are the macro's only TopMetal2.

The kit's no-fill markers keep metal and poly fill off the matched parts.
Over the string, R_vi and the sense array they include TopMetal1 and
TopMetal2, and over the mirror array, the converter's input pair and the
output block's load units they cover GatPoly and Metal1 to Metal5. The
markers leave Activ out, because Magic reads the Activ marker as an
obstruction and then extracts no device beneath it.

The sense emitters and the string's grounded end with its VB filter are
VSS pieces of their own. One Metal4 line joins them and reaches the VSS
strap alone, so it carries only the string's and the sense devices'
currents. The emitter band crosses the sense block's substrate ring on
Metal2 and meets it nowhere (design note 4.20).

Every cell below the top cell carries the prefix ct\_, the kit's PCells
and its npn13G2 cell included, so the macro's GDS merges by name with
another KLayout-drawn block without a clash (design note 4.23).
