v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hbt_pair, written by venstrip.cells.hbt_pair from design/lna24.toml; do not edit} -200 -200 0 0 0.3 0.3 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=C_RF}
C {iopin.sym} -200 40 0 0 {name=p2 lab=B_RF}
C {iopin.sym} -200 80 0 0 {name=p3 lab=E_RF}
C {iopin.sym} -200 120 0 0 {name=p4 lab=C_REF}
C {iopin.sym} -200 160 0 0 {name=p5 lab=B_REF}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1A1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 -30 0 1 {name=l_Q1A1_C lab=C_RF}
C {lab_pin.sym} 80 0 0 0 {name=l_Q1A1_B lab=B_RF}
C {lab_pin.sym} 120 30 0 1 {name=l_Q1A1_E lab=E_RF}
C {lab_pin.sym} 120 0 0 1 {name=l_Q1A1_S lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1A2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 -30 0 1 {name=l_Q1A2_C lab=C_RF}
C {lab_pin.sym} 280 0 0 0 {name=l_Q1A2_B lab=B_RF}
C {lab_pin.sym} 320 30 0 1 {name=l_Q1A2_E lab=E_RF}
C {lab_pin.sym} 320 0 0 1 {name=l_Q1A2_S lab=VSS}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q1A3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 -30 0 1 {name=l_Q1A3_C lab=C_RF}
C {lab_pin.sym} 480 0 0 0 {name=l_Q1A3_B lab=B_RF}
C {lab_pin.sym} 520 30 0 1 {name=l_Q1A3_E lab=E_RF}
C {lab_pin.sym} 520 0 0 1 {name=l_Q1A3_S lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QREF
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 720 -30 0 1 {name=l_QREF_C lab=C_REF}
C {lab_pin.sym} 680 0 0 0 {name=l_QREF_B lab=B_REF}
C {lab_pin.sym} 720 30 0 1 {name=l_QREF_E lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l_QREF_S lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q1B1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 920 -30 0 1 {name=l_Q1B1_C lab=C_RF}
C {lab_pin.sym} 880 0 0 0 {name=l_Q1B1_B lab=B_RF}
C {lab_pin.sym} 920 30 0 1 {name=l_Q1B1_E lab=E_RF}
C {lab_pin.sym} 920 0 0 1 {name=l_Q1B1_S lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1100 0 0 0 {name=Q1B2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1120 -30 0 1 {name=l_Q1B2_C lab=C_RF}
C {lab_pin.sym} 1080 0 0 0 {name=l_Q1B2_B lab=B_RF}
C {lab_pin.sym} 1120 30 0 1 {name=l_Q1B2_E lab=E_RF}
C {lab_pin.sym} 1120 0 0 1 {name=l_Q1B2_S lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q1B3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1320 -30 0 1 {name=l_Q1B3_C lab=C_RF}
C {lab_pin.sym} 1280 0 0 0 {name=l_Q1B3_B lab=B_RF}
C {lab_pin.sym} 1320 30 0 1 {name=l_Q1B3_E lab=E_RF}
C {lab_pin.sym} 1320 0 0 1 {name=l_Q1B3_S lab=VSS}
