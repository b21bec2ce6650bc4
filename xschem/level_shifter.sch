v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* level_shifter.sch   1.2 V to 3.3 V level shifter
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
T {level_shifter   1.2 V to 3.3 V level shifter} -260 -200 0 0 0.6 0.6 {}
T {core P twice N, centred trip} 0 72 0 0 0.3 0.3 {layer=4}
T {core inverter makes inb locally} 0 312 0 0 0.3 0.3 {layer=4}
T {weak P, N wins at sf 3.6 V} 420 72 0 0 0.3 0.3 {layer=4}
T {wide pull-down, 1.2 ns at ss 105 C} 420 312 0 0 0.3 0.3 {layer=4}
T {weak P, N wins at sf 3.6 V} 840 72 0 0 0.3 0.3 {layer=4}
T {wide pull-down, 1.2 ns at ss 105 C} 840 312 0 0 0.3 0.3 {layer=4}
T {output P twice N, equal edges} 1260 72 0 0 0.3 0.3 {layer=4}
T {output N buffers latch node} 1260 312 0 0 0.3 0.3 {layer=4}
T {output P twice N, equal edges} 1680 72 0 0 0.3 0.3 {layer=4}
T {output N buffers latch node} 1680 312 0 0 0.3 0.3 {layer=4}
N 40 0 0 0 {lab=in}
N 80 -30 80 -60 {lab=vddd}
N 80 30 80 60 {lab=inb}
N 80 0 170 0 {lab=vddd}
N 40 240 0 240 {lab=in}
N 80 210 80 180 {lab=inb}
N 80 270 80 300 {lab=vss}
N 80 240 170 240 {lab=vss}
N 460 0 420 0 {lab=xb}
N 500 -30 500 -60 {lab=vdda}
N 500 30 500 60 {lab=x}
N 500 0 590 0 {lab=vdda}
N 460 240 420 240 {lab=in}
N 500 210 500 180 {lab=x}
N 500 270 500 300 {lab=vss}
N 500 240 590 240 {lab=vss}
N 880 0 840 0 {lab=x}
N 920 -30 920 -60 {lab=vdda}
N 920 30 920 60 {lab=xb}
N 920 0 1010 0 {lab=vdda}
N 880 240 840 240 {lab=inb}
N 920 210 920 180 {lab=xb}
N 920 270 920 300 {lab=vss}
N 920 240 1010 240 {lab=vss}
N 1300 0 1260 0 {lab=x}
N 1340 -30 1340 -60 {lab=vdda}
N 1340 30 1340 60 {lab=out}
N 1340 0 1430 0 {lab=vdda}
N 1300 240 1260 240 {lab=x}
N 1340 210 1340 180 {lab=out}
N 1340 270 1340 300 {lab=vss}
N 1340 240 1430 240 {lab=vss}
N 1720 0 1680 0 {lab=xb}
N 1760 -30 1760 -60 {lab=vdda}
N 1760 30 1760 60 {lab=outb}
N 1760 0 1850 0 {lab=vdda}
N 1720 240 1680 240 {lab=xb}
N 1760 210 1760 180 {lab=outb}
N 1760 270 1760 300 {lab=vss}
N 1760 240 1850 240 {lab=vss}
C {ipin.sym} -180 0 0 0 {name=p1 lab=in sim_pinnumber=1}
C {opin.sym} -220 40 0 0 {name=p2 lab=out sim_pinnumber=2}
C {opin.sym} -220 80 0 0 {name=p3 lab=outb sim_pinnumber=3}
C {iopin.sym} -220 120 0 0 {name=p4 lab=vddd sim_pinnumber=4}
C {iopin.sym} -220 160 0 0 {name=p5 lab=vdda sim_pinnumber=5}
C {iopin.sym} -220 200 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 0 0 0 {name=Mli2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 80 -60 0 1 {name=l2 lab=vddd}
C {lab_pin.sym} 80 60 0 1 {name=l3 lab=inb}
C {lab_pin.sym} 170 0 0 1 {name=l4 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 240 0 0 {name=Mli1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 240 0 0 {name=l5 lab=in}
C {lab_pin.sym} 80 180 0 1 {name=l6 lab=inb}
C {lab_pin.sym} 80 300 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 170 240 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=Mp1 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 0 {name=l9 lab=xb}
C {lab_pin.sym} 500 -60 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 500 60 0 1 {name=l11 lab=x}
C {lab_pin.sym} 590 0 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 240 0 0 {name=Mn1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 240 0 0 {name=l13 lab=in}
C {lab_pin.sym} 500 180 0 1 {name=l14 lab=x}
C {lab_pin.sym} 500 300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 590 240 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=Mp2 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 0 0 0 {name=l17 lab=x}
C {lab_pin.sym} 920 -60 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 920 60 0 1 {name=l19 lab=xb}
C {lab_pin.sym} 1010 0 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 240 0 0 {name=Mn2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 240 0 0 {name=l21 lab=inb}
C {lab_pin.sym} 920 180 0 1 {name=l22 lab=xb}
C {lab_pin.sym} 920 300 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1010 240 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 0 0 0 {name=Mo2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 0 0 0 {name=l25 lab=x}
C {lab_pin.sym} 1340 -60 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 1340 60 0 1 {name=l27 lab=out}
C {lab_pin.sym} 1430 0 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 240 0 0 {name=Mo1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 240 0 0 {name=l29 lab=x}
C {lab_pin.sym} 1340 180 0 1 {name=l30 lab=out}
C {lab_pin.sym} 1340 300 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1430 240 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 0 0 0 {name=Mo4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l33 lab=xb}
C {lab_pin.sym} 1760 -60 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 1760 60 0 1 {name=l35 lab=outb}
C {lab_pin.sym} 1850 0 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 240 0 0 {name=Mo3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 240 0 0 {name=l37 lab=xb}
C {lab_pin.sym} 1760 180 0 1 {name=l38 lab=outb}
C {lab_pin.sym} 1760 300 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1850 240 0 1 {name=l40 lab=vss}
