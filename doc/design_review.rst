.. ---------------------------------------------------------------------------
.. design_review.rst: review findings and their coverage
.. ---------------------------------------------------------------------------

=======================================
cobalt-trip design review
=======================================

1. Plan review
==============

The plan was reviewed before design work by reviewers with no part in it,
from the specification, the plan, the limits and the kit's model cards, by
hand calculation. No circuit was simulated in that review. The table below
gives each finding, its severity, the fix carried into the design and the
test or run that covers it. Where the covering part is not built yet, the
row says so and the part stands in the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - VBE slope taken 12 to 15% low, so the test step, hysteresis and trim
       range come out short
     - serious
     - R2, the LSB and the test segment are sized from VBE(T) as the sense
       bench measures it (the LSB target is 1.25 C, R2 is VBE(130 C) minus
       VBE(150 C))
     - ``sense`` bench (VBE at 125, 130, 150, 170 C), ``string`` bench,
       ``trim`` bench (test_step_c, hysteresis_c), ``trim_range`` rows
   * - Half-LSB offset of the test step had the wrong sign, so the trimmed
       trip lands about 1.2 C low
     - serious
     - Test step is 25 C plus half an LSB
     - Known-die test of the trim procedure in ``tests/``, whose answer
       differs by one code between the two rules; ``trip_trimmed`` rows
   * - Hysteresis switch had two opposite polarities (oscillation between
       130 and 150 C, or a trim 14 C high)
     - serious
     - HYS = NAND(N1, not TEST) with the collector's polarity, HYS high
       closes the R2 switch, OTS buffered from N1
     - ``function`` bench (exactly one OTS edge at each threshold),
       ``trim`` bench (test_step_c)
   * - V-to-I op-amp out of headroom at ss, 2.7 V, so I1 follows VDD
     - serious
     - Single PMOS tail and second-stage load on PG, input pair in its own
       n-well, follower body moved to its source where needed
     - ``vtoi`` bench (out_margin_v row at every corner), crossing runs at
       ss, 2.7 V, -40 and 150 C, ``trip_supply_shift``
   * - Model's bistable state switched at its fold, not at VB = VBE
     - serious
     - V_w of at most 30 uV or the fold offset added back
     - The model's own test (``tests/test_model.py``) checks its trip and
       release against VB = VBE within 0.05 C; rows ``model_trip`` and
       ``model_release``
   * - Sense VCE bounded only at the trip, 0.1 V from BVCEO when cold
     - serious
     - Cascode gate bias from a long diode whose VGS rises with
       temperature, so the VCE stays near 0.6 V when cold (0.61 to 0.63 V
       at -40 C, 3.6 V and code 31 in ``signoff run`` on commit e4ffda0)
     - ``sense`` bench (vce_cold_v row at -40 C, 3.6 V, code 31)
   * - Ripple bench could pass with the macro in the wrong state
     - serious
     - Untripped start, settling before the window, edges counted only in
       the window, OTS low at both ends
     - ``ripple`` bench with its control run at trip + 2 C
   * - Sign-off CPU time did not fit a 2-core CI
     - serious
     - Shared runs, bracketed searches, trim_range starting each code from
       the previous trip. Not fixed by that: the sign-off took 7,251 CPU
       seconds on commit 9b1b19a, over the 60 CPU minutes then planned. The
       plan's budget is now 200 CPU minutes and 30 minutes of wall time on
       8 cores. The CI run of commit 053d475, with every block extracted,
       took 8,986 CPU seconds and 1,257 s of wall time
     - CPU and wall time recorded beside the results table of the README
   * - Power-up between release and trip came up untripped
     - minor
     - Power-up hold in ct_output keeps COL low until bias and VB have
       settled
     - ``function`` bench (powerup_mid_high, own row ``powerup_mid_state``)
   * - npn13G2 self-heating network stalls when cold
     - minor
     - Sense devices use selft=0 (self-heating at most 6 mK)
     - ``powerup`` and ``startup`` benches at -40 C
   * - sg13_hv gates see 3.6 V, above the 27 C rating
     - minor
     - Gate lengths of at least 0.6 um (NMOS) and 0.5 um (PMOS), exception
       stated in the datasheet
     - The datasheet's section on operating conditions

