* trial_m2, a via transition's extraction in the form that signoff writes,
* written by hand for test_transition.py
.subckt trial_m2 S VSS
Cw0 S untied_substrate 11f
Cw1 S VSS 2f
Cw2 VSS untied_substrate 1.4f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends trial_m2
