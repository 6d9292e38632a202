v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {active_inductor.sch    Feedback-resistor active inductor, one side} 0 -1000 0 0 0.4 0.4 {}
T {X looks inductive: M1 (common source) and M2 (common drain) form the gyrator,
Rf through Cc to Z raises L and Q by about (1 + Rf G_Y C_Z / C_Y).
No DC flows in Rf, so the supply current does not depend on the code.} 0 -950 0 0 0.25 0.25 {}
C {iopin.sym} 20 -820 0 0 {name=p1 lab=vdd}
C {iopin.sym} 20 -790 0 0 {name=p2 lab=vss}
C {iopin.sym} 20 -760 0 0 {name=p3 lab=x}
C {opin.sym} 120 -760 0 0 {name=p25 lab=y}
C {ipin.sym} 20 -730 0 0 {name=p4 lab=vz}
C {ipin.sym} 20 -700 0 0 {name=p5 lab=vpy}
C {ipin.sym} 20 -670 0 0 {name=p6 lab=vbn}
C {ipin.sym} 20 -640 0 0 {name=p7 lab=enb}
C {ipin.sym} 20 -610 0 0 {name=p8 lab=os}
C {ipin.sym} 20 -580 0 0 {name=p9 lab=osb}
C {ipin.sym} 20 -550 0 0 {name=p10 lab=t0}
C {ipin.sym} 20 -520 0 0 {name=p11 lab=t1}
C {ipin.sym} 20 -490 0 0 {name=p12 lab=t2}
C {ipin.sym} 20 -460 0 0 {name=p13 lab=t3}
C {ipin.sym} 20 -430 0 0 {name=p14 lab=t4}
C {ipin.sym} 20 -400 0 0 {name=p15 lab=t5}
C {ipin.sym} 20 -370 0 0 {name=p16 lab=t6}
C {ipin.sym} 20 -340 0 0 {name=p17 lab=t7}
C {ipin.sym} 20 -310 0 0 {name=p18 lab=t8}
C {ipin.sym} 20 -280 0 0 {name=p19 lab=t9}
C {ipin.sym} 20 -250 0 0 {name=p20 lab=t10}
C {ipin.sym} 20 -220 0 0 {name=p21 lab=t11}
C {ipin.sym} 20 -190 0 0 {name=p22 lab=t12}
C {ipin.sym} 20 -160 0 0 {name=p23 lab=t13}
C {ipin.sym} 20 -130 0 0 {name=p24 lab=t14}