2. Second plan review
=====================

A second reading of the plan found two more cases, again without
simulation. Both held for the plan and are fixed in the circuit. The
figures quoted are from ``signoff run`` on commit e4ffda0 (schematic).

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - VREF arrives 100 us after VDD, and a start-up that fires once on the
       VDD ramp leaves the loop dead with no thermal protection
     - serious
     - The ct_vtoi start-up stays active until reference current flows, and
       the power-up hold keeps OTS high while only start-up current flows
     - ``startup_vref`` bench, own rows ``startup_late_reference`` and
       ``startup_late_reference_ots`` at -40 and 170 C (settling 1.5 to
       7.3 us after VREF, OTS held high at every corner)
   * - Nothing measured the sense VCE in the function and start-up benches,
       so a cascode bias 0.6 V high would pass every row
     - serious
     - Peak VCE recorded and limited to 1.2 V
     - Own rows ``function_vce_peak``, ``powerup_vce_peak`` and
       ``startup_vce_peak`` (3.6 V at -40 and 170 C in the fast corner),
       largest VCE 0.64 V

3. Review of the first cut
==========================

The first cut, signed off on the schematic, was read again against the
specification. Three findings came out of that reading. The figures quoted
are from ``signoff run`` on commit 3165163 (extracted core) unless the row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - No statement of which devices carry mismatch, and no check that the
       kit's draws are centred or that cap_cmim varies at all
     - serious
     - A pair of each device kind in the ``mismatch`` bench, with rows of
       the project's own printing the sigma of each pair over the 20
       samples. Every kind carries mismatch in the kit (one-device sigmas
       of 2.36% for the PG unit, 6.6% for the NMOS, 2.42 mV for the
       npn13G2, 0.25% for the rppd bar and 0.028% for the cap_cmim). The
       rppd draws sit about half a sigma high, which is common to every
       rppd and leaves VB in place
     - Own rows ``mismatch_pmos_pg``, ``mismatch_nmos``, ``mismatch_npn``,
       ``mismatch_rppd``, ``mismatch_rppd_mean`` and ``mismatch_cmim``; the
       statement in the README; ``trip_trimmed_mismatch`` and
       ``hysteresis_mismatch`` on the extracted core
   * - The stability and output block benches were never run at the corner
       crossings
     - moderate
     - Every block bench, stability, output and the three drawn-block
       benches among them, runs once at each of the five crossings with
       ``make crossings``
     - ``runs/crossings.md`` (``make crossings`` on commit a823711,
       schematic): all 62 runs finished, phase margin at least 77.9
       degrees, the output block's logic and hold correct at every
       crossing. The run found the sense block bench's sweep too short at
       -40 C, which was mended (design note 3.5)
   * - The successive approximation returned code 0 unchecked when no code
       tripped, and code 31 when every one did, so an untrimmable die was
       shipped as trimmed
     - serious
     - One more comparison at code 0 for a die that ends there, and
       rejection of a die that trips at code 31, each with a clear error
     - Known-die tests in ``tests/test_trim.py``: rejection at each rail,
       and a die just inside each rail that still trims (codes 0 and 30)

4. Review of the drawn core and the model
=========================================

