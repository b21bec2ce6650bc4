v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* driver.sch   switch gate driver, widths per bit
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp wn=@wn lpmos=@lpmos lnmos=@lnmos"
template="name=x1 wp=0.5u wn=1u lpmos=0.4u lnmos=0.45u"
}
V {}
S {}
E {}
T {driver   switch gate driver, sized per bit} -260 -200 0 0 0.6 0.6 {}
T {parameters wp=0.5u wn=1u lpmos=0.4u lnmos=0.45u} -260 -160 0 0 0.4 0.4 {}
T {weak pull-up, crossing low} 0 72 0 0 0.3 0.3 {layer=4}
T {pull-down, length sets lead} 0 312 0 0 0.3 0.3 {layer=4}
T {weak pull-up, crossing low} 420 72 0 0 0.3 0.3 {layer=4}
T {pull-down, length sets lead} 420 312 0 0 0.3 0.3 {layer=4}
N 40 0 0 0 {lab=in}
N 80 -30 80 -60 {lab=vdda}
N 80 30 80 60 {lab=gp}
N 80 0 170 0 {lab=vdda}
N 40 240 0 240 {lab=in}
N 80 210 80 180 {lab=gp}
N 80 270 80 300 {lab=vss}
N 80 240 170 240 {lab=vss}
N 460 0 420 0 {lab=gp}
N 500 -30 500 -60 {lab=vdda}
N 500 30 500 60 {lab=gn}
N 500 0 590 0 {lab=vdda}
N 460 240 420 240 {lab=gp}
N 500 210 500 180 {lab=gn}
N 500 270 500 300 {lab=vss}
N 500 240 590 240 {lab=vss}
C {ipin.sym} -180 0 0 0 {name=p1 lab=in sim_pinnumber=1}
C {opin.sym} -220 40 0 0 {name=p2 lab=gp sim_pinnumber=2}
C {opin.sym} -220 80 0 0 {name=p3 lab=gn sim_pinnumber=3}
C {iopin.sym} -220 120 0 0 {name=p4 lab=vdda sim_pinnumber=4}
C {iopin.sym} -220 160 0 0 {name=p5 lab=vss sim_pinnumber=5}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 0 0 0 {name=M2 l=\{lpmos\} w=\{wp\} ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 80 -60 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} 80 60 0 1 {name=l3 lab=gp}
C {lab_pin.sym} 170 0 0 1 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 240 0 0 {name=M1 l=\{lnmos\} w=\{wn\} ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 240 0 0 {name=l5 lab=in}
C {lab_pin.sym} 80 180 0 1 {name=l6 lab=gp}
C {lab_pin.sym} 80 300 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 170 240 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=M4 l=\{lpmos\} w=\{wp\} ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 0 {name=l9 lab=gp}
C {lab_pin.sym} 500 -60 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 500 60 0 1 {name=l11 lab=gn}
C {lab_pin.sym} 590 0 0 1 {name=l12 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 240 0 0 {name=M3 l=\{lnmos\} w=\{wn\} ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 240 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 500 180 0 1 {name=l14 lab=gn}
C {lab_pin.sym} 500 300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 590 240 0 1 {name=l16 lab=vss}
