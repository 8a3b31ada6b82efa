v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror, bias core: R_ref into Qref, ballast to the RF base, PD shunt} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VCC}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=PD}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=REF}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=BASE}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=1.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=REF}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=0.5e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=REF}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=BASE}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=REF}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
