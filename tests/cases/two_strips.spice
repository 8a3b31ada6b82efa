* two_strips, hand-written: a signal over two floating strips
* By hand, C(S) = 10f + (20f series 30f) + (40f series 40f) = 10 + 12 + 20 = 42 fF.
.subckt two_strips S VSS
C1 S VSS 10f
C2 S strip_a 20f
C3 strip_a VSS 30f
C4 S strip_b 4e-14
C5 strip_b
+ VSS 0.04p
C6 VSS untied_substrate 5f
Rfloat0 strip_a 0 1e15
Rfloat1 strip_b 0 1e15
Rsubstrate untied_substrate 0 1m
.ends two_strips

.subckt other S VSS
C1 S VSS 1p
.ends other
