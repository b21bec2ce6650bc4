v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* driver.sch   switch gate driver, one phase
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp wn=@wn lpmos=@lpmos lnmos=@lnmos wo=@wo wr=@wr ws=@ws lslow=@lslow"
template="name=x1 wp=1u wn=1u lpmos=0.4u lnmos=0.45u wo=2u wr=0.5u ws=2u lslow=1u"
}
V {}
S {}
E {}
T {driver   switch gate driver, one phase} -260 -200 0 0 0.6 0.6 {}
T {parameters wp=1u wn=1u lpmos=0.4u lnmos=0.45u wo=2u wr=0.5u ws=2u lslow=1u} -260 -160 0 0 0.4 0.4 {}
T {first stage, length sets lead} 0 72 0 0 0.3 0.3 {layer=4}
T {first stage, length sets lead} 0 312 0 0 0.3 0.3 {layer=4}
T {weak pull-up, crossing low} 420 72 0 0 0.3 0.3 {layer=4}
T {fast pull-down turns switch on} 420 312 0 0 0.3 0.3 {layer=4}
T {strong pull-up, off at once} 840 72 0 0 0.3 0.3 {layer=4}
T {strong pull-up, on late} 840 312 0 0 0.3 0.3 {layer=4}
T {replica P, releases fast} 1260 72 0 0 0.3 0.3 {layer=4}
T {slow replica N delays pull-up} 1260 312 0 0 0.3 0.3 {layer=4}
T {holds ps at the rail} 1680 72 0 0 0.3 0.3 {layer=4}
N 40 0 0 0 {lab=in}
N 80 -30 80 -60 {lab=vdda}
N 80 30 80 60 {lab=a}
N 80 0 170 0 {lab=vdda}
N 40 240 0 240 {lab=in}
N 80 210 80 180 {lab=a}
N 80 270 80 300 {lab=vss}
N 80 240 170 240 {lab=vss}
N 460 0 420 0 {lab=a}
N 500 -30 500 -60 {lab=vdda}
N 500 30 500 60 {lab=out}
N 500 0 590 0 {lab=vdda}
N 460 240 420 240 {lab=a}
N 500 210 500 180 {lab=out}
N 500 270 500 300 {lab=vss}
N 500 240 590 240 {lab=vss}
N 880 0 840 0 {lab=a}
N 920 -30 920 -60 {lab=vdda}
N 920 30 920 60 {lab=ps}
N 920 0 1010 0 {lab=vdda}
N 880 240 840 240 {lab=fb}
N 920 210 920 180 {lab=ps}
N 920 270 920 300 {lab=out}
N 920 240 1010 240 {lab=vdda}
N 1300 0 1260 0 {lab=in}
N 1340 -30 1340 -60 {lab=vdda}
N 1340 30 1340 60 {lab=fb}
N 1340 0 1430 0 {lab=vdda}
N 1300 240 1260 240 {lab=in}
N 1340 210 1340 180 {lab=fb}
N 1340 270 1340 300 {lab=vss}
N 1340 240 1430 240 {lab=vss}
N 1720 0 1680 0 {lab=vss}
N 1760 -30 1760 -60 {lab=vdda}
N 1760 30 1760 60 {lab=ps}
N 1760 0 1850 0 {lab=vdda}
C {ipin.sym} -180 0 0 0 {name=p1 lab=in sim_pinnumber=1}
C {opin.sym} -220 40 0 0 {name=p2 lab=out sim_pinnumber=2}
C {iopin.sym} -220 80 0 0 {name=p3 lab=vdda sim_pinnumber=3}
C {iopin.sym} -220 120 0 0 {name=p4 lab=vss sim_pinnumber=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 0 0 0 {name=M2 l=\{lpmos\} w=\{wp\} ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 80 -60 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 80 60 0 1 {name=l3 lab=a}
C {lab_pin.sym} 170 0 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 240 0 0 {name=M1 l=\{lnmos\} w=\{wn\} ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 240 0 0 {name=l5 lab=in}
C {lab_pin.sym} 80 180 0 1 {name=l6 lab=a}
C {lab_pin.sym} 80 300 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 170 240 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=M4 l=0.4u w=\{wr\} ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 0 {name=l9 lab=a}
C {lab_pin.sym} 500 -60 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 500 60 0 1 {name=l11 lab=out}
C {lab_pin.sym} 590 0 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 240 0 0 {name=M3 l=0.45u w=\{wo\} ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 240 0 0 {name=l13 lab=a}
C {lab_pin.sym} 500 180 0 1 {name=l14 lab=out}
C {lab_pin.sym} 500 300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 590 240 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M6 l=0.4u w=\{ws\} ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 0 0 0 {name=l17 lab=a}
C {lab_pin.sym} 920 -60 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 920 60 0 1 {name=l19 lab=ps}
C {lab_pin.sym} 1010 0 0 1 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 240 0 0 {name=M5 l=0.4u w=\{ws\} ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 240 0 0 {name=l21 lab=fb}
C {lab_pin.sym} 920 180 0 1 {name=l22 lab=ps}
C {lab_pin.sym} 920 300 0 1 {name=l23 lab=out}
C {lab_pin.sym} 1010 240 0 1 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 0 0 0 {name=M8 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 0 0 0 {name=l25 lab=in}
C {lab_pin.sym} 1340 -60 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 1340 60 0 1 {name=l27 lab=fb}
C {lab_pin.sym} 1430 0 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 240 0 0 {name=M7 l=\{lslow\} w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 240 0 0 {name=l29 lab=in}
C {lab_pin.sym} 1340 180 0 1 {name=l30 lab=fb}
C {lab_pin.sym} 1340 300 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1430 240 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 0 0 0 {name=M9 l=1u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=lk0a lab=vss}
C {lab_pin.sym} 1760 -60 0 1 {name=lk0b lab=vdda}
C {lab_pin.sym} 1760 60 0 1 {name=lk0c lab=ps}
C {lab_pin.sym} 1850 0 0 1 {name=lk0d lab=vdda}
