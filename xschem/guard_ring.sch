v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guard_ring, p+ substrate tap ring under the full metal stack, no device} -200 -120 0 0 0.3 0.3 {}
C {iopin.sym} -200 -40 0 0 {name=p1 lab=VSS}
