# Test-mode chatter, attempt 2: guard between PG and COL

Failing case. Sample 3 at 2.7 V of attempt 1: after the bench's initial
condition is released, VB rises by 0.9 mV for a few microseconds and COL
dips through the first gate's threshold and back (2 edges at 127.148 C in a
hand deck of the failing step). COL coupled 1.4 fF into PG in ct_output.

Change. A second VSS track between PG and COL (commit 047f7df), and in the
same CI run the reworked start-up of ct_vtoi (design note 3.14). A hand
deck of the failing step swept at 1 mK steps across its threshold then
showed at most one edge.

Result. The CI run on a clean clone of commit 5baad65: all 40 mismatch trim
runs gave their figures, and trip_trimmed_mismatch and hysteresis_mismatch
were met. That run failed only on lu_b_ct_vtoi (the start-up's new gate
capacitor lay 21 um from a substrate tie).
