v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {active_inductor.sch    Feedback-resistor active inductor, one side} 0 -1400 0 0 0.4 0.4 {}
T {X looks inductive: M1 (common source) and M2 (common drain) form the gyrator,
Rf through Cc to Z raises L and Q by about (1 + Rf G_Y C_Z / C_Y).
No DC flows in Rf, so the supply current does not depend on the code.} 0 -1350 0 0 0.25 0.25 {}
C {iopin.sym} 20 -1220 0 0 {name=p1 lab=vdd}
C {iopin.sym} 20 -1190 0 0 {name=p2 lab=vss}
C {iopin.sym} 20 -1160 0 0 {name=p3 lab=x}
C {opin.sym} 20 -1130 0 0 {name=p25 lab=y}
C {ipin.sym} 20 -1100 0 0 {name=p4 lab=vz}
C {ipin.sym} 20 -1070 0 0 {name=p5 lab=vpy}
C {ipin.sym} 20 -1040 0 0 {name=p6 lab=vbn}
C {ipin.sym} 20 -1010 0 0 {name=p7 lab=enb}
C {ipin.sym} 20 -980 0 0 {name=p8 lab=os}
C {ipin.sym} 20 -950 0 0 {name=p9 lab=osb}
C {ipin.sym} 20 -920 0 0 {name=p10 lab=t0}
C {ipin.sym} 20 -890 0 0 {name=p11 lab=t1}
C {ipin.sym} 20 -860 0 0 {name=p12 lab=t2}
C {ipin.sym} 20 -830 0 0 {name=p13 lab=t3}
C {ipin.sym} 20 -800 0 0 {name=p14 lab=t4}
C {ipin.sym} 20 -770 0 0 {name=p15 lab=t5}
C {ipin.sym} 20 -740 0 0 {name=p16 lab=t6}
C {ipin.sym} 20 -710 0 0 {name=p17 lab=t7}
C {ipin.sym} 20 -680 0 0 {name=p18 lab=t8}
C {ipin.sym} 20 -650 0 0 {name=p19 lab=t9}
C {ipin.sym} 20 -620 0 0 {name=p20 lab=t10}
C {ipin.sym} 20 -590 0 0 {name=p21 lab=t11}
C {ipin.sym} 20 -560 0 0 {name=p22 lab=t12}
C {ipin.sym} 20 -530 0 0 {name=p23 lab=t13}
C {ipin.sym} 20 -500 0 0 {name=p24 lab=t14}

