* strip_to_substrate, hand-written: one strip coupled to S, VSS and the substrate
* By hand, eliminating the strip (20f + 30f + 50f = 100f) adds
* 20*30/100 = 6f from S to VSS, 20*50/100 = 10f from S to the substrate and
* 30*50/100 = 15f from VSS to the substrate.
.subckt strip_to_substrate S VSS
C1 S VSS 4f
C2 S strip 20f
C3 strip VSS 30f
C4 strip untied_substrate 50f
C5 S untied_substrate 1f
C6 VSS untied_substrate 2f
Rfloat0 strip 0 1e15
Rsubstrate untied_substrate 0 1m
.ends strip_to_substrate
