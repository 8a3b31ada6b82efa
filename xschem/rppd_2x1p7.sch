v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd_2x1p7, written by venstrip.cells.kit_devices from design/lna24.toml} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=A}
C {iopin.sym} -200 60 0 0 {name=p2 lab=B}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=1.7e-6 model=rppd body=SUB spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=B}
