* swcpw_w180_l250, hand-written in the form of signoff's extraction
* Two strips stand in for the cell's 62.
.subckt swcpw_w180_l250 S VSS
Cw0 S untied_substrate 28f
Cw1 VSS untied_substrate 63f
Cw2 S strip_a 6f
Cw3 strip_a VSS 10f
Cw4 strip_a untied_substrate 60f
Cw5 S strip_b 6f
Cw6 strip_b VSS 10f
Cw7 strip_b untied_substrate 60f
Rfloat0 strip_a 0 1e15
Rfloat1 strip_b 0 1e15
Rfloat2 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends swcpw_w180_l250
