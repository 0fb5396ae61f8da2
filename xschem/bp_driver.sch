v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bottom-plate driver: inverter from vref, sized per bit by wn, wp, ng} -300 -120 0 0 0.3 0.3 {}
T {MP: well on vref; off when in = vdd (gate above source)} 60 -50 0 0 0.2 0.2 {}
T {MN: gate swings to vdd, so the pull-down is the stronger side} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=wp ng=ng m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vref}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vref}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN l=0.13u w=wn ng=ng m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 40 0 0 {name=p2 lab=out}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vref}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {code_shown.sym} -300 200 0 0 {name=params only_toplevel=false value=".param wn=0.3u wp=0.6u ng=1"}
