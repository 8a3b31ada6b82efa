v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mim_array, written by venstrip.cells.mim_array from design/lna24.toml} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VCC}
C {iopin.sym} -200 60 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=damp1}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R1 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 0 {name=l2 sig_type=std_logic lab=damp1}
C {lab_pin.sym} 0 180 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l4 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 200 30 0 0 {name=l5 sig_type=std_logic lab=damp2}
C {sg13g2_pr/rppd.sym} 200 150 0 0 {name=R2 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 120 0 0 {name=l6 sig_type=std_logic lab=damp2}
C {lab_pin.sym} 200 180 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l8 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 400 30 0 0 {name=l9 sig_type=std_logic lab=damp3}
C {sg13g2_pr/rppd.sym} 400 150 0 0 {name=R3 w=8e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 120 0 0 {name=l10 sig_type=std_logic lab=damp3}
C {lab_pin.sym} 400 180 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C4 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l12 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 600 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C5 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l14 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 800 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C6 model=cap_cmim w=75e-6 l=75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l16 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1000 30 0 0 {name=l17 sig_type=std_logic lab=VSS}