T {R_L header, off when disabled} 260 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -780 0 0 {name=MH l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -810 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -780 0 0 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 -780 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -750 0 0 {name=l4 sig_type=std_logic lab=hdr}
T {R_L ~2.9 k, ~120 uA, sets Y near 0.84 V} 360 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -680 0 0 {name=RL w=2e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -710 0 0 {name=l5 sig_type=std_logic lab=hdr}
C {lab_pin.sym} 320 -650 0 0 {name=l6 sig_type=std_logic lab=y}

T {M1 PMOS source, about 10 units
its gate vpy comes from the section's Y loop,
so Y sits on its replica and R_L takes the rest} 460 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -780 0 0 {name=MP l=0.5u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -810 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -780 0 0 {name=l8 sig_type=std_logic lab=vpy}
C {lab_pin.sym} 520 -780 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -750 0 0 {name=l10 sig_type=std_logic lab=y}

T {C_Y 19 fF, with M2's gate and MP's drain sets the gyrator's L} 660 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -680 0 0 {name=CY model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -710 0 0 {name=l11 sig_type=std_logic lab=y}
C {lab_pin.sym} 700 -650 0 0 {name=l12 sig_type=std_logic lab=vss}

T {M1 common source, ~280 uA, gm ~3.3 mS} 260 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -500 0 0 {name=M1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 0 {name=l13 sig_type=std_logic lab=y}
C {lab_pin.sym} 280 -500 0 0 {name=l14 sig_type=std_logic lab=z}
C {lab_pin.sym} 320 -500 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -470 0 0 {name=l16 sig_type=std_logic lab=vss}

T {M2 common drain, ~40 uA, X ~0.32 V
L = 0.5 um so its copies in the loop match it
small current: its source conductance is the main tank loss} 460 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -500 0 0 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -500 0 0 {name=l18 sig_type=std_logic lab=y}
C {lab_pin.sym} 520 -500 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -470 0 0 {name=l20 sig_type=std_logic lab=x}

T {M2 sink, 4 units, 80 uA} 660 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -380 0 0 {name=MS l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -410 0 0 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 680 -380 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 -380 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -350 0 0 {name=l24 sig_type=std_logic lab=vss}

T {Cc 2 pF, well above C_Z so Rf reaches Z} 260 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=CC model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l25 sig_type=std_logic lab=r}
C {lab_pin.sym} 300 -270 0 0 {name=l26 sig_type=std_logic lab=z}
T {C_Z 120 fF, sets the Rf tuning slope} 360 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=CZ model=cap_cmim w=8.94e-6 l=8.94e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l27 sig_type=std_logic lab=z}
C {lab_pin.sym} 400 -170 0 0 {name=l28 sig_type=std_logic lab=vss}
T {Z bias ~100 k, Z ~0.55 V} 460 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 -200 0 0 {name=RZ w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -230 0 0 {name=l29 sig_type=std_logic lab=vz}
C {lab_pin.sym} 520 -170 0 0 {name=l30 sig_type=std_logic lab=z}
T {Hold switch: ties Z to vz while os is high, so Z settles
through a low impedance at wake-up and rests at 0 V when disabled.
Kept small: a wider switch injects enough charge at release
to double the wake time} 620 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -160 0 0 {name=MTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -190 0 0 {name=l31 sig_type=std_logic lab=vz}
C {lab_pin.sym} 640 -160 0 0 {name=l32 sig_type=std_logic lab=os}
C {lab_pin.sym} 680 -160 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -130 0 0 {name=l34 sig_type=std_logic lab=z}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 0 {name=MTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 0 {name=l35 sig_type=std_logic lab=vz}
C {lab_pin.sym} 780 -160 0 0 {name=l36 sig_type=std_logic lab=osb}
C {lab_pin.sym} 820 -160 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -130 0 0 {name=l38 sig_type=std_logic lab=z}

T {Rf ladder: X, R0, fifteen geometric rppd segments, Cc, Z.
Each segment is shorted by its own switch; code c shorts A0 to A(c-1).
Lengths set for equal 3.2% frequency steps, switch resistance included.
The switches sit at the DC level of X, so they see a full gate drive.} 1000 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1000 -860 0 0 {name=R0 w=1e-6 l=0.873e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -890 0 0 {name=l40 sig_type=std_logic lab=x}
C {lab_pin.sym} 1000 -830 0 0 {name=l41 sig_type=std_logic lab=n0}
C {sg13g2_pr/rppd.sym} 1100 -860 0 0 {name=A14 w=1e-6 l=0.820e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -890 0 0 {name=l42 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1100 -830 0 0 {name=l43 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -860 0 0 {name=S14 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -890 0 0 {name=l44 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1160 -860 0 0 {name=l45 sig_type=std_logic lab=t14}
C {lab_pin.sym} 1200 -860 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -830 0 0 {name=l47 sig_type=std_logic lab=n1}
C {sg13g2_pr/rppd.sym} 1300 -860 0 0 {name=A13 w=1e-6 l=0.886e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -890 0 0 {name=l48 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1300 -830 0 0 {name=l49 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -860 0 0 {name=S13 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -890 0 0 {name=l50 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1360 -860 0 0 {name=l51 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1400 -860 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -830 0 0 {name=l53 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 1500 -860 0 0 {name=A12 w=1e-6 l=0.970e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -890 0 0 {name=l54 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1500 -830 0 0 {name=l55 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -860 0 0 {name=S12 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -890 0 0 {name=l56 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1560 -860 0 0 {name=l57 sig_type=std_logic lab=t12}
C {lab_pin.sym} 1600 -860 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -830 0 0 {name=l59 sig_type=std_logic lab=n3}
C {sg13g2_pr/rppd.sym} 1700 -860 0 0 {name=A11 w=1e-6 l=1.067e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -890 0 0 {name=l60 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1700 -830 0 0 {name=l61 sig_type=std_logic lab=n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -860 0 0 {name=S11 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -890 0 0 {name=l62 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1760 -860 0 0 {name=l63 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1800 -860 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 -830 0 0 {name=l65 sig_type=std_logic lab=n4}
C {sg13g2_pr/rppd.sym} 1900 -860 0 0 {name=A10 w=1e-6 l=1.176e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -890 0 0 {name=l66 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1900 -830 0 0 {name=l67 sig_type=std_logic lab=n5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -860 0 0 {name=S10 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -890 0 0 {name=l68 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1960 -860 0 0 {name=l69 sig_type=std_logic lab=t10}
C {lab_pin.sym} 2000 -860 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -830 0 0 {name=l71 sig_type=std_logic lab=n5}
C {sg13g2_pr/rppd.sym} 1100 -660 0 0 {name=A9 w=1e-6 l=1.297e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -690 0 0 {name=l72 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1100 -630 0 0 {name=l73 sig_type=std_logic lab=n6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -660 0 0 {name=S9 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -690 0 0 {name=l74 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1160 -660 0 0 {name=l75 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1200 -660 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -630 0 0 {name=l77 sig_type=std_logic lab=n6}
C {sg13g2_pr/rppd.sym} 1300 -660 0 0 {name=A8 w=1e-6 l=1.430e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -690 0 0 {name=l78 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1300 -630 0 0 {name=l79 sig_type=std_logic lab=n7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -660 0 0 {name=S8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -690 0 0 {name=l80 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1360 -660 0 0 {name=l81 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1400 -660 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -630 0 0 {name=l83 sig_type=std_logic lab=n7}
C {sg13g2_pr/rppd.sym} 1500 -660 0 0 {name=A7 w=1e-6 l=1.574e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -690 0 0 {name=l84 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1500 -630 0 0 {name=l85 sig_type=std_logic lab=n8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -660 0 0 {name=S7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -690 0 0 {name=l86 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1560 -660 0 0 {name=l87 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1600 -660 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -630 0 0 {name=l89 sig_type=std_logic lab=n8}
C {sg13g2_pr/rppd.sym} 1700 -660 0 0 {name=A6 w=1e-6 l=1.733e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -690 0 0 {name=l90 sig_type=std_logic lab=n8}
C {lab_pin.sym} 1700 -630 0 0 {name=l91 sig_type=std_logic lab=n9}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -660 0 0 {name=S6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -690 0 0 {name=l92 sig_type=std_logic lab=n8}
C {lab_pin.sym} 1760 -660 0 0 {name=l93 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1800 -660 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 -630 0 0 {name=l95 sig_type=std_logic lab=n9}
C {sg13g2_pr/rppd.sym} 1900 -660 0 0 {name=A5 w=1e-6 l=1.907e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -690 0 0 {name=l96 sig_type=std_logic lab=n9}
C {lab_pin.sym} 1900 -630 0 0 {name=l97 sig_type=std_logic lab=n10}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -660 0 0 {name=S5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -690 0 0 {name=l98 sig_type=std_logic lab=n9}
C {lab_pin.sym} 1960 -660 0 0 {name=l99 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2000 -660 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -630 0 0 {name=l101 sig_type=std_logic lab=n10}
C {sg13g2_pr/rppd.sym} 1100 -460 0 0 {name=A4 w=1e-6 l=2.098e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -490 0 0 {name=l102 sig_type=std_logic lab=n10}
C {lab_pin.sym} 1100 -430 0 0 {name=l103 sig_type=std_logic lab=n11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -460 0 0 {name=S4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -490 0 0 {name=l104 sig_type=std_logic lab=n10}
C {lab_pin.sym} 1160 -460 0 0 {name=l105 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1200 -460 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -430 0 0 {name=l107 sig_type=std_logic lab=n11}
C {sg13g2_pr/rppd.sym} 1300 -460 0 0 {name=A3 w=1e-6 l=2.310e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -490 0 0 {name=l108 sig_type=std_logic lab=n11}
C {lab_pin.sym} 1300 -430 0 0 {name=l109 sig_type=std_logic lab=n12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -460 0 0 {name=S3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -490 0 0 {name=l110 sig_type=std_logic lab=n11}
C {lab_pin.sym} 1360 -460 0 0 {name=l111 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1400 -460 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -430 0 0 {name=l113 sig_type=std_logic lab=n12}
C {sg13g2_pr/rppd.sym} 1500 -460 0 0 {name=A2 w=1e-6 l=2.544e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -490 0 0 {name=l114 sig_type=std_logic lab=n12}
C {lab_pin.sym} 1500 -430 0 0 {name=l115 sig_type=std_logic lab=n13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -460 0 0 {name=S2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -490 0 0 {name=l116 sig_type=std_logic lab=n12}
C {lab_pin.sym} 1560 -460 0 0 {name=l117 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1600 -460 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -430 0 0 {name=l119 sig_type=std_logic lab=n13}
C {sg13g2_pr/rppd.sym} 1700 -460 0 0 {name=A1 w=1e-6 l=2.810e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -490 0 0 {name=l120 sig_type=std_logic lab=n13}
C {lab_pin.sym} 1700 -430 0 0 {name=l121 sig_type=std_logic lab=n14}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -460 0 0 {name=S1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -490 0 0 {name=l122 sig_type=std_logic lab=n13}
C {lab_pin.sym} 1760 -460 0 0 {name=l123 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1800 -460 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 -430 0 0 {name=l125 sig_type=std_logic lab=n14}
C {sg13g2_pr/rppd.sym} 1900 -460 0 0 {name=A0 w=1e-6 l=3.116e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -490 0 0 {name=l126 sig_type=std_logic lab=n14}
C {lab_pin.sym} 1900 -430 0 0 {name=l127 sig_type=std_logic lab=r}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -460 0 0 {name=S0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -490 0 0 {name=l128 sig_type=std_logic lab=n14}
C {lab_pin.sym} 1960 -460 0 0 {name=l129 sig_type=std_logic lab=t0}
C {lab_pin.sym} 2000 -460 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -430 0 0 {name=l131 sig_type=std_logic lab=r}
