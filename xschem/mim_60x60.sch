v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mim_60x60, written by venstrip.cells.kit_devices from design/lna24.toml} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=PLUS}
C {iopin.sym} -200 60 0 0 {name=p2 lab=MINUS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=PLUS}
C {lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=MINUS}