The drawn core and the model were read again, with hand runs on commit
a048723, before the last two blocks were drawn. Ten findings came out of
that reading. The table gives each with its fix and the test or run that
covers it. Figures marked hand run come from ``signoff sim`` runs made
while the fix was written, which are not kept.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ct_mirror's substrate ring was on no net. Its extraction named it
       untied_substrate, with 21 fF of VDD and 5.6 fF of PG wiring on it
     - moderate
     - ct_mirror has a VSS port, the ring carries its label, and the top
       cell joins it to the sense ring and the VSS strap
     - LVS of ct_mirror in its own configuration and of the whole macro in
       ``signoff/cobalt_trip_macro.toml``
   * - The sense emitters and the string's grounded end with the VB filter
       met only through the rings and the top level, and 1 mV between them
       moves the trip by 0.6 C
     - serious
     - Each is a labelled VSS piece of its own (the emitter band on Metal2
       with a Metal3 landing, and the string's last Metal3 track, which now
       holds the grounded end, TRIM0's switch and the filter's bottom
       plate). In the macro one Metal4 line joins them and reaches the VSS
       strap alone, so it carries only the string's and the sense devices'
       currents
     - ``joined = ["VSS"]`` in the block configurations, LVS of the macro,
       and the function rows of the models configuration and of the flat
       extracted macro
   * - No antenna protection: the TEST gates are 1.1 um2 in each block,
       good for about 440 um2 of metal, and the integrator's route to the
       pins can be long
     - moderate
     - A kit antenna diode at TEST and at each TRIM pin, in the top cell's
       schematic and layout. They are dpantenna devices in one well on VDD,
       because the kit's dantenna model stalled ngspice in supply ramps
       (design note 3.12)
     - LVS of the macro (six diodes matched). The sign-off checks no
       antenna rule, and the kit's antenna deck was not run
   * - The short TRIM0 and TRIM1 bars left an open area over slots 27 and
       28, where slots 26 and 29 lost a neighbour and chip fill could land
     - moderate
     - Three dummy rppd pieces fill the break, tied to the string's
       grounded end, and the kit's no-fill marker covers the bar row, the
       mirror array, the sense array and its cascodes, the vtoi's input
       pair and R_vi, and the output block's load. The marker leaves out
       the Activ layer, which hides devices from Magic (design note 4.7)
     - DRC and LVS of ct_string (the dummies drop out as shorted), the
       layout picture of the string
   * - The 0.15 pF cap_cmim of ct_sense covered two of the four npn13G2
     - minor
     - The cap is 21.3 by 4.7 um over the four cascodes, clear of every
       sense device
     - ct_sense rows ``vbe_trip`` and ``vbe_share`` on the extracted block,
       LVS of ct_sense
   * - The model's fit read I1 and I_load 80 us after a supply ramp, 884
       ppm above the operating point at tt and 150 C, so the model tripped
       0.2 to 0.4 C below the transistors
     - moderate
     - Both currents from a DC operating point that must show X within 1%
       of VREF, and a second-order temperature term in the string's
       resistance (design note 5.5)
     - ``model_trip`` and ``model_release``; tests of the curvature fit and
       of the biased-state check in ``tests/test_model.py``. Hand runs at
       tt, slow and fast gave trip errors of 0.10, 0.10 and 0.00 C
   * - The model read its state back from V(OTS), so 10 kOhm from OTS to
       VSS moved its release from 130.06 to 131.87 C
     - serious
     - The state lives on an internal node and drives OTS through r_out,
       and the datasheet's example deck sets gear integration (design note
       5.6)
     - ``test_resistive_load_on_ots_moves_neither_trip_nor_release``
       (trip and release within 0.05 C of the equations with 10 kOhm)
   * - Near its threshold the macro regenerates slowly, so the 30 us window
       read steps within 0.035 C of the release as still tripped, and every
       release was reported 0.08 to 0.10 C low
     - moderate
     - The end of the bracket that kept its level is stepped again on a
       120 us window, and the bracket moves while that step switches
       (design note 3.10)
     - A test in ``tests/test_search.py`` with a step whose switching time
       grows as the inverse of the distance, which the 30 us window alone
       misreads. A hand run of the function bench at tt moved the release
       from 130.15 to 130.24 C
   * - The 52 R1 lines of ct_string were typed by a script that was not
       kept, while the README called every block hand-written
     - minor
     - ``cells/typed.py`` types the R1 chain, ct_vtoi's R_vi chain and its
       start-up limiter chain, each netlist says so beside the chain, and
       the README says which lines are typed
     - ``tests/test_typed.py`` checks that the netlists hold exactly the
       typed lines
   * - Stale documents: this table listed the model and the datasheet as
       not built and the CPU finding as fixed, design note 5.2 cited a
       commit that does not exist, and the pin tables did not say that
       TRIM4 is the MSB, that OTS is high at every power-up until the hold
       ends, or which trim code each corner's model card needs
     - minor
     - The rows of table 1 and design note 5.2 corrected, and the pin
       tables of the README and the datasheet extended
     - Read once more against the repository on the commit that closes this
       table

