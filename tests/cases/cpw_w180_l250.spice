* cpw_w180_l250, hand-written in the form of signoff's extraction
.subckt cpw_w180_l250 S VSS
Cw0 VSS untied_substrate 37f
Cw1 VSS untied_substrate 37f
Cw2 S untied_substrate 33f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cpw_w180_l250
