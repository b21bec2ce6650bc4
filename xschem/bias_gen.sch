v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* bias_gen.sch   unit bias, range select and cascode biases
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
T {bias_gen   unit bias, range select and cascode biases} -260 -200 0 0 0.6 0.6 {}
T {4 units, always in reference} 0 72 0 0 0.3 0.3 {layer=4}
T {4 units, always in reference} 0 312 0 0 0.3 0.3 {layer=4}
T {cascode, m matches 8 units} 0 552 0 0 0.3 0.3 {layer=4}
T {4 units, low range only} 420 72 0 0 0.3 0.3 {layer=4}
T {4 units, low range only} 420 312 0 0 0.3 0.3 {layer=4}
T {4 units, low range only} 420 552 0 0 0.3 0.3 {layer=4}
T {4 units, low range only} 840 72 0 0 0.3 0.3 {layer=4}
T {4 units, low range only} 840 312 0 0 0.3 0.3 {layer=4}
T {4 units, low range only} 840 552 0 0 0.3 0.3 {layer=4}
T {cascode m=24, off in high range} 840 792 0 0 0.3 0.3 {layer=4}
T {parks casb at vdda, high range} 1260 72 0 0 0.3 0.3 {layer=4}
T {passes vcas to casb, low range} 1260 312 0 0 0.3 0.3 {layer=4}
T {passes vcas to casb, low range} 1260 552 0 0 0.3 0.3 {layer=4}
T {series R isolates iref pin} 1680 72 0 0 0.3 0.3 {layer=4}
T {one unit feeds viso diode} 1680 312 0 0 0.3 0.3 {layer=4}
T {wide diode, viso near threshold} 1680 552 0 0 0.3 0.3 {layer=4}
T {long diode P sets vcas drop} 2100 72 0 0 0.3 0.3 {layer=4}
T {mirrors unit current into vcas} 2100 312 0 0 0.3 0.3 {layer=4}
T {0.6 pF holds vbp to vdda} 2520 72 0 0 0.3 0.3 {layer=4}
T {0.15 pF holds vcas to vdda} 2520 312 0 0 0.3 0.3 {layer=4}
T {0.15 pF holds viso to vss} 2520 552 0 0 0.3 0.3 {layer=4}
N 40 0 0 0 {lab=vbp}
N 80 -30 80 -60 {lab=vdda}
N 80 30 80 60 {lab=am}
N 80 0 170 0 {lab=vdda}
N 40 240 0 240 {lab=vbp}
N 80 210 80 180 {lab=vdda}
N 80 270 80 300 {lab=am}
N 80 240 170 240 {lab=vdda}
N 40 480 0 480 {lab=vcas}
N 80 450 80 420 {lab=am}
N 80 510 80 540 {lab=vbp}
N 80 480 170 480 {lab=vdda}
N 460 0 420 0 {lab=vbp}
N 500 -30 500 -60 {lab=vdda}
N 500 30 500 60 {lab=al}
N 500 0 590 0 {lab=vdda}
N 460 240 420 240 {lab=vbp}
N 500 210 500 180 {lab=vdda}
N 500 270 500 300 {lab=al}
N 500 240 590 240 {lab=vdda}
N 460 480 420 480 {lab=vbp}
N 500 450 500 420 {lab=vdda}
N 500 510 500 540 {lab=al}
N 500 480 590 480 {lab=vdda}
N 880 0 840 0 {lab=vbp}
N 920 -30 920 -60 {lab=vdda}
N 920 30 920 60 {lab=al}
N 920 0 1010 0 {lab=vdda}
N 880 240 840 240 {lab=vbp}
N 920 210 920 180 {lab=vdda}
N 920 270 920 300 {lab=al}
N 920 240 1010 240 {lab=vdda}
N 880 480 840 480 {lab=vbp}
N 920 450 920 420 {lab=vdda}
N 920 510 920 540 {lab=al}
N 920 480 1010 480 {lab=vdda}
N 880 720 840 720 {lab=casb}
N 920 690 920 660 {lab=al}
N 920 750 920 780 {lab=vbp}
N 920 720 1010 720 {lab=vdda}
N 1300 0 1260 0 {lab=rangeb}
N 1340 -30 1340 -60 {lab=vdda}
N 1340 30 1340 60 {lab=casb}
N 1340 0 1430 0 {lab=vdda}
N 1300 240 1260 240 {lab=range}
N 1340 210 1340 180 {lab=casb}
N 1340 270 1340 300 {lab=vcas}
N 1340 240 1430 240 {lab=vdda}
N 1300 480 1260 480 {lab=rangeb}
N 1340 450 1340 420 {lab=vcas}
N 1340 510 1340 540 {lab=casb}
N 1340 480 1430 480 {lab=vss}
N 1760 -30 1760 -60 {lab=iref}
N 1760 30 1760 60 {lab=vbp}
N 1720 240 1680 240 {lab=vbp}
N 1760 210 1760 180 {lab=vdda}
N 1760 270 1760 300 {lab=viso}
N 1760 240 1850 240 {lab=vdda}
N 1720 480 1680 480 {lab=viso}
N 1760 450 1760 420 {lab=viso}
N 1760 510 1760 540 {lab=vss}
N 1760 480 1850 480 {lab=vss}
N 2140 0 2100 0 {lab=vcas}
N 2180 -30 2180 -60 {lab=vdda}
N 2180 30 2180 60 {lab=vcas}
N 2180 0 2270 0 {lab=vdda}
N 2140 240 2100 240 {lab=viso}
N 2180 210 2180 180 {lab=vcas}
N 2180 270 2180 300 {lab=vss}
N 2180 240 2270 240 {lab=vss}
N 2600 -30 2600 -60 {lab=vbp}
N 2600 30 2600 60 {lab=vdda}
N 2600 210 2600 180 {lab=vcas}
N 2600 270 2600 300 {lab=vdda}
N 2600 450 2600 420 {lab=viso}
N 2600 510 2600 540 {lab=vss}
C {iopin.sym} -220 0 0 0 {name=p1 lab=iref sim_pinnumber=1}
C {ipin.sym} -180 40 0 0 {name=p2 lab=range sim_pinnumber=2}
C {ipin.sym} -180 80 0 0 {name=p3 lab=rangeb sim_pinnumber=3}
C {opin.sym} -220 120 0 0 {name=p4 lab=vbp sim_pinnumber=4}
C {opin.sym} -220 160 0 0 {name=p5 lab=vcas sim_pinnumber=5}
C {opin.sym} -220 200 0 0 {name=p6 lab=viso sim_pinnumber=6}
C {iopin.sym} -220 240 0 0 {name=p7 lab=vdda sim_pinnumber=7}
C {iopin.sym} -220 280 0 0 {name=p8 lab=vss sim_pinnumber=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 0 0 0 {name=Mm0 l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 80 -60 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 80 60 0 1 {name=l3 lab=am}
C {lab_pin.sym} 170 0 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 240 0 0 {name=Mm1 l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 240 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 80 180 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 80 300 0 1 {name=l7 lab=am}
C {lab_pin.sym} 170 240 0 1 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 480 0 0 {name=Mc0 l=0.5u w=1u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 480 0 0 {name=l9 lab=vcas}
C {lab_pin.sym} 80 420 0 1 {name=l10 lab=am}
C {lab_pin.sym} 80 540 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 170 480 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=Ml0 l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 500 -60 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 500 60 0 1 {name=l15 lab=al}
C {lab_pin.sym} 590 0 0 1 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 240 0 0 {name=Ml1 l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 240 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 500 180 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 500 300 0 1 {name=l19 lab=al}
C {lab_pin.sym} 590 240 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 480 0 0 {name=Ml2 l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 480 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 500 420 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 500 540 0 1 {name=l23 lab=al}
C {lab_pin.sym} 590 480 0 1 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=Ml3 l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 0 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 920 -60 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 920 60 0 1 {name=l27 lab=al}
C {lab_pin.sym} 1010 0 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 240 0 0 {name=Ml4 l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 240 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 920 180 0 1 {name=l30 lab=vdda}
C {lab_pin.sym} 920 300 0 1 {name=l31 lab=al}
C {lab_pin.sym} 1010 240 0 1 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 480 0 0 {name=Ml5 l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 480 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 920 420 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 920 540 0 1 {name=l35 lab=al}
C {lab_pin.sym} 1010 480 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 720 0 0 {name=Mcl l=0.5u w=1u ng=1 m=24 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 720 0 0 {name=l37 lab=casb}
C {lab_pin.sym} 920 660 0 1 {name=l38 lab=al}
C {lab_pin.sym} 920 780 0 1 {name=l39 lab=vbp}
C {lab_pin.sym} 1010 720 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 0 0 0 {name=Mg3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 0 0 0 {name=l41 lab=rangeb}
C {lab_pin.sym} 1340 -60 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 1340 60 0 1 {name=l43 lab=casb}
C {lab_pin.sym} 1430 0 0 1 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 240 0 0 {name=Mg2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 240 0 0 {name=l45 lab=range}
C {lab_pin.sym} 1340 180 0 1 {name=l46 lab=casb}
C {lab_pin.sym} 1340 300 0 1 {name=l47 lab=vcas}
C {lab_pin.sym} 1430 240 0 1 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 480 0 0 {name=Mg1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 480 0 0 {name=l49 lab=rangeb}
C {lab_pin.sym} 1340 420 0 1 {name=l50 lab=vcas}
C {lab_pin.sym} 1340 540 0 1 {name=l51 lab=casb}
C {lab_pin.sym} 1430 480 0 1 {name=l52 lab=vss}
C {sg13g2_pr/rppd.sym} 1760 0 0 0 {name=Rin w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -60 0 1 {name=l53 lab=iref}
C {lab_pin.sym} 1760 60 0 1 {name=l54 lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 240 0 0 {name=Mvi l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 240 0 0 {name=l55 lab=vbp}
C {lab_pin.sym} 1760 180 0 1 {name=l56 lab=vdda}
C {lab_pin.sym} 1760 300 0 1 {name=l57 lab=viso}
C {lab_pin.sym} 1850 240 0 1 {name=l58 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 480 0 0 {name=Mvd l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 480 0 0 {name=l59 lab=viso}
C {lab_pin.sym} 1760 420 0 1 {name=l60 lab=viso}
C {lab_pin.sym} 1760 540 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1850 480 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=Mvp l=10u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 0 0 0 {name=l63 lab=vcas}
C {lab_pin.sym} 2180 -60 0 1 {name=l64 lab=vdda}
C {lab_pin.sym} 2180 60 0 1 {name=l65 lab=vcas}
C {lab_pin.sym} 2270 0 0 1 {name=l66 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 240 0 0 {name=Mvs l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 240 0 0 {name=l67 lab=viso}
C {lab_pin.sym} 2180 180 0 1 {name=l68 lab=vcas}
C {lab_pin.sym} 2180 300 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2270 240 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=Cbp model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 -60 0 1 {name=l71 lab=vbp}
C {lab_pin.sym} 2600 60 0 1 {name=l72 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 2600 240 0 0 {name=Ccs model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 180 0 1 {name=l73 lab=vcas}
C {lab_pin.sym} 2600 300 0 1 {name=l74 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 2600 480 0 0 {name=Cis model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 420 0 1 {name=l75 lab=viso}
C {lab_pin.sym} 2600 540 0 1 {name=l76 lab=vss}
