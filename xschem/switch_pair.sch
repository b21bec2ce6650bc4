v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* switch_pair.sch   differential switch with isolation cascodes
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
T {switch_pair   differential switch with isolation cascodes} -260 -200 0 0 0.6 0.6 {}
T {parameters units=1} -260 -160 0 0 0.4 0.4 {}
T {bleed 1/8 unit keeps cascode on} 0 72 0 0 0.3 0.3 {layer=4}
T {small switch, low gate feedthrough} 0 312 0 0 0.3 0.3 {layer=4}
T {isolation cascode shields output} 0 552 0 0 0.3 0.3 {layer=4}
T {bleed 1/8 unit keeps cascode on} 420 72 0 0 0.3 0.3 {layer=4}
T {small switch, low gate feedthrough} 420 312 0 0 0.3 0.3 {layer=4}
T {isolation cascode shields output} 420 552 0 0 0.3 0.3 {layer=4}
N 40 0 0 0 {lab=vbp}
N 80 -30 80 -60 {lab=vdda}
N 80 30 80 60 {lab=xp}
N 80 0 170 0 {lab=vdda}
N 40 240 0 240 {lab=gp}
N 80 210 80 180 {lab=src}
N 80 270 80 300 {lab=xp}
N 80 240 170 240 {lab=vdda}
N 40 480 0 480 {lab=viso}
N 80 450 80 420 {lab=xp}
N 80 510 80 540 {lab=outp}
N 80 480 170 480 {lab=vdda}
N 460 0 420 0 {lab=vbp}
N 500 -30 500 -60 {lab=vdda}
N 500 30 500 60 {lab=xn}
N 500 0 590 0 {lab=vdda}
N 460 240 420 240 {lab=gn}
N 500 210 500 180 {lab=src}
N 500 270 500 300 {lab=xn}
N 500 240 590 240 {lab=vdda}
N 460 480 420 480 {lab=viso}
N 500 450 500 420 {lab=xn}
N 500 510 500 540 {lab=outn}
N 500 480 590 480 {lab=vdda}
C {ipin.sym} -180 0 0 0 {name=p1 lab=gp sim_pinnumber=1}
C {ipin.sym} -180 40 0 0 {name=p2 lab=gn sim_pinnumber=2}
C {iopin.sym} -220 80 0 0 {name=p3 lab=src sim_pinnumber=3}
C {opin.sym} -220 120 0 0 {name=p4 lab=outp sim_pinnumber=4}
C {opin.sym} -220 160 0 0 {name=p5 lab=outn sim_pinnumber=5}
C {ipin.sym} -180 200 0 0 {name=p6 lab=vbp sim_pinnumber=6}
C {ipin.sym} -180 240 0 0 {name=p7 lab=viso sim_pinnumber=7}
C {iopin.sym} -220 280 0 0 {name=p8 lab=vdda sim_pinnumber=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 0 0 0 {name=Mbp l=8u w=0.5u ng=1 m=\{units\} model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 80 -60 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 80 60 0 1 {name=l3 lab=xp}
C {lab_pin.sym} 170 0 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 240 0 0 {name=Msp l=0.4u w=0.3u ng=1 m=\{units\} model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 240 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 80 180 0 1 {name=l6 lab=src}
C {lab_pin.sym} 80 300 0 1 {name=l7 lab=xp}
C {lab_pin.sym} 170 240 0 1 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 480 0 0 {name=Mip l=0.4u w=1u ng=1 m=\{units\} model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 480 0 0 {name=l9 lab=viso}
C {lab_pin.sym} 80 420 0 1 {name=l10 lab=xp}
C {lab_pin.sym} 80 540 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 170 480 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=Mbn l=8u w=0.5u ng=1 m=\{units\} model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 500 -60 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 500 60 0 1 {name=l15 lab=xn}
C {lab_pin.sym} 590 0 0 1 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 240 0 0 {name=Msn l=0.4u w=0.3u ng=1 m=\{units\} model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 240 0 0 {name=l17 lab=gn}
C {lab_pin.sym} 500 180 0 1 {name=l18 lab=src}
C {lab_pin.sym} 500 300 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 590 240 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 480 0 0 {name=Min l=0.4u w=1u ng=1 m=\{units\} model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 480 0 0 {name=l21 lab=viso}
C {lab_pin.sym} 500 420 0 1 {name=l22 lab=xn}
C {lab_pin.sym} 500 540 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 590 480 0 1 {name=l24 lab=vdda}
