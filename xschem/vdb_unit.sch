v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* vdb_unit.sch   voltage-controlled delay element
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {vdb_unit   voltage-controlled delay element} -260 -200 0 0 0.6 0.6 {}
T {always on, weak, small cap} 0 72 0 0 0.3 0.3 {layer=4}
T {vctrl sets unit resistance} 0 312 0 0 0.3 0.3 {layer=4}
N 40 0 0 0 {lab=vss}
N 80 -30 80 -60 {lab=b}
N 80 30 80 60 {lab=a}
N 80 0 170 0 {lab=vdda}
N 40 240 0 240 {lab=vctrl}
N 80 210 80 180 {lab=a}
N 80 270 80 300 {lab=b}
N 80 240 170 240 {lab=vss}
C {iopin.sym} -220 0 0 0 {name=p1 lab=a sim_pinnumber=1}
C {iopin.sym} -220 40 0 0 {name=p2 lab=b sim_pinnumber=2}
C {ipin.sym} -180 80 0 0 {name=p3 lab=vctrl sim_pinnumber=3}
C {iopin.sym} -220 120 0 0 {name=p4 lab=vdda sim_pinnumber=4}
C {iopin.sym} -220 160 0 0 {name=p5 lab=vss sim_pinnumber=5}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 0 0 0 {name=Mp l=1u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 80 -60 0 1 {name=l2 lab=b}
C {lab_pin.sym} 80 60 0 1 {name=l3 lab=a}
C {lab_pin.sym} 170 0 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 240 0 0 {name=Mn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 240 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 80 180 0 1 {name=l6 lab=a}
C {lab_pin.sym} 80 300 0 1 {name=l7 lab=b}
C {lab_pin.sym} 170 240 0 1 {name=l8 lab=vss}
