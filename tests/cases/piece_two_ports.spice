* piece_two_ports, hand-written: two pads over one floating strip
* Pads A and B each see VSS and the substrate; strip f1 couples A to VSS.
* The 1e15 ohm and 1 mohm resistors stand where signoff's extraction puts
* them, a DC path for the strip and the substrate tie.
.subckt piece_two_ports A B VSS
C1 A VSS 10f
C2 A untied_substrate 4f
C3 A f1 6f
C4 f1 VSS 3f
C5 B VSS 7f
C6 A B 1f
C7 VSS untied_substrate 20f
Rfloat0 f1 0 1e15
Rsubstrate untied_substrate 0 1m
.ends piece_two_ports