5. Review of the drawn macro
============================

The drawn macro was reviewed from its GDS, its abstract, its extraction
and hand decks of each failing case, and the repairs of the plan (section
11) were read once more by a separate reviewer. The table gives each
finding of that review with its fix and the test or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A test-mode comparison oscillated near its threshold: sample 10 at
       the 3.3 V insertion gave 3 OTS edges at 126.8953 C, because each OTS
       edge kicks COL by 7 to 15 mV (and PG through the output block) while
       COL moves about 0.47 V/mK at the first gate
     - serious
     - The first gate on COL is a Schmitt trigger. Its first sizing (0.2 V
       of hysteresis) still gave 3 edges at tt, because each OTS edge also
       moves PG by 0.2 mV and VB by 0.2 to 0.3 mV for about a microsecond
       (design note 3.25). Its feedback devices were made five times
       stronger, for 0.47 to 0.56 V of hysteresis on the extracted block
     - Rows ``test_mode_edges`` and ``test_mode_edges_mismatch`` (at most
       one OTS edge in test-mode comparisons 10 uK apart across the
       threshold, 3.3 V, every corner and 20 samples), and the block rows
       ``output_schmitt_hysteresis`` (at least 0.05 V) and
       ``output_col_threshold`` of ``signoff/ct_output.toml``
   * - The trim bench lost figures it had measured: the trimmed trip
       (-1.21 C) and hysteresis (19.02 C) of that sample were voided when
       the test-step search after them failed
     - serious
     - Each figure is printed as it is measured, the test-step search runs
       last, and its failure leaves only ``test_step_c`` out, flagged by
       ``test_step_c_failed``. Stretch rows print the test step so a
       missing one shows as not measured
     - ``test_trim_figures_stand_when_the_test_step_search_fails`` and
       ``test_trim_bench_keeps_its_trimmed_figures_when_the_test_step_fails``
   * - A slow supply ramp ended the hold early: at 140 C, inside the
       hysteresis band, a ramp of 300 us or more left OTS low, and at 160 C
       a 1 ms ramp left OTS low while VDD passed 0.9 to 2.0 V
     - serious
     - A supply detector compares half of VDD with VREF (rising threshold
       at 2 VREF) and joins the bias detector ahead of the settling delay.
       A dip below it holds COL low again
     - Rows ``powerup_band_ots`` (140 C, 10 us ramp, every corner),
       ``powerup_band_ots_slow_ramp`` (140 C, 1 ms ramp, tt and slow),
       ``powerup_hot_ots`` (165 C, 1 ms), ``powerup_slow_ramp_settle``
       (-40 C, 1 ms) and the brown-out rows ``brownout_band_ots``,
       ``brownout_cold_hold`` and ``brownout_cold_release``. The block
       rows ``supply_detect_*`` and ``supply_dip_*`` of
       ``signoff/ct_output.toml``
   * - A slowly rising VREF ended the hold early: a 50 us VREF ramp at
       136.5 C (slow) left OTS low
     - serious
     - The datasheet states the VREF ramp that the hold tolerates, found
       by bisection at every corner at 136.5 and 165 C (``make
       vref_ramp``, runs/vref_ramp.md)
     - Row ``startup_vref_ramp_ots`` at the stated ramp, 136.5 and 165 C,
       every corner
   * - TopMetal2 was open to the integrator's router: a 10 um line over
       the string put 7.55 fF on VB, and one 3.3 V edge on it 2 C below the
       trip latched a false shutdown
     - serious
     - The abstract obstructs every metal up to TopMetal2. A TopMetal2
       plate on the string's VSS covers the VB filter, one on the sense
       emitters' VSS covers the IB_CAS capacitor, and one on VDD covers
       the PG and PC capacitors. Plates wider than 26 um are strips, for
       the kit's slit rules (design note 4.21)
     - ``test_plate_covers_the_caps_on_its_net``,
       ``test_abstract_names_every_metal_and_the_pins_areas``, the lef
       check and DRC of ``signoff/cobalt_trip_macro.toml``
   * - The star ground was not a star: a Via1 tied the sense emitter band
       to the sense ring, which shares a strap drop with the mirror ring
     - serious
     - The Via1 is removed, so the emitter band meets VSS only at the star
       line (design note 4.20)
     - ``test_sense_emitters_are_apart_from_the_ring``, LVS of ct_sense
       with ``joined = ["VSS"]`` and of the macro
   * - R_vi was drawn at right angles to the string, so package stress
       after the trim moves VB by about 0.3 C per 10 MPa of difference
     - serious
     - ct_vtoi is mirrored instead of transposed, so R_vi's bars run along
       the string's, and the output block is turned above the sense block
       (design note 4.22)
     - ``test_r_vi_runs_parallel_to_the_string``
   * - 75 of 81 cells of the macro's GDS carried the kit's generic PCell
       names, which another KLayout-drawn block reuses for other geometry
     - serious for an integrator
     - Every cell below a top cell is renamed with the prefix ``ct_``
       before a GDS is written (design note 4.23)
     - ``test_every_cell_below_the_top_carries_the_prefix``,
       ``test_names_are_numbered_and_a_clash_is_refused``
   * - The production trim rejected three good dice of the 1,000-die yield
       on one undecided reading
     - serious
     - An undecided reading is read again on the 160 us window, and only a
       second undecided reading rejects the die
     - ``test_die_undecided_once_is_read_again_and_trimmed``,
       ``test_die_undecided_twice_is_rejected``, and ``make yield`` on the
       final circuit (runs/yield.md)
   * - The warning flag's mismatch row would judge untrimmed samples, whose
       shutdown trip alone spreads with a 3.8 C sigma
     - serious
     - The warning trip under mismatch is to be referred to an exactly
       trimmed shutdown
     - Not built: the warning flag is later work, and its rows do not
       exist yet
   * - The plan's CPU count was stale and left out the new ramp cases and
       the warning searches
     - moderate
     - The count was redone from two recorded CI runs. The case to cut
       first was named beside the power-up rows (the 1 ms ramp at 140 C, to
       tt and slow) and was taken, and the benches were made cheaper
       (design notes 3.30 and 3.31). The CI run of 20fa46d took 1,729 s of
       wall time and about 205 CPU minutes, 3% over the plan's 200
     - The CI's wall and CPU time and its heaviest benches beside the
       README's results table
   * - Smaller findings: datasheet tables from a run before two blocks
       were drawn, the open sign-off not said where its figures stand, the
       yield's run misstated, a floating 60 fF piece in ct_output's
       extraction, the OTS driver's comment claiming no current spike, no
       TopMetal no-fill over the resistor bars, an abstract without analog
       use or antenna areas, and ``make bench BENCH=trim`` running every
       sample
     - minor
     - Datasheet and README figures taken from one CI run that they name.
       The floating piece was traced to the body of the 840 um hold rppd,
       which Magic writes as a node of its own that no contact reaches, so
       it can be neither tied nor removed (design note 4.16). The driver's
       comment gives the measured 163 to 208 uA peaks and 9 to 12 pC an
       edge. TopMetal1 and TopMetal2 no-fill markers over the string, R_vi
       and the sense array. VREF is an analog pin with its gate area, and
       TEST and TRIM carry their gate and diode areas. ``make bench``
       passes ``--samples 0``
     - ``test_top_metal_fill_is_kept_off_the_matched_parts``,
       ``test_antenna_areas_follow_the_hierarchy``; the datasheet's run
       table
   * - The datasheet stated the 40 us VREF rise, also with VREF rising
       with VDD, the band state after dips and one test-mode edge beyond
       the simulated conditions
     - moderate
     - The conditions and failing cases are stated
     - Low-supply VREF runs (no row)
