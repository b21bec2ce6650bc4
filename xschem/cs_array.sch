v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* cs_array.sch   binary current-source array, 1023 units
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
T {cs_array   binary current-source array, 1023 units} -260 -200 0 0 0.6 0.6 {}
T {bit 0, 1 unit 2/4} 0 72 0 0 0.3 0.3 {layer=4}
T {bit 0 cascode, m=1} 0 312 0 0 0.3 0.3 {layer=4}
T {bit 5, 8 x m=4, split for placement} 0 552 0 0 0.3 0.3 {layer=4}
T {bit 5 cascode, m=32} 0 792 0 0 0.3 0.3 {layer=4}
T {bit 1, 2 units 2/4} 420 72 0 0 0.3 0.3 {layer=4}
T {bit 1 cascode, m=2} 420 312 0 0 0.3 0.3 {layer=4}
T {bit 6, 16 x m=4, split for placement} 420 552 0 0 0.3 0.3 {layer=4}
T {bit 6 cascode, m=64} 420 792 0 0 0.3 0.3 {layer=4}
T {bit 2, 4 units 2/4} 840 72 0 0 0.3 0.3 {layer=4}
T {bit 2 cascode, m=4} 840 312 0 0 0.3 0.3 {layer=4}
T {bit 7, 32 x m=4, split for placement} 840 552 0 0 0.3 0.3 {layer=4}
T {bit 7 cascode, m=128} 840 792 0 0 0.3 0.3 {layer=4}
T {bit 3, 2 x m=4, split for placement} 1260 72 0 0 0.3 0.3 {layer=4}
T {bit 3 cascode, m=8} 1260 312 0 0 0.3 0.3 {layer=4}
T {bit 8, 64 x m=4, split for placement} 1260 552 0 0 0.3 0.3 {layer=4}
T {bit 8 cascode, m=256} 1260 792 0 0 0.3 0.3 {layer=4}
T {bit 4, 4 x m=4, split for placement} 1680 72 0 0 0.3 0.3 {layer=4}
T {bit 4 cascode, m=16} 1680 312 0 0 0.3 0.3 {layer=4}
T {bit 9, 128 x m=4, split for placement} 1680 552 0 0 0.3 0.3 {layer=4}
T {bit 9 cascode, m=512} 1680 792 0 0 0.3 0.3 {layer=4}
T {Sources are kit instances of at most m=4, vectored per bit.} -260 -160 0 0 0.4 0.4 {}
N 40 0 0 0 {lab=vbp}
N 80 -30 80 -60 {lab=vdda}
N 80 30 80 60 {lab=c0}
N 80 0 170 0 {lab=vdda}
N 40 240 0 240 {lab=vcas}
N 80 210 80 180 {lab=c0}
N 80 270 80 300 {lab=s0}
N 80 240 170 240 {lab=vdda}
N 40 480 0 480 {lab=vbp}
N 80 450 80 420 {lab=vdda}
N 80 510 80 540 {lab=c5}
N 80 480 170 480 {lab=vdda}
N 40 720 0 720 {lab=vcas}
N 80 690 80 660 {lab=c5}
N 80 750 80 780 {lab=s5}
N 80 720 170 720 {lab=vdda}
N 460 0 420 0 {lab=vbp}
N 500 -30 500 -60 {lab=vdda}
N 500 30 500 60 {lab=c1}
N 500 0 590 0 {lab=vdda}
N 460 240 420 240 {lab=vcas}
N 500 210 500 180 {lab=c1}
N 500 270 500 300 {lab=s1}
N 500 240 590 240 {lab=vdda}
N 460 480 420 480 {lab=vbp}
N 500 450 500 420 {lab=vdda}
N 500 510 500 540 {lab=c6}
N 500 480 590 480 {lab=vdda}
N 460 720 420 720 {lab=vcas}
N 500 690 500 660 {lab=c6}
N 500 750 500 780 {lab=s6}
N 500 720 590 720 {lab=vdda}
N 880 0 840 0 {lab=vbp}
N 920 -30 920 -60 {lab=vdda}
N 920 30 920 60 {lab=c2}
N 920 0 1010 0 {lab=vdda}
N 880 240 840 240 {lab=vcas}
N 920 210 920 180 {lab=c2}
N 920 270 920 300 {lab=s2}
N 920 240 1010 240 {lab=vdda}
N 880 480 840 480 {lab=vbp}
N 920 450 920 420 {lab=vdda}
N 920 510 920 540 {lab=c7}
N 920 480 1010 480 {lab=vdda}
N 880 720 840 720 {lab=vcas}
N 920 690 920 660 {lab=c7}
N 920 750 920 780 {lab=s7}
N 920 720 1010 720 {lab=vdda}
N 1300 0 1260 0 {lab=vbp}
N 1340 -30 1340 -60 {lab=vdda}
N 1340 30 1340 60 {lab=c3}
N 1340 0 1430 0 {lab=vdda}
N 1300 240 1260 240 {lab=vcas}
N 1340 210 1340 180 {lab=c3}
N 1340 270 1340 300 {lab=s3}
N 1340 240 1430 240 {lab=vdda}
N 1300 480 1260 480 {lab=vbp}
N 1340 450 1340 420 {lab=vdda}
N 1340 510 1340 540 {lab=c8}
N 1340 480 1430 480 {lab=vdda}
N 1300 720 1260 720 {lab=vcas}
N 1340 690 1340 660 {lab=c8}
N 1340 750 1340 780 {lab=s8}
N 1340 720 1430 720 {lab=vdda}
N 1720 0 1680 0 {lab=vbp}
N 1760 -30 1760 -60 {lab=vdda}
N 1760 30 1760 60 {lab=c4}
N 1760 0 1850 0 {lab=vdda}
N 1720 240 1680 240 {lab=vcas}
N 1760 210 1760 180 {lab=c4}
N 1760 270 1760 300 {lab=s4}
N 1760 240 1850 240 {lab=vdda}
N 1720 480 1680 480 {lab=vbp}
N 1760 450 1760 420 {lab=vdda}
N 1760 510 1760 540 {lab=c9}
N 1760 480 1850 480 {lab=vdda}
N 1720 720 1680 720 {lab=vcas}
N 1760 690 1760 660 {lab=c9}
N 1760 750 1760 780 {lab=s9}
N 1760 720 1850 720 {lab=vdda}
C {ipin.sym} -180 0 0 0 {name=p1 lab=vbp sim_pinnumber=1}
C {ipin.sym} -180 40 0 0 {name=p2 lab=vcas sim_pinnumber=2}
C {iopin.sym} -220 80 0 0 {name=p3 lab=vdda sim_pinnumber=3}
C {opin.sym} -220 120 0 0 {name=p4 lab=s0 sim_pinnumber=4}
C {opin.sym} -220 160 0 0 {name=p5 lab=s1 sim_pinnumber=5}
C {opin.sym} -220 200 0 0 {name=p6 lab=s2 sim_pinnumber=6}
C {opin.sym} -220 240 0 0 {name=p7 lab=s3 sim_pinnumber=7}
C {opin.sym} -220 280 0 0 {name=p8 lab=s4 sim_pinnumber=8}
C {opin.sym} -220 320 0 0 {name=p9 lab=s5 sim_pinnumber=9}
C {opin.sym} -220 360 0 0 {name=p10 lab=s6 sim_pinnumber=10}
C {opin.sym} -220 400 0 0 {name=p11 lab=s7 sim_pinnumber=11}
C {opin.sym} -220 440 0 0 {name=p12 lab=s8 sim_pinnumber=12}
C {opin.sym} -220 480 0 0 {name=p13 lab=s9 sim_pinnumber=13}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 0 0 0 {name=Ms0 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 80 -60 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 80 60 0 1 {name=l3 lab=c0}
C {lab_pin.sym} 170 0 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 240 0 0 {name=Mc0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 240 0 0 {name=l5 lab=vcas}
C {lab_pin.sym} 80 180 0 1 {name=l6 lab=c0}
C {lab_pin.sym} 80 300 0 1 {name=l7 lab=s0}
C {lab_pin.sym} 170 240 0 1 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 480 0 0 {name=Ms5[7:0] l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 480 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 80 420 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 80 540 0 1 {name=l11 lab=c5}
C {lab_pin.sym} 170 480 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 720 0 0 {name=Mc5 l=0.5u w=1u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l13 lab=vcas}
C {lab_pin.sym} 80 660 0 1 {name=l14 lab=c5}
C {lab_pin.sym} 80 780 0 1 {name=l15 lab=s5}
C {lab_pin.sym} 170 720 0 1 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=Ms1 l=4u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 500 -60 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 500 60 0 1 {name=l19 lab=c1}
C {lab_pin.sym} 590 0 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 240 0 0 {name=Mc1 l=0.5u w=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 240 0 0 {name=l21 lab=vcas}
C {lab_pin.sym} 500 180 0 1 {name=l22 lab=c1}
C {lab_pin.sym} 500 300 0 1 {name=l23 lab=s1}
C {lab_pin.sym} 590 240 0 1 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 480 0 0 {name=Ms6[15:0] l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 480 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} 500 420 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 500 540 0 1 {name=l27 lab=c6}
C {lab_pin.sym} 590 480 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 720 0 0 {name=Mc6 l=0.5u w=1u ng=1 m=64 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l29 lab=vcas}
C {lab_pin.sym} 500 660 0 1 {name=l30 lab=c6}
C {lab_pin.sym} 500 780 0 1 {name=l31 lab=s6}
C {lab_pin.sym} 590 720 0 1 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=Ms2 l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 0 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 920 -60 0 1 {name=l34 lab=vdda}
C {lab_pin.sym} 920 60 0 1 {name=l35 lab=c2}
C {lab_pin.sym} 1010 0 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 240 0 0 {name=Mc2 l=0.5u w=1u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 240 0 0 {name=l37 lab=vcas}
C {lab_pin.sym} 920 180 0 1 {name=l38 lab=c2}
C {lab_pin.sym} 920 300 0 1 {name=l39 lab=s2}
C {lab_pin.sym} 1010 240 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 480 0 0 {name=Ms7[31:0] l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 480 0 0 {name=l41 lab=vbp}
C {lab_pin.sym} 920 420 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 920 540 0 1 {name=l43 lab=c7}
C {lab_pin.sym} 1010 480 0 1 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 720 0 0 {name=Mc7 l=0.5u w=1u ng=1 m=128 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 720 0 0 {name=l45 lab=vcas}
C {lab_pin.sym} 920 660 0 1 {name=l46 lab=c7}
C {lab_pin.sym} 920 780 0 1 {name=l47 lab=s7}
C {lab_pin.sym} 1010 720 0 1 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 0 0 0 {name=Ms3[1:0] l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 0 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} 1340 -60 0 1 {name=l50 lab=vdda}
C {lab_pin.sym} 1340 60 0 1 {name=l51 lab=c3}
C {lab_pin.sym} 1430 0 0 1 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 240 0 0 {name=Mc3 l=0.5u w=1u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 240 0 0 {name=l53 lab=vcas}
C {lab_pin.sym} 1340 180 0 1 {name=l54 lab=c3}
C {lab_pin.sym} 1340 300 0 1 {name=l55 lab=s3}
C {lab_pin.sym} 1430 240 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 480 0 0 {name=Ms8[63:0] l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 480 0 0 {name=l57 lab=vbp}
C {lab_pin.sym} 1340 420 0 1 {name=l58 lab=vdda}
C {lab_pin.sym} 1340 540 0 1 {name=l59 lab=c8}
C {lab_pin.sym} 1430 480 0 1 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 720 0 0 {name=Mc8 l=0.5u w=1u ng=1 m=256 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 720 0 0 {name=l61 lab=vcas}
C {lab_pin.sym} 1340 660 0 1 {name=l62 lab=c8}
C {lab_pin.sym} 1340 780 0 1 {name=l63 lab=s8}
C {lab_pin.sym} 1430 720 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 0 0 0 {name=Ms4[3:0] l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l65 lab=vbp}
C {lab_pin.sym} 1760 -60 0 1 {name=l66 lab=vdda}
C {lab_pin.sym} 1760 60 0 1 {name=l67 lab=c4}
C {lab_pin.sym} 1850 0 0 1 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 240 0 0 {name=Mc4 l=0.5u w=1u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 240 0 0 {name=l69 lab=vcas}
C {lab_pin.sym} 1760 180 0 1 {name=l70 lab=c4}
C {lab_pin.sym} 1760 300 0 1 {name=l71 lab=s4}
C {lab_pin.sym} 1850 240 0 1 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 480 0 0 {name=Ms9[127:0] l=4u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 480 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} 1760 420 0 1 {name=l74 lab=vdda}
C {lab_pin.sym} 1760 540 0 1 {name=l75 lab=c9}
C {lab_pin.sym} 1850 480 0 1 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 720 0 0 {name=Mc9 l=0.5u w=1u ng=1 m=512 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 720 0 0 {name=l77 lab=vcas}
C {lab_pin.sym} 1760 660 0 1 {name=l78 lab=c9}
C {lab_pin.sym} 1760 780 0 1 {name=l79 lab=s9}
C {lab_pin.sym} 1850 720 0 1 {name=l80 lab=vdda}
