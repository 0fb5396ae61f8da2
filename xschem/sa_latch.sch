v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} -600 -120 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 80 0 0 {name=p3 lab=clk}
C {opin.sym} -600 120 0 0 {name=p4 lab=outp}
C {opin.sym} -600 160 0 0 {name=p5 lab=outn}
C {iopin.sym} -600 200 0 0 {name=p6 lab=dip}
C {iopin.sym} -600 240 0 0 {name=p7 lab=din}
C {iopin.sym} -600 280 0 0 {name=p8 lab=cs}
C {iopin.sym} -600 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.4u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dip}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=cs}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {M1: 16 x 1u/0.4u: its threshold mismatch, 3.9 mV um over the root of 6.4 um2 a side, is most of the offset (2.2 mV for the pair); offset sigma 3.07 mV over the 10 samples of offset_sigma (limit 2.5, open) and noise 0.221 mV at tt (limit 0.5), comparator, switches and arrays extracted, CI run of commit 066d990. Not longer: at 16 x 0.75u by 0.75u the offset met its row but the pair integrated less before the latch took over, and the noise rose to 0.43 mV (offset_sigma attempt 1). Not shorter: at 0.3u the offset sigma rose to 3.06 mV over the same 10 samples (signoff sim of 2026-12-25)} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2 l=0.4u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=din}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=cs}
C {lab_pin.sym} -20 120 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {M2: as M1} 80 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M3 l=0.2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 20 270 0 0 {name=l10 lab=dip}
C {lab_pin.sym} -20 240 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 20 240 0 0 {name=l12 lab=vss}
T {M3: 4u/0.2u, its 4.4 mV sigma divided by the integration gain A0 (3.8 at tt)} 80 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M4 l=0.2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 20 390 0 0 {name=l14 lab=din}
C {lab_pin.sym} -20 360 0 0 {name=l15 lab=outn}
C {lab_pin.sym} 20 360 0 0 {name=l16 lab=vss}
T {M4: as M3} 80 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M5 l=0.15u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 510 0 0 {name=l18 lab=outn}
C {lab_pin.sym} -20 480 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 20 480 0 0 {name=l20 lab=vdd}
T {M5: 4u/0.15u, t_dec 0.765 ns at 1 mV, ss_cold (limit 5 ns)} 80 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M6 l=0.15u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l22 lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 20 600 0 0 {name=l24 lab=vdd}
T {M6: as M5} 80 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 750 0 0 {name=l26 lab=outp}
C {lab_pin.sym} -20 720 0 0 {name=l27 lab=clk}
C {lab_pin.sym} 20 720 0 0 {name=l28 lab=vdd}
T {M7: 1u, outp at vdd within 1 ns of reset} 80 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 870 0 0 {name=l30 lab=outn}
C {lab_pin.sym} -20 840 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 20 840 0 0 {name=l32 lab=vdd}
T {M8: as M7} 80 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 990 0 0 {name=l34 lab=dip}
C {lab_pin.sym} -20 960 0 0 {name=l35 lab=clk}
C {lab_pin.sym} 20 960 0 0 {name=l36 lab=vdd}
T {M9: 1u, dip at vdd within 1 ns of reset} 80 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 20 1110 0 0 {name=l38 lab=din}
C {lab_pin.sym} -20 1080 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 20 1080 0 0 {name=l40 lab=vdd}
T {M10: as M9} 80 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mtail l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l41 lab=cs}
C {lab_pin.sym} 20 1230 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 20 1200 0 0 {name=l44 lab=vss}
T {Mtail: 4u, cs low 0.3 ns after clk rises} 80 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1470 0 0 {name=l68 lab=cs}
C {lab_pin.sym} -20 1440 0 0 {name=l69 lab=clk}
C {lab_pin.sym} 20 1440 0 0 {name=l70 lab=vdd}
T {M11: 1u, cs at vdd each reset: no memory of the last decision} 80 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=Meq l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 20 1350 0 0 {name=l64 lab=outp}
C {lab_pin.sym} -20 1320 0 0 {name=l65 lab=clk}
C {lab_pin.sym} 20 1320 0 0 {name=l66 lab=vdd}
T {Meq: 1u, joins outp and outn in reset, so the rising side's charge is shared: at ff_hot the high side overshoots vdd by 5 mV in reset, 112 mV without it} 80 1300 0 0 0.2 0.2 {}