T {R_L header, off when disabled} 340 -1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1000 0 0 {name=MH l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1030 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -1000 0 0 {name=l2 sig_type=std_logic lab=enb}
N 320 -1000 320 -1030 {lab=vdd}
N 320 -970 320 -930 {lab=hdr}
C {lab_wire.sym} 320 -950 0 0 {name=l3 sig_type=std_logic lab=hdr}
T {R_L ~3.6 k sets G_Y, 27.5 um for slow-corner Q} 340 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -900 0 0 {name=RL w=2e-6 l=27.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}

T {M1 PMOS source, about 10 units, gate vpy
from the section's Y loop, so Y sits on its
replica and R_L takes the rest} 520 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -1000 0 0 {name=MP l=0.5u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -1030 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -1000 0 0 {name=l5 sig_type=std_logic lab=vpy}
N 500 -1000 500 -1030 {lab=vdd}

N 320 -870 320 -820 {lab=y}
N 320 -820 320 -750 {lab=y}
N 320 -820 420 -820 {lab=y}
N 420 -820 500 -820 {lab=y}
N 500 -970 500 -820 {lab=y}
N 500 -820 560 -820 {lab=y}
N 560 -820 620 -820 {lab=y}
N 560 -820 560 -860 {lab=y}
C {lab_pin.sym} 560 -860 0 0 {name=l6 sig_type=std_logic lab=y}
N 620 -820 660 -820 {lab=y}
N 660 -820 660 -720 {lab=y}
N 660 -720 680 -720 {lab=y}
T {C_Y 6 fF, small beside M2's gate and
MP's drain sets the gyrator's L} 640 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 -790 0 0 {name=CY model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 -760 0 0 {name=l7 sig_type=std_logic lab=vss}

T {M1 common source, ~350 uA, 26u for gm1,
which sets the top of the tuning range;
Z from the vz replica of one finger} 120 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -720 0 0 {name=M1 l=0.13u w=26u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -690 0 0 {name=l8 sig_type=std_logic lab=vss}
N 320 -720 320 -690 {lab=vss}
T {Y pull-down while disabled,
so M2 and its sink stay off} 440 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -720 0 0 {name=MYD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -820 420 -750 {lab=y}
C {lab_pin.sym} 380 -720 0 0 {name=l75 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 -690 0 0 {name=l99 sig_type=std_logic lab=vss}
N 420 -720 420 -690 {lab=vss}

T {M2 common drain, ~40 uA, X ~0.32 V
L = 0.5 um so its copies in the loop match it;
small current, its source is the main tank loss} 760 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -720 0 0 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -750 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -720 0 0 {name=l10 sig_type=std_logic lab=vss}
N 720 -690 720 -600 {lab=x}
N 720 -600 720 -570 {lab=x}
N 720 -600 660 -600 {lab=x}
C {lab_pin.sym} 660 -600 0 0 {name=l11 sig_type=std_logic lab=x}
T {M2 sink, 4 units} 760 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -540 0 0 {name=MS l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -540 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 -510 0 0 {name=l13 sig_type=std_logic lab=vss}
N 720 -540 720 -510 {lab=vss}

T {Rf ladder: X, R0, fifteen rppd segments, Cc, Z. Each segment is shorted by its own switch;
code c shorts A0 to A(c-1). Lengths set by simulation of the filter for steps of at most 3.7 %, switches included;
A13 is short so that slow_cold lands on code 13, where its gain is highest.
The switches sit at the DC level of X, so they see a full gate drive.} 880 -700 0 0 0.25 0.25 {}
N 720 -600 900 -600 {lab=x}
N 900 -600 900 -570 {lab=x}
C {sg13g2_pr/rppd.sym} 900 -540 0 0 {name=R0 w=1e-6 l=1.235e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 900 -510 940 -510 {lab=n0}
N 940 -510 940 -570 {lab=n0}
N 940 -570 1000 -570 {lab=n0}

C {sg13g2_pr/rppd.sym} 1000 -540 0 0 {name=A14 w=1e-6 l=0.835e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -540 0 0 {name=S14 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -540 0 0 {name=l20 sig_type=std_logic lab=t14}
C {lab_pin.sym} 1080 -540 0 0 {name=l21 sig_type=std_logic lab=vss}
N 1000 -570 1080 -570 {lab=n0}
N 1000 -510 1080 -510 {lab=n1}
N 1080 -510 1120 -510 {lab=n1}
N 1120 -510 1120 -570 {lab=n1}
N 1120 -570 1160 -570 {lab=n1}

C {sg13g2_pr/rppd.sym} 1160 -540 0 0 {name=A13 w=1e-6 l=0.800e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -540 0 0 {name=S13 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -540 0 0 {name=l22 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1240 -540 0 0 {name=l23 sig_type=std_logic lab=vss}
N 1160 -570 1240 -570 {lab=n1}
N 1160 -510 1240 -510 {lab=n2}
N 1240 -510 1280 -510 {lab=n2}
N 1280 -510 1280 -570 {lab=n2}
N 1280 -570 1320 -570 {lab=n2}

C {sg13g2_pr/rppd.sym} 1320 -540 0 0 {name=A12 w=1e-6 l=1.200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -540 0 0 {name=S12 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -540 0 0 {name=l24 sig_type=std_logic lab=t12}
C {lab_pin.sym} 1400 -540 0 0 {name=l25 sig_type=std_logic lab=vss}
N 1320 -570 1400 -570 {lab=n2}
N 1320 -510 1400 -510 {lab=n3}
N 1400 -510 1440 -510 {lab=n3}
N 1440 -510 1440 -570 {lab=n3}
N 1440 -570 1480 -570 {lab=n3}

C {sg13g2_pr/rppd.sym} 1480 -540 0 0 {name=A11 w=1e-6 l=1.370e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -540 0 0 {name=S11 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -540 0 0 {name=l26 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1560 -540 0 0 {name=l27 sig_type=std_logic lab=vss}
N 1480 -570 1560 -570 {lab=n3}
N 1480 -510 1560 -510 {lab=n4}
N 1560 -510 1600 -510 {lab=n4}
N 1600 -510 1600 -570 {lab=n4}
N 1600 -570 1640 -570 {lab=n4}

C {sg13g2_pr/rppd.sym} 1640 -540 0 0 {name=A10 w=1e-6 l=1.515e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -540 0 0 {name=S10 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -540 0 0 {name=l28 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1720 -540 0 0 {name=l29 sig_type=std_logic lab=vss}
N 1640 -570 1720 -570 {lab=n4}
N 1640 -510 1720 -510 {lab=n5}
N 1720 -510 1760 -510 {lab=n5}
N 1760 -510 1760 -570 {lab=n5}
N 1760 -570 1800 -570 {lab=n5}

C {sg13g2_pr/rppd.sym} 1800 -540 0 0 {name=A9 w=1e-6 l=1.675e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -540 0 0 {name=S9 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -540 0 0 {name=l30 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1880 -540 0 0 {name=l31 sig_type=std_logic lab=vss}
N 1800 -570 1880 -570 {lab=n5}
N 1800 -510 1880 -510 {lab=n6}
N 1880 -510 1920 -510 {lab=n6}
N 1920 -510 1920 -570 {lab=n6}
N 1920 -570 1960 -570 {lab=n6}

C {sg13g2_pr/rppd.sym} 1960 -540 0 0 {name=A8 w=1e-6 l=1.815e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -540 0 0 {name=S8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -540 0 0 {name=l32 sig_type=std_logic lab=t8}
C {lab_pin.sym} 2040 -540 0 0 {name=l33 sig_type=std_logic lab=vss}
N 1960 -570 2040 -570 {lab=n6}
N 1960 -510 2040 -510 {lab=n7}
N 2040 -510 2080 -510 {lab=n7}
N 2080 -510 2080 -570 {lab=n7}
N 2080 -570 2120 -570 {lab=n7}

C {sg13g2_pr/rppd.sym} 2120 -540 0 0 {name=A7 w=1e-6 l=1.960e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -540 0 0 {name=S7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -540 0 0 {name=l34 sig_type=std_logic lab=t7}
C {lab_pin.sym} 2200 -540 0 0 {name=l35 sig_type=std_logic lab=vss}
N 2120 -570 2200 -570 {lab=n7}
N 2120 -510 2200 -510 {lab=n8}
N 2200 -510 2240 -510 {lab=n8}
N 2240 -510 2240 -420 {lab=n8}
N 2240 -420 940 -420 {lab=n8}
N 940 -420 940 -370 {lab=n8}
N 940 -370 1000 -370 {lab=n8}

C {sg13g2_pr/rppd.sym} 1000 -340 0 0 {name=A6 w=1e-6 l=2.120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -340 0 0 {name=S6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -340 0 0 {name=l36 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1080 -340 0 0 {name=l37 sig_type=std_logic lab=vss}
N 1000 -370 1080 -370 {lab=n8}
N 1000 -310 1080 -310 {lab=n9}
N 1080 -310 1120 -310 {lab=n9}
N 1120 -310 1120 -370 {lab=n9}
N 1120 -370 1160 -370 {lab=n9}

C {sg13g2_pr/rppd.sym} 1160 -340 0 0 {name=A5 w=1e-6 l=2.290e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -340 0 0 {name=S5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -340 0 0 {name=l38 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1240 -340 0 0 {name=l39 sig_type=std_logic lab=vss}
N 1160 -370 1240 -370 {lab=n9}
N 1160 -310 1240 -310 {lab=n10}
N 1240 -310 1280 -310 {lab=n10}
N 1280 -310 1280 -370 {lab=n10}
N 1280 -370 1320 -370 {lab=n10}

C {sg13g2_pr/rppd.sym} 1320 -340 0 0 {name=A4 w=1e-6 l=2.470e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -340 0 0 {name=S4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -340 0 0 {name=l40 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1400 -340 0 0 {name=l76 sig_type=std_logic lab=vss}
N 1320 -370 1400 -370 {lab=n10}
N 1320 -310 1400 -310 {lab=n11}
N 1400 -310 1440 -310 {lab=n11}
N 1440 -310 1440 -370 {lab=n11}
N 1440 -370 1480 -370 {lab=n11}

C {sg13g2_pr/rppd.sym} 1480 -340 0 0 {name=A3 w=1e-6 l=2.660e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -340 0 0 {name=S3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -340 0 0 {name=l42 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1560 -340 0 0 {name=l43 sig_type=std_logic lab=vss}
N 1480 -370 1560 -370 {lab=n11}
N 1480 -310 1560 -310 {lab=n12}
N 1560 -310 1600 -310 {lab=n12}
N 1600 -310 1600 -370 {lab=n12}
N 1600 -370 1640 -370 {lab=n12}

C {sg13g2_pr/rppd.sym} 1640 -340 0 0 {name=A2 w=1e-6 l=2.870e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -340 0 0 {name=S2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -340 0 0 {name=l44 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1720 -340 0 0 {name=l45 sig_type=std_logic lab=vss}
N 1640 -370 1720 -370 {lab=n12}
N 1640 -310 1720 -310 {lab=n13}
N 1720 -310 1760 -310 {lab=n13}
N 1760 -310 1760 -370 {lab=n13}
N 1760 -370 1800 -370 {lab=n13}

C {sg13g2_pr/rppd.sym} 1800 -340 0 0 {name=A1 w=1e-6 l=3.095e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -340 0 0 {name=S1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -340 0 0 {name=l46 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1880 -340 0 0 {name=l47 sig_type=std_logic lab=vss}
N 1800 -370 1880 -370 {lab=n13}
N 1800 -310 1880 -310 {lab=n14}
N 1880 -310 1920 -310 {lab=n14}
N 1920 -310 1920 -370 {lab=n14}
N 1920 -370 1960 -370 {lab=n14}

C {sg13g2_pr/rppd.sym} 1960 -340 0 0 {name=A0 w=1e-6 l=3.205e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -340 0 0 {name=S0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -340 0 0 {name=l48 sig_type=std_logic lab=t0}
C {lab_pin.sym} 2040 -340 0 0 {name=l49 sig_type=std_logic lab=vss}
N 1960 -370 2040 -370 {lab=n14}
N 1960 -310 2040 -310 {lab=r}
N 2040 -310 2160 -310 {lab=r}

T {Cc 2 pF, well above C_Z so Rf reaches Z;
two 25.81 um halves, since the layout's
cap_cmim is at most 30 um a side} 2320 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 -280 0 0 {name=CC model=cap_cmim w=25.81e-6 l=25.81e-6 m=1 spiceprefix=X}
N 2160 -250 2160 -200 {lab=z}
C {sg13g2_pr/cap_cmim.sym} 2280 -280 0 0 {name=CC2 model=cap_cmim w=25.81e-6 l=25.81e-6 m=1 spiceprefix=X}
N 2160 -310 2280 -310 {lab=r}
N 2280 -250 2280 -200 {lab=z}
N 2280 -200 2160 -200 {lab=z}
N 2160 -200 780 -200 {lab=z}
N 780 -200 640 -200 {lab=z}
N 640 -200 520 -200 {lab=z}
N 520 -200 400 -200 {lab=z}
N 400 -200 200 -200 {lab=z}
N 200 -200 200 -720 {lab=z}
N 200 -720 280 -720 {lab=z}

T {C_Z 120 fF, sets the Rf tuning slope} 360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -170 0 0 {name=CZ model=cap_cmim w=8.94e-6 l=8.94e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -140 0 0 {name=l50 sig_type=std_logic lab=vss}
T {~100 k from vz, Z ~0.55 V} 480 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 -170 0 0 {name=RZ w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -140 0 0 {name=l51 sig_type=std_logic lab=vz}
T {Z hold: while os is high an amplifier drives Z through MTP and senses
Z itself through MTS, so Z sits on vz at release however weakly MTP
conducts. vz only sees a gate. With en low vbn is at 0 V, the
amplifier is off and RZ takes Z to 0 V.} 1240 -160 0 0 0.2 0.2 {}

T {sense, ~0.6 V, no current;
well on zs} 480 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -130 0 0 {name=MTS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l52 sig_type=std_logic lab=osb}
N 640 -200 640 -160 {lab=z}
N 640 -130 660 -130 {lab=zs}
N 660 -130 660 -100 {lab=zs}
N 640 -100 660 -100 {lab=zs}
N 640 -100 640 170 {lab=zs}
N 640 170 840 170 {lab=zs}
C {lab_wire.sym} 640 60 0 0 {name=l53 sig_type=std_logic lab=zs}

T {drive, PMOS only with its well on zh: an NMOS
has ~0.45 V of gate drive at slow_cold, and the well
tie removes the body effect. Drain (inner diffusion)
on Z and no dummy, to keep Z's added capacitance
small: 12u with a 6u dummy lowered the centre by
2.6 % at slow_cold and changed Z at release by
under 0.5 mV} 680 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -130 2 1 {name=MTP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -130 0 0 {name=l54 sig_type=std_logic lab=osb}
N 780 -200 780 -160 {lab=z}
N 780 -130 800 -130 {lab=zh}
N 800 -130 800 -100 {lab=zh}
N 780 -100 800 -100 {lab=zh}
N 780 -100 780 100 {lab=zh}
N 780 100 880 100 {lab=zh}
C {lab_wire.sym} 780 40 0 0 {name=l55 sig_type=std_logic lab=zh}

T {mirror, 40 uA a side during the hold, wide so that
da sits near zh (~0.56 V at slow_fast_rc): the drain
mismatch set a 9 mV offset with 16u/0.5u} 1200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 40 0 1 {name=MHB l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 10 0 0 {name=l77 sig_type=std_logic lab=vdd}
N 880 40 880 10 {lab=vdd}
N 880 70 880 100 {lab=zh}
N 880 100 880 140 {lab=zh}
N 920 40 1000 40 {lab=da}
N 1000 40 1040 40 {lab=da}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 40 0 0 {name=MHA l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 10 0 0 {name=l78 sig_type=std_logic lab=vdd}
N 1080 40 1080 10 {lab=vdd}
N 1080 70 1080 90 {lab=da}
N 1080 90 1000 90 {lab=da}
N 1000 90 1000 40 {lab=da}
N 1180 90 1080 90 {lab=da}
N 1080 90 1080 140 {lab=da}
C {lab_wire.sym} 1040 90 0 0 {name=l79 sig_type=std_logic lab=da}
T {MHO holds the mirror off after the hold and
MHD while disabled: with os high and en low the
mirror's leak reached vz through MTP and Z} 1440 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 40 0 0 {name=MHO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 40 0 0 {name=l80 sig_type=std_logic lab=os}
C {lab_pin.sym} 1180 10 0 0 {name=l81 sig_type=std_logic lab=vdd}
N 1180 40 1180 10 {lab=vdd}
N 1180 70 1180 90 {lab=da}

T {pull zh and zs to vdd once the hold ends,
so MTP's and MTS's wells never float} 460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 40 0 0 {name=MHU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 40 0 0 {name=l120 sig_type=std_logic lab=os}
C {lab_pin.sym} 760 10 0 0 {name=l121 sig_type=std_logic lab=vdd}
N 760 40 760 10 {lab=vdd}
N 760 70 760 100 {lab=zh}
N 760 100 780 100 {lab=zh}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 100 0 0 {name=MSU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 100 0 0 {name=l122 sig_type=std_logic lab=os}
C {lab_pin.sym} 600 70 0 0 {name=l123 sig_type=std_logic lab=vdd}
N 600 100 600 70 {lab=vdd}
N 600 130 600 170 {lab=zs}
N 600 170 640 170 {lab=zs}

C {sg13g2_pr/sg13_lv_pmos.sym} 1260 40 0 1 {name=MHD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 10 0 0 {name=l124 sig_type=std_logic lab=vdd}
N 1240 40 1240 10 {lab=vdd}
N 1240 70 1240 90 {lab=da}
N 1240 90 1180 90 {lab=da}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 100 0 1 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 100 0 1 {name=l125 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1360 70 0 0 {name=l126 sig_type=std_logic lab=vdd}
N 1360 100 1360 70 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 190 0 1 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 190 0 1 {name=l127 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1360 220 0 0 {name=l128 sig_type=std_logic lab=vss}
N 1360 190 1360 220 {lab=vss}
N 1360 130 1360 145 {lab=ea}
N 1360 145 1360 160 {lab=ea}
N 1360 145 1320 145 {lab=ea}
N 1320 145 1320 40 {lab=ea}
N 1320 40 1280 40 {lab=ea}
C {lab_wire.sym} 1320 100 0 0 {name=l129 sig_type=std_logic lab=ea}

T {pair, weak inversion,
gm ~1 mS at slow_cold} 700 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 170 0 0 {name=MHS l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 170 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 170 0 0 {name=MHR l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l83 sig_type=std_logic lab=vz}
C {lab_pin.sym} 1080 170 0 0 {name=l84 sig_type=std_logic lab=vss}
N 880 200 880 230 {lab=tail}
N 880 230 980 230 {lab=tail}
N 980 230 1080 230 {lab=tail}
N 1080 200 1080 230 {lab=tail}
C {lab_wire.sym} 930 230 0 0 {name=l85 sig_type=std_logic lab=tail}

T {on during the hold only} 1010 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=MHE l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 300 0 0 {name=l86 sig_type=std_logic lab=os}
C {lab_pin.sym} 980 300 0 0 {name=l87 sig_type=std_logic lab=vss}
N 980 230 980 270 {lab=tail}
N 980 330 980 370 {lab=tn}
C {lab_wire.sym} 980 350 0 0 {name=l90 sig_type=std_logic lab=tn}
T {tail, 8 units, ~80 uA;
0 A with en low (vbn at 0 V)} 1010 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 500 0 0 {name=MHT l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 500 0 0 {name=l88 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 530 0 0 {name=l89 sig_type=std_logic lab=vss}
N 980 500 980 530 {lab=vss}
T {cuts the tail while disabled, when os is
high and MHD holds da at vdd} 1040 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 1 {name=MHF l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l130 sig_type=std_logic lab=vss}
N 980 430 980 470 {lab=tm}
C {lab_wire.sym} 980 450 0 0 {name=l131 sig_type=std_logic lab=tm}
N 1320 145 1320 400 {lab=ea}
N 1320 400 1020 400 {lab=ea}
C {lab_wire.sym} 1200 -200 0 0 {name=l58 sig_type=std_logic lab=z}
C {lab_wire.sym} 2100 -310 0 0 {name=l59 sig_type=std_logic lab=r}
C {lab_wire.sym} 1040 -570 0 0 {name=l60 sig_type=std_logic lab=n0}
C {lab_wire.sym} 1200 -570 0 0 {name=l61 sig_type=std_logic lab=n1}
C {lab_wire.sym} 1360 -570 0 0 {name=l62 sig_type=std_logic lab=n2}
C {lab_wire.sym} 1520 -570 0 0 {name=l63 sig_type=std_logic lab=n3}
C {lab_wire.sym} 1680 -570 0 0 {name=l64 sig_type=std_logic lab=n4}
C {lab_wire.sym} 1840 -570 0 0 {name=l65 sig_type=std_logic lab=n5}
C {lab_wire.sym} 2000 -570 0 0 {name=l66 sig_type=std_logic lab=n6}
C {lab_wire.sym} 2160 -570 0 0 {name=l67 sig_type=std_logic lab=n7}
C {lab_wire.sym} 1040 -370 0 0 {name=l68 sig_type=std_logic lab=n8}
C {lab_wire.sym} 1200 -370 0 0 {name=l69 sig_type=std_logic lab=n9}
C {lab_wire.sym} 1360 -370 0 0 {name=l70 sig_type=std_logic lab=n10}
C {lab_wire.sym} 1520 -370 0 0 {name=l71 sig_type=std_logic lab=n11}
C {lab_wire.sym} 1680 -370 0 0 {name=l72 sig_type=std_logic lab=n12}
C {lab_wire.sym} 1840 -370 0 0 {name=l73 sig_type=std_logic lab=n13}
C {lab_wire.sym} 2000 -370 0 0 {name=l74 sig_type=std_logic lab=n14}
