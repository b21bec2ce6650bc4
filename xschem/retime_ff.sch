v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* retime_ff.sch   3.3 V re-timing flip-flop, q and qb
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
T {retime_ff   3.3 V re-timing flip-flop, q and qb} -260 -200 0 0 0.6 0.6 {}
T {input pass P, full swing} 0 72 0 0 0.3 0.3 {layer=4}
T {input pass N, minimum width} 0 312 0 0 0.3 0.3 {layer=4}
T {master inverter P twice N} 420 72 0 0 0.3 0.3 {layer=4}
T {master inverter, light load on m} 420 312 0 0 0.3 0.3 {layer=4}
T {weak keeper, input gate overrides} 840 72 0 0 0.3 0.3 {layer=4}
T {keeper off while sampling} 840 312 0 0 0.3 0.3 {layer=4}
T {keeper off while sampling} 840 552 0 0 0.3 0.3 {layer=4}
T {weak keeper, input gate overrides} 840 792 0 0 0.3 0.3 {layer=4}
T {clocked pull-down of q} 1260 72 0 0 0.3 0.3 {layer=4}
T {data foot, gate kept still} 1260 312 0 0 0.3 0.3 {layer=4}
T {clocked pull-down of qb} 1680 72 0 0 0.3 0.3 {layer=4}
T {data foot, gate kept still} 1680 312 0 0 0.3 0.3 {layer=4}
T {cross P raises q late} 2100 72 0 0 0.3 0.3 {layer=4}
T {holds q low, weak} 2100 312 0 0 0.3 0.3 {layer=4}
T {cross P raises qb late} 2520 72 0 0 0.3 0.3 {layer=4}
T {holds qb low, weak} 2520 312 0 0 0.3 0.3 {layer=4}
T {ties s1 to q, foot off} 2940 72 0 0 0.3 0.3 {layer=4}
T {ties r1 to qb, foot off} 2940 312 0 0 0.3 0.3 {layer=4}
T {holds fp while keeper off} 2940 552 0 0 0.3 0.3 {layer=4}
T {holds fn while keeper off} 2940 792 0 0 0.3 0.3 {layer=4}
T {reset beats master N} 3360 72 0 0 0.3 0.3 {layer=4}
T {reset beats slave N} 3360 312 0 0 0.3 0.3 {layer=4}
N 40 0 0 0 {lab=clkb}
N 80 -30 80 -60 {lab=m}
N 80 30 80 60 {lab=d}
N 80 0 170 0 {lab=vdda}
N 40 240 0 240 {lab=clk}
N 80 210 80 180 {lab=d}
N 80 270 80 300 {lab=m}
N 80 240 170 240 {lab=vss}
N 460 0 420 0 {lab=m}
N 500 -30 500 -60 {lab=vdda}
N 500 30 500 60 {lab=mb}
N 500 0 590 0 {lab=vdda}
N 460 240 420 240 {lab=m}
N 500 210 500 180 {lab=mb}
N 500 270 500 300 {lab=vss}
N 500 240 590 240 {lab=vss}
N 880 0 840 0 {lab=mb}
N 920 -30 920 -60 {lab=vdda}
N 920 30 920 60 {lab=fp}
N 920 0 1010 0 {lab=vdda}
N 880 240 840 240 {lab=clk}
N 920 210 920 180 {lab=fp}
N 920 270 920 300 {lab=m}
N 920 240 1010 240 {lab=vdda}
N 880 480 840 480 {lab=clkb}
N 920 450 920 420 {lab=m}
N 920 510 920 540 {lab=fn}
N 920 480 1010 480 {lab=vss}
N 880 720 840 720 {lab=mb}
N 920 690 920 660 {lab=fn}
N 920 750 920 780 {lab=vss}
N 920 720 1010 720 {lab=vss}
N 1300 0 1260 0 {lab=clkb}
N 1340 -30 1340 -60 {lab=q}
N 1340 30 1340 60 {lab=s1}
N 1340 0 1430 0 {lab=vss}
N 1300 240 1260 240 {lab=mb}
N 1340 210 1340 180 {lab=s1}
N 1340 270 1340 300 {lab=vss}
N 1340 240 1430 240 {lab=vss}
N 1720 0 1680 0 {lab=clkb}
N 1760 -30 1760 -60 {lab=qb}
N 1760 30 1760 60 {lab=r1}
N 1760 0 1850 0 {lab=vss}
N 1720 240 1680 240 {lab=m}
N 1760 210 1760 180 {lab=r1}
N 1760 270 1760 300 {lab=vss}
N 1760 240 1850 240 {lab=vss}
N 2140 0 2100 0 {lab=qb}
N 2180 -30 2180 -60 {lab=vdda}
N 2180 30 2180 60 {lab=q}
N 2180 0 2270 0 {lab=vdda}
N 2140 240 2100 240 {lab=qb}
N 2180 210 2180 180 {lab=q}
N 2180 270 2180 300 {lab=vss}
N 2180 240 2270 240 {lab=vss}
N 2560 0 2520 0 {lab=q}
N 2600 -30 2600 -60 {lab=vdda}
N 2600 30 2600 60 {lab=qb}
N 2600 0 2690 0 {lab=vdda}
N 2560 240 2520 240 {lab=q}
N 2600 210 2600 180 {lab=qb}
N 2600 270 2600 300 {lab=vss}
N 2600 240 2690 240 {lab=vss}
N 2980 0 2940 0 {lab=mb}
N 3020 -30 3020 -60 {lab=q}
N 3020 30 3020 60 {lab=s1}
N 3020 0 3110 0 {lab=vdda}
N 2980 240 2940 240 {lab=m}
N 3020 210 3020 180 {lab=qb}
N 3020 270 3020 300 {lab=r1}
N 3020 240 3110 240 {lab=vdda}
N 2980 480 2940 480 {lab=mb}
N 3020 450 3020 420 {lab=fp}
N 3020 510 3020 540 {lab=vss}
N 3020 480 3110 480 {lab=vss}
N 2980 720 2940 720 {lab=mb}
N 3020 690 3020 660 {lab=vdda}
N 3020 750 3020 780 {lab=fn}
N 3020 720 3110 720 {lab=vdda}
N 3400 0 3360 0 {lab=rstn}
N 3440 -30 3440 -60 {lab=vdda}
N 3440 30 3440 60 {lab=mb}
N 3440 0 3530 0 {lab=vdda}
N 3400 240 3360 240 {lab=rstn}
N 3440 210 3440 180 {lab=vdda}
N 3440 270 3440 300 {lab=qb}
N 3440 240 3530 240 {lab=vdda}
C {ipin.sym} -180 0 0 0 {name=p1 lab=d sim_pinnumber=1}
C {ipin.sym} -180 40 0 0 {name=p2 lab=clk sim_pinnumber=2}
C {ipin.sym} -180 80 0 0 {name=p3 lab=clkb sim_pinnumber=3}
C {ipin.sym} -180 120 0 0 {name=p8 lab=rstn sim_pinnumber=4}
C {opin.sym} -220 160 0 0 {name=p4 lab=q sim_pinnumber=5}
C {opin.sym} -220 200 0 0 {name=p5 lab=qb sim_pinnumber=6}
C {iopin.sym} -220 240 0 0 {name=p6 lab=vdda sim_pinnumber=7}
C {iopin.sym} -220 280 0 0 {name=p7 lab=vss sim_pinnumber=8}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 0 0 0 {name=Mt2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} 80 -60 0 1 {name=l2 lab=m}
C {lab_pin.sym} 80 60 0 1 {name=l3 lab=d}
C {lab_pin.sym} 170 0 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 240 0 0 {name=Mt1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 240 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 80 180 0 1 {name=l6 lab=d}
C {lab_pin.sym} 80 300 0 1 {name=l7 lab=m}
C {lab_pin.sym} 170 240 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=Mi2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 0 {name=l9 lab=m}
C {lab_pin.sym} 500 -60 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 500 60 0 1 {name=l11 lab=mb}
C {lab_pin.sym} 590 0 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 240 0 0 {name=Mi1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 240 0 0 {name=l13 lab=m}
C {lab_pin.sym} 500 180 0 1 {name=l14 lab=mb}
C {lab_pin.sym} 500 300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 590 240 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=Mf1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 0 0 0 {name=l17 lab=mb}
C {lab_pin.sym} 920 -60 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 920 60 0 1 {name=l19 lab=fp}
C {lab_pin.sym} 1010 0 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 240 0 0 {name=Mf2 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 240 0 0 {name=l21 lab=clk}
C {lab_pin.sym} 920 180 0 1 {name=l22 lab=fp}
C {lab_pin.sym} 920 300 0 1 {name=l23 lab=m}
C {lab_pin.sym} 1010 240 0 1 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 480 0 0 {name=Mf3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 480 0 0 {name=l25 lab=clkb}
C {lab_pin.sym} 920 420 0 1 {name=l26 lab=m}
C {lab_pin.sym} 920 540 0 1 {name=l27 lab=fn}
C {lab_pin.sym} 1010 480 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 720 0 0 {name=Mf4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 720 0 0 {name=l29 lab=mb}
C {lab_pin.sym} 920 660 0 1 {name=l30 lab=fn}
C {lab_pin.sym} 920 780 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1010 720 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 0 0 0 {name=Ms1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 0 0 0 {name=l33 lab=clkb}
C {lab_pin.sym} 1340 -60 0 1 {name=l34 lab=q}
C {lab_pin.sym} 1340 60 0 1 {name=l35 lab=s1}
C {lab_pin.sym} 1430 0 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 240 0 0 {name=Ms2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 240 0 0 {name=l37 lab=mb}
C {lab_pin.sym} 1340 180 0 1 {name=l38 lab=s1}
C {lab_pin.sym} 1340 300 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1430 240 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 0 0 0 {name=Mr1 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l41 lab=clkb}
C {lab_pin.sym} 1760 -60 0 1 {name=l42 lab=qb}
C {lab_pin.sym} 1760 60 0 1 {name=l43 lab=r1}
C {lab_pin.sym} 1850 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 240 0 0 {name=Mr2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 240 0 0 {name=l45 lab=m}
C {lab_pin.sym} 1760 180 0 1 {name=l46 lab=r1}
C {lab_pin.sym} 1760 300 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1850 240 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=Ma2 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 0 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 2180 -60 0 1 {name=l50 lab=vdda}
C {lab_pin.sym} 2180 60 0 1 {name=l51 lab=q}
C {lab_pin.sym} 2270 0 0 1 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 240 0 0 {name=Ma1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 240 0 0 {name=l53 lab=qb}
C {lab_pin.sym} 2180 180 0 1 {name=l54 lab=q}
C {lab_pin.sym} 2180 300 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2270 240 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 0 0 0 {name=Mb2 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 0 0 0 {name=l57 lab=q}
C {lab_pin.sym} 2600 -60 0 1 {name=l58 lab=vdda}
C {lab_pin.sym} 2600 60 0 1 {name=l59 lab=qb}
C {lab_pin.sym} 2690 0 0 1 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 240 0 0 {name=Mb1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 240 0 0 {name=l61 lab=q}
C {lab_pin.sym} 2600 180 0 1 {name=l62 lab=qb}
C {lab_pin.sym} 2600 300 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2690 240 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=Mk1 l=1u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 0 0 0 {name=lk0a lab=mb}
C {lab_pin.sym} 3020 -60 0 1 {name=lk0b lab=q}
C {lab_pin.sym} 3020 60 0 1 {name=lk0c lab=s1}
C {lab_pin.sym} 3110 0 0 1 {name=lk0d lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 240 0 0 {name=Mk2 l=1u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 240 0 0 {name=lk1a lab=m}
C {lab_pin.sym} 3020 180 0 1 {name=lk1b lab=qb}
C {lab_pin.sym} 3020 300 0 1 {name=lk1c lab=r1}
C {lab_pin.sym} 3110 240 0 1 {name=lk1d lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 480 0 0 {name=Mk3 l=1u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 480 0 0 {name=lk2a lab=mb}
C {lab_pin.sym} 3020 420 0 1 {name=lk2b lab=fp}
C {lab_pin.sym} 3020 540 0 1 {name=lk2c lab=vss}
C {lab_pin.sym} 3110 480 0 1 {name=lk2d lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 720 0 0 {name=Mk4 l=1u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 720 0 0 {name=lk3a lab=mb}
C {lab_pin.sym} 3020 660 0 1 {name=lk3b lab=vdda}
C {lab_pin.sym} 3020 780 0 1 {name=lk3c lab=fn}
C {lab_pin.sym} 3110 720 0 1 {name=lk3d lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 3420 0 0 0 {name=Mrm l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 0 0 0 {name=lk4a lab=rstn}
C {lab_pin.sym} 3440 -60 0 1 {name=lk4b lab=vdda}
C {lab_pin.sym} 3440 60 0 1 {name=lk4c lab=mb}
C {lab_pin.sym} 3530 0 0 1 {name=lk4d lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 3420 240 0 0 {name=Mrq l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 240 0 0 {name=lk5a lab=rstn}
C {lab_pin.sym} 3440 180 0 1 {name=lk5b lab=vdda}
C {lab_pin.sym} 3440 300 0 1 {name=lk5c lab=qb}
C {lab_pin.sym} 3530 240 0 1 {name=lk5d lab=vdda}
