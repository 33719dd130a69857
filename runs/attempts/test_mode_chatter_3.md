# Test-mode chatter, attempt 3: the same channel, gate capacitor moved

Change. The gate capacitor of ct_vtoi's start-up moved beyond the last
substrate tie of its row to meet LU.b (commit 39869da); nothing changed in
ct_output, and the extracted wire loads stayed the same.

Result. The CI run on a clean clone of commit b4772cc: 39 of the 40
mismatch trim runs gave their figures (trimmed trip -1.37 to +0.74 C of
150 C, hysteresis 19.11 to 20.61 C), and sample 10 at 2.7 V stopped with 3
OTS edges at 126.895 C in one test-mode comparison. The chatter band of a
test-mode comparison is now a few mK wide, so whether a bisection step of
one sample lands in it moves with small changes of the layout. It was not
removed. A comparison without hysteresis needs either no kick from OTS at
all or a first gate with its own hysteresis (a Schmitt input on COL), which
was not built.
