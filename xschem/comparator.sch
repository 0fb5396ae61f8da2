v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with cross-coupled neutralization} -600 -120 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 80 0 0 {name=p3 lab=clk}
C {opin.sym} -600 120 0 0 {name=p4 lab=outp}
C {opin.sym} -600 160 0 0 {name=p5 lab=outn}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 240 0 0 {name=p7 lab=vss}
C {sa_latch.sym} 0 0 0 0 {name=xlatch}
C {lab_pin.sym} -80 10 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -80 30 0 0 {name=l2 lab=inn}
C {lab_pin.sym} -80 50 0 0 {name=l3 lab=clk}
C {lab_pin.sym} -80 70 0 0 {name=l4 lab=outp}
C {lab_pin.sym} -80 90 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -80 110 0 0 {name=l6 lab=dip}
C {lab_pin.sym} -80 130 0 0 {name=l7 lab=din}
C {lab_pin.sym} -80 150 0 0 {name=l8 lab=cs}
C {lab_pin.sym} -80 170 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -80 190 0 0 {name=l10 lab=vss}
T {sa_latch: the bare latch, M1 to M11 and Meq; this cell adds MN1 and MN2 only} 80 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MN1 l=0.4u w=6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l15 lab=din}
C {lab_pin.sym} 20 450 0 0 {name=l16 lab=din}
C {lab_pin.sym} -20 420 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 20 420 0 0 {name=l18 lab=vss}
T {MN1: 8 x 0.75u/0.4u, 3/8 of M1: sized for the worst of 1 and 10 mV of both signs, worst peak 0.276 mV at tt and 0.316 mV at ff_hot against 0.383 and 0.551 mV at 8 x 1u (comparator_peak deck, schematic comparator, vcm 0.6 V, 2026-12-26); 0.7x gave 1 percent less, with less margin at 1 mV} 80 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MN2 l=0.4u w=6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l19 lab=dip}
C {lab_pin.sym} 20 570 0 0 {name=l20 lab=dip}
C {lab_pin.sym} -20 540 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 20 540 0 0 {name=l22 lab=vss}
T {MN2: as MN1} 80 520 0 0 0.2 0.2 {}
