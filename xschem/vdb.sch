v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* vdb.sch   delay stage, bypass gate and inverter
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
T {vdb   delay stage, bypass gate and inverter} -260 -200 0 0 0.6 0.6 {}
T {bypass P, small mid load} 0 72 0 0 0.3 0.3 {layer=4}
T {bypass N, on when disabled} 0 312 0 0 0.3 0.3 {layer=4}
T {input gate is the delay C} 420 72 0 0 0.3 0.3 {layer=4}
T {large N, C dwarfs unit caps} 420 312 0 0 0.3 0.3 {layer=4}
N 40 0 0 0 {lab=en}
N 80 -30 80 -60 {lab=mid}
N 80 30 80 60 {lab=in}
N 80 0 170 0 {lab=vdda}
N 40 240 0 240 {lab=enb}
N 80 210 80 180 {lab=in}
N 80 270 80 300 {lab=mid}
N 80 240 170 240 {lab=vss}
N 460 0 420 0 {lab=mid}
N 500 -30 500 -60 {lab=vdda}
N 500 30 500 60 {lab=out}
N 500 0 590 0 {lab=vdda}
N 460 240 420 240 {lab=mid}
N 500 210 500 180 {lab=out}
N 500 270 500 300 {lab=vss}
N 500 240 590 240 {lab=vss}
C {ipin.sym} -180 0 0 0 {name=p1 lab=in sim_pinnumber=1}
C {iopin.sym} -220 40 0 0 {name=p2 lab=mid sim_pinnumber=2}
C {opin.sym} -220 80 0 0 {name=p3 lab=out sim_pinnumber=3}
C {ipin.sym} -180 120 0 0 {name=p4 lab=en sim_pinnumber=4}
C {ipin.sym} -180 160 0 0 {name=p5 lab=enb sim_pinnumber=5}
C {iopin.sym} -220 200 0 0 {name=p6 lab=vdda sim_pinnumber=6}
C {iopin.sym} -220 240 0 0 {name=p7 lab=vss sim_pinnumber=7}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 0 0 0 {name=Mb2 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 80 -60 0 1 {name=l2 lab=mid}
C {lab_pin.sym} 80 60 0 1 {name=l3 lab=in}
C {lab_pin.sym} 170 0 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 240 0 0 {name=Mb1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 240 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 80 180 0 1 {name=l6 lab=in}
C {lab_pin.sym} 80 300 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 170 240 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=Mi2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 500 -60 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 500 60 0 1 {name=l11 lab=out}
C {lab_pin.sym} 590 0 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 240 0 0 {name=Mi1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 240 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 500 180 0 1 {name=l14 lab=out}
C {lab_pin.sym} 500 300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 590 240 0 1 {name=l16 lab=vss}
