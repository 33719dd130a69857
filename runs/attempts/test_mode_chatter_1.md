# Test-mode chatter, attempt 1: VSS shield under COL and PG

Failing case. With ct_output extracted, one test-mode comparison of the
trim could show several OTS edges near its threshold, which the bisection
refuses as an oscillation. In the full `signoff run signoff/cobalt_trip.toml`
on commit fbcb6d8 (run by hand), 10 of the 40 mismatch trim runs stopped
this way (2 to 41 edges), and the slow corner at 3.3 V as well.

Change. A VSS shield track below COL in the channel of ct_output, extended
under PG, so that OTS no longer runs beside them (commit eddf6b7). OTS to COL
fell from 0.74 to 0.14 fF and OTS to PG from 0.19 to 0.03 fF in the block's
extraction.

Result. The full `signoff run` on commit 7dd28f4 (run by hand): the corners
passed, and 6 of the 40 mismatch trim runs gave no value, among them 3 on
chatter (samples 3 and 7 at 2.7 V, sample 4 at 3.6 V) and 2 on a failed
operating point (sample 12).
