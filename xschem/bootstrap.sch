v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped sampling switch: constant VGS, island latch set by coupling kicks} -700 -260 0 0 0.4 0.4 {}
T {cp, cn, gate, z and zb float together on vin in track (cp - cn = Vb) and sit on vdd and vss in hold; every device on them has its bulk in that island (PMOS wells on cp, NMOS in the isolated p-well on cn)} -700 -220 0 0 0.25 0.25 {}
C {ipin.sym} -700 -140 0 0 {name=p1 lab=vin}
C {opin.sym} -700 -100 0 0 {name=p2 lab=vout}
C {ipin.sym} -700 -60 0 0 {name=p3 lab=vinx}
C {ipin.sym} -700 -20 0 0 {name=p4 lab=smp}
C {iopin.sym} -700 20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -700 60 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vout}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {M0: Ron 133 ohm extracted at ss_hot, 1.1 V in (budget 150); any wider and Mdum leaks more in hold} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=Mdum l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=vinx}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=vout}
C {lab_pin.sym} -20 120 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {Mdum: matched to M0, so the other input's coupling cancels M0's in hold} 60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l9 lab=vin}
C {lab_pin.sym} 20 310 0 0 {name=l10 lab=cn}
C {lab_pin.sym} -20 280 0 0 {name=l11 lab=gate}
C {lab_pin.sym} 20 280 0 0 {name=l12 lab=cn}
T {M11: puts cn on vin in track; slow enough that the plate keeps up with the gate} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mb3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=cp}
C {lab_pin.sym} 20 430 0 0 {name=l14 lab=gate}
C {lab_pin.sym} -20 400 0 0 {name=l15 lab=z}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=cp}
T {Mb3: Cb onto the gate in track, gate up in about 1 ns} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=Mgc l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l17 lab=gate}
C {lab_pin.sym} 20 550 0 0 {name=l18 lab=cn}
C {lab_pin.sym} -20 520 0 0 {name=l19 lab=z}
C {lab_pin.sym} 20 520 0 0 {name=l20 lab=cn}
T {Mgc: gate onto cn at the sampling edge, so cp - gate never exceeds Vb; 4u holds the gate within 31 mV of vss when vin steps 1 V in hold (2u: 43 mV)} 60 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=Mpz l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 0 {name=l21 lab=cp}
C {lab_pin.sym} 20 710 0 0 {name=l22 lab=z}
C {lab_pin.sym} -20 680 0 0 {name=l23 lab=zb}
C {lab_pin.sym} 20 680 0 0 {name=l24 lab=cp}
T {Mpz: island latch, minimum so the kicks flip it} 60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mnz l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l25 lab=z}
C {lab_pin.sym} 20 830 0 0 {name=l26 lab=cn}
C {lab_pin.sym} -20 800 0 0 {name=l27 lab=zb}
C {lab_pin.sym} 20 800 0 0 {name=l28 lab=cn}
T {Mnz: island latch, 0.3u as Mpz, so the kicks flip it} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=Mpzb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l29 lab=cp}
C {lab_pin.sym} 20 950 0 0 {name=l30 lab=zb}
C {lab_pin.sym} -20 920 0 0 {name=l31 lab=z}
C {lab_pin.sym} 20 920 0 0 {name=l32 lab=cp}
T {Mpzb: island latch, 0.3u as Mpz} 60 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=Mnzb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l33 lab=zb}
C {lab_pin.sym} 20 1070 0 0 {name=l34 lab=cn}
C {lab_pin.sym} -20 1040 0 0 {name=l35 lab=z}
C {lab_pin.sym} 20 1040 0 0 {name=l36 lab=cn}
T {Mnzb: island latch, 0.3u as Mpz} 60 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mb1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l37 lab=cp}
C {lab_pin.sym} 920 30 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l39 lab=gate}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=cp}
T {Mb1: recharges Cb in hold; 2u fills Cb in the 36 ns from the supply ramp to the first track (0.3u/0.5u left 770 ohm at ss_cold)} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=Mb2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l41 lab=cn}
C {lab_pin.sym} 920 150 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 880 120 0 0 {name=l43 lab=smpb}
C {lab_pin.sym} 920 120 0 0 {name=l44 lab=vss}
T {Mb2: cn, and through Mgc the gate, to vss in hold within a few ns} 960 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 280 0 0 {name=Mi1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 250 0 0 {name=l45 lab=smpb}
C {lab_pin.sym} 920 310 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 880 280 0 0 {name=l47 lab=smp}
C {lab_pin.sym} 920 280 0 0 {name=l48 lab=vss}
T {Mi1n: smp inverter for the z kick and Mb2; 1u drives smpb's load: Cs, Cz, Mb2's gate and wiring, about 110 fF, in 0.2 ns (tt) to 0.45 ns (ss_cold)} 960 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=Mi1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 920 430 0 0 {name=l50 lab=smpb}
C {lab_pin.sym} 880 400 0 0 {name=l51 lab=smp}
C {lab_pin.sym} 920 400 0 0 {name=l52 lab=vdd}
T {Mi1p: smp inverter; 2u, twice Mi1n for the PMOS's lower mobility, for rise and fall of smpb alike} 960 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 400 0 0 {name=Cs model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l53 lab=smpb}
C {lab_pin.sym} 1700 430 0 0 {name=l54 lab=vss}
T {Cs: 31 fF on smpb, so edges coupled from smp and z stay within the rails} 1760 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 560 0 0 {name=Cb model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 900 530 0 0 {name=l55 lab=cp}
C {lab_pin.sym} 900 590 0 0 {name=l56 lab=cn}
T {Cb: 1.35 pF boot capacitor, Vb about 0.88 vdd after sharing with the gate, Czb, their wiring and the wells on cp} 960 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 680 0 0 {name=Cz model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 900 650 0 0 {name=l57 lab=smpb}
C {lab_pin.sym} 900 710 0 0 {name=l58 lab=z}
T {Cz: 55 fF kick against 12 fF of wiring and the gates of Mgc, Mb3 and the latch on z; the latch still flips with 21 fF more on each of z and zb at ff_hot} 960 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=Czb model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l59 lab=smp}
C {lab_pin.sym} 900 830 0 0 {name=l60 lab=zb}
T {Czb: 55 fF kick, opposite sign, so the island sees no net charge} 960 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 920 0 0 {name=Cn model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 900 890 0 0 {name=l61 lab=cn}
C {lab_pin.sym} 900 950 0 0 {name=l62 lab=vss}
T {Cn: 0.39 pF holds cn while the gate charges from Cb at track start} 960 900 0 0 0.2 0.2 {}
T {Isolated p-well: M11, Mgc, Mnz and Mnzb sit in a p-well on cn over deep n-well on cp (layout/bootstrap.tcl). No isolbox here: Magic extracts no device for the well and LVS refuses one, so its two junctions (cn to cp, cp to vss) are not simulated; both stay reverse biased, cp above cn by Vb} 900 1040 0 0 0.2 0.2 {}
