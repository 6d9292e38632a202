v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_lines.sch    Line mirrors, replicas, boost copies and pull-downs} -100 -960 0 0 0.4 0.4 {}
T {Each line is a replica of the device that it biases, fed from vpc at about 0.4 um of
PMOS width per uA (L = 0.5 um). A replica is one finger or half a finger of that device at
the same current density. Each boost copy carries four whole fingers and joins its line
while boost is high; it matches the replica, so its switch carries almost no current once
the line has settled. MOFF pulls each line to vss while en is low.} -100 -910 0 0 0.25 0.25 {}

C {iopin.sym} 100 -600 0 0 {name=p1 lab=vdd}
N 100 -600 4500 -600 {lab=vdd}
C {iopin.sym} 100 0 0 0 {name=p2 lab=vss}
N 100 0 4500 0 {lab=vss}
C {ipin.sym} -100 -500 0 0 {name=p3 lab=vpc}
C {ipin.sym} -100 -460 0 0 {name=p4 lab=vpcb}
C {ipin.sym} -100 -420 0 0 {name=p5 lab=ena}
C {ipin.sym} -100 -380 0 0 {name=p6 lab=enb}
C {ipin.sym} -100 -340 0 0 {name=p7 lab=boost}
C {ipin.sym} -100 -300 0 0 {name=p8 lab=boostb}

T {vbn: NMOS unit diode
20 uA, ~0.34 V} 160 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MPN l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -500 0 0 {name=l1 sig_type=std_logic lab=vpc}
N 220 -530 220 -600 {lab=vdd}
N 220 -500 240 -500 {lab=vdd}
C {lab_pin.sym} 240 -500 2 0 {name=l2 sig_type=std_logic lab=vdd}
N 220 -470 220 -330 {lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MDN l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -300 240 -300 {lab=vss}
C {lab_pin.sym} 240 -300 2 0 {name=l3 sig_type=std_logic lab=vss}
N 180 -300 160 -300 {lab=vbn}
N 160 -300 160 -400 {lab=vbn}
N 160 -400 220 -400 {lab=vbn}
N 220 -400 370 -400 {lab=vbn}
N 220 -270 220 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MOFFN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l4 sig_type=std_logic lab=enb}
N 320 -330 320 -400 {lab=vbn}
N 320 -270 320 0 {lab=vss}
N 320 -300 340 -300 {lab=vss}
C {lab_pin.sym} 340 -300 2 0 {name=l5 sig_type=std_logic lab=vss}
N 260 -400 260 -440 {lab=vbn}
C {opin.sym} 260 -440 0 0 {name=p9 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -420 1 0 {name=MTNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -440 0 0 {name=l6 sig_type=std_logic lab=boost}
N 400 -400 400 -380 {lab=vss}
C {lab_pin.sym} 400 -380 2 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -320 3 0 {name=MTNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -300 0 0 {name=l8 sig_type=std_logic lab=boostb}
N 400 -340 400 -360 {lab=vdd}
C {lab_pin.sym} 400 -360 2 0 {name=l9 sig_type=std_logic lab=vdd}
N 370 -400 370 -340 {lab=vbn}
N 430 -400 430 -340 {lab=nbn}
N 430 -400 580 -400 {lab=nbn}
N 370 -340 370 -260 {lab=vbn}
N 370 -260 520 -260 {lab=vbn}
N 520 -260 520 -300 {lab=vbn}
N 520 -300 540 -300 {lab=vbn}
T {boost copy
4 units, 80 uA} 600 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -500 0 0 {name=MPNB l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -500 0 0 {name=l10 sig_type=std_logic lab=vpcb}
N 580 -530 580 -600 {lab=vdd}
N 580 -500 600 -500 {lab=vdd}
C {lab_pin.sym} 600 -500 2 0 {name=l11 sig_type=std_logic lab=vdd}
N 580 -470 580 -330 {lab=nbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -300 0 0 {name=MDNB l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 -300 600 -300 {lab=vss}
C {lab_pin.sym} 600 -300 2 0 {name=l12 sig_type=std_logic lab=vss}
N 580 -270 580 0 {lab=vss}

T {vz: one M1 finger
31.25 uA, ~0.55 V} 640 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -500 0 0 {name=MPZ l=0.5u w=12.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -500 0 0 {name=l13 sig_type=std_logic lab=vpc}
N 700 -530 700 -600 {lab=vdd}
N 700 -500 720 -500 {lab=vdd}
C {lab_pin.sym} 720 -500 2 0 {name=l14 sig_type=std_logic lab=vdd}
N 700 -470 700 -330 {lab=vz}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -300 0 0 {name=MDZ l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 -300 720 -300 {lab=vss}
C {lab_pin.sym} 720 -300 2 0 {name=l15 sig_type=std_logic lab=vss}
N 660 -300 640 -300 {lab=vz}
N 640 -300 640 -400 {lab=vz}
N 640 -400 700 -400 {lab=vz}
N 700 -400 850 -400 {lab=vz}
N 700 -270 700 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -300 0 0 {name=MOFFZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -300 0 0 {name=l16 sig_type=std_logic lab=enb}
N 800 -330 800 -400 {lab=vz}
N 800 -270 800 0 {lab=vss}
N 800 -300 820 -300 {lab=vss}
C {lab_pin.sym} 820 -300 2 0 {name=l17 sig_type=std_logic lab=vss}
N 740 -400 740 -440 {lab=vz}
C {opin.sym} 740 -440 0 0 {name=p10 lab=vz}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -420 1 0 {name=MTZN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -440 0 0 {name=l18 sig_type=std_logic lab=boost}
N 880 -400 880 -380 {lab=vss}
C {lab_pin.sym} 880 -380 2 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -320 3 0 {name=MTZP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l20 sig_type=std_logic lab=boostb}
N 880 -340 880 -360 {lab=vdd}
C {lab_pin.sym} 880 -360 2 0 {name=l21 sig_type=std_logic lab=vdd}
N 850 -400 850 -340 {lab=vz}
N 910 -400 910 -340 {lab=nbz}
N 910 -400 1060 -400 {lab=nbz}
N 850 -340 850 -260 {lab=vz}
N 850 -260 1000 -260 {lab=vz}
N 1000 -260 1000 -300 {lab=vz}
N 1000 -300 1020 -300 {lab=vz}
T {boost copy
4 replicas, 125 uA} 1080 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -500 0 0 {name=MPZB l=0.5u w=50.8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -500 0 0 {name=l22 sig_type=std_logic lab=vpcb}
N 1060 -530 1060 -600 {lab=vdd}
N 1060 -500 1080 -500 {lab=vdd}
C {lab_pin.sym} 1080 -500 2 0 {name=l23 sig_type=std_logic lab=vdd}
N 1060 -470 1060 -330 {lab=nbz}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -300 0 0 {name=MDZB l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1060 -300 1080 -300 {lab=vss}
C {lab_pin.sym} 1080 -300 2 0 {name=l24 sig_type=std_logic lab=vss}
N 1060 -270 1060 0 {lab=vss}

T {vgn: neg_gm finger
31.25 uA, ~0.63 V} 1120 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -500 0 0 {name=MPG l=0.5u w=12.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -500 0 0 {name=l25 sig_type=std_logic lab=vpc}
N 1180 -530 1180 -600 {lab=vdd}
N 1180 -500 1200 -500 {lab=vdd}
C {lab_pin.sym} 1200 -500 2 0 {name=l26 sig_type=std_logic lab=vdd}
N 1180 -470 1180 -330 {lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -300 0 0 {name=MDG l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1180 -300 1200 -300 {lab=vss}
C {lab_pin.sym} 1200 -300 2 0 {name=l27 sig_type=std_logic lab=vss}
N 1140 -300 1120 -300 {lab=vgn}
N 1120 -300 1120 -400 {lab=vgn}
N 1120 -400 1180 -400 {lab=vgn}
N 1180 -400 1330 -400 {lab=vgn}
N 1180 -270 1180 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -300 0 0 {name=MOFFG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -300 0 0 {name=l28 sig_type=std_logic lab=enb}
N 1280 -330 1280 -400 {lab=vgn}
N 1280 -270 1280 0 {lab=vss}
N 1280 -300 1300 -300 {lab=vss}
C {lab_pin.sym} 1300 -300 2 0 {name=l29 sig_type=std_logic lab=vss}
N 1220 -400 1220 -440 {lab=vgn}
C {opin.sym} 1220 -440 0 0 {name=p11 lab=vgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -420 1 0 {name=MTGN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -440 0 0 {name=l30 sig_type=std_logic lab=boost}
N 1360 -400 1360 -380 {lab=vss}
C {lab_pin.sym} 1360 -380 2 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -320 3 0 {name=MTGP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -300 0 0 {name=l32 sig_type=std_logic lab=boostb}
N 1360 -340 1360 -360 {lab=vdd}
C {lab_pin.sym} 1360 -360 2 0 {name=l33 sig_type=std_logic lab=vdd}
N 1330 -400 1330 -340 {lab=vgn}
N 1390 -400 1390 -340 {lab=nbg}
N 1390 -400 1540 -400 {lab=nbg}
N 1330 -340 1330 -260 {lab=vgn}
N 1330 -260 1480 -260 {lab=vgn}
N 1480 -260 1480 -300 {lab=vgn}
N 1480 -300 1500 -300 {lab=vgn}
T {boost copy
4 fingers, 125 uA} 1560 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -500 0 0 {name=MPGB l=0.5u w=51.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -500 0 0 {name=l34 sig_type=std_logic lab=vpcb}
N 1540 -530 1540 -600 {lab=vdd}
N 1540 -500 1560 -500 {lab=vdd}
C {lab_pin.sym} 1560 -500 2 0 {name=l35 sig_type=std_logic lab=vdd}
N 1540 -470 1540 -330 {lab=nbg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -300 0 0 {name=MDGB l=0.13u w=5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1540 -300 1560 -300 {lab=vss}
C {lab_pin.sym} 1560 -300 2 0 {name=l36 sig_type=std_logic lab=vss}
N 1540 -270 1540 0 {lab=vss}

T {vgi: half a pair finger
31.25 uA, ~0.84 V} 1600 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -500 0 0 {name=MPI l=0.5u w=13.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -500 0 0 {name=l37 sig_type=std_logic lab=vpc}
N 1660 -530 1660 -600 {lab=vdd}
N 1660 -500 1680 -500 {lab=vdd}
C {lab_pin.sym} 1680 -500 2 0 {name=l38 sig_type=std_logic lab=vdd}
N 1660 -470 1660 -330 {lab=vgi}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -300 0 0 {name=MDI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 -300 1680 -300 {lab=vss}
C {lab_pin.sym} 1680 -300 2 0 {name=l39 sig_type=std_logic lab=vss}
N 1620 -300 1600 -300 {lab=vgi}
N 1600 -300 1600 -400 {lab=vgi}
N 1600 -400 1660 -400 {lab=vgi}
N 1660 -400 1810 -400 {lab=vgi}
N 1660 -270 1660 -230 {lab=nsi}
C {sg13g2_pr/rppd.sym} 1660 -200 0 0 {name=RI w=1e-6 l=20.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5.5 k, nsi ~0.17 V. Tails set the pair's
current, so vgi only sets the tail node;
RI takes back the ~10 mV that the narrow
half finger adds to its Vgs.} 1600 -160 0 0 0.2 0.2 {}
N 1660 -170 1660 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -300 0 0 {name=MOFFI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -300 0 0 {name=l40 sig_type=std_logic lab=enb}
N 1760 -330 1760 -400 {lab=vgi}
N 1760 -270 1760 0 {lab=vss}
N 1760 -300 1780 -300 {lab=vss}
C {lab_pin.sym} 1780 -300 2 0 {name=l41 sig_type=std_logic lab=vss}
N 1700 -400 1700 -440 {lab=vgi}
C {opin.sym} 1700 -440 0 0 {name=p12 lab=vgi}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -420 1 0 {name=MTIN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -440 0 0 {name=l42 sig_type=std_logic lab=boost}
N 1840 -400 1840 -380 {lab=vss}
C {lab_pin.sym} 1840 -380 2 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -320 3 0 {name=MTIP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -300 0 0 {name=l44 sig_type=std_logic lab=boostb}
N 1840 -340 1840 -360 {lab=vdd}
C {lab_pin.sym} 1840 -360 2 0 {name=l45 sig_type=std_logic lab=vdd}
N 1810 -400 1810 -340 {lab=vgi}
N 1870 -400 1870 -340 {lab=nbi}
N 1870 -400 2020 -400 {lab=nbi}
N 1810 -340 1810 -260 {lab=vgi}
N 1810 -260 1960 -260 {lab=vgi}
N 1960 -260 1960 -300 {lab=vgi}
N 1960 -300 1980 -300 {lab=vgi}
T {boost copy
8 replicas, 250 uA} 2040 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=MPIB l=0.5u w=106.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -500 0 0 {name=l46 sig_type=std_logic lab=vpcb}
N 2020 -530 2020 -600 {lab=vdd}
N 2020 -500 2040 -500 {lab=vdd}
C {lab_pin.sym} 2040 -500 2 0 {name=l47 sig_type=std_logic lab=vdd}
N 2020 -470 2020 -330 {lab=nbi}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MDIB l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -300 2040 -300 {lab=vss}
C {lab_pin.sym} 2040 -300 2 0 {name=l48 sig_type=std_logic lab=vss}
N 2020 -270 2020 -230 {lab=nsib}
C {sg13g2_pr/rppd.sym} 2020 -200 0 0 {name=RIB w=4e-6 l=10.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2020 -170 2020 0 {lab=vss}

T {vgb: half a follower finger
18.75 uA, ~0.95 V} 2080 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -500 0 0 {name=MPB l=0.5u w=8.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -500 0 0 {name=l49 sig_type=std_logic lab=vpc}
N 2140 -530 2140 -600 {lab=vdd}
N 2140 -500 2160 -500 {lab=vdd}
C {lab_pin.sym} 2160 -500 2 0 {name=l50 sig_type=std_logic lab=vdd}
N 2140 -470 2140 -330 {lab=vgb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -300 0 0 {name=MDB l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2140 -300 2160 -300 {lab=vss}
C {lab_pin.sym} 2160 -300 2 0 {name=l51 sig_type=std_logic lab=vss}
N 2100 -300 2080 -300 {lab=vgb}
N 2080 -300 2080 -400 {lab=vgb}
N 2080 -400 2140 -400 {lab=vgb}
N 2140 -400 2290 -400 {lab=vgb}
N 2140 -270 2140 -230 {lab=nsb}
C {sg13g2_pr/rppd.sym} 2140 -200 0 0 {name=RB w=1e-6 l=69.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {18 k, nsb ~0.34 V. Sinks set the
follower's current; RB takes back the
~9 mV that the half finger adds.} 2080 -160 0 0 0.2 0.2 {}
N 2140 -170 2140 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -300 0 0 {name=MOFFB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 -300 0 0 {name=l52 sig_type=std_logic lab=enb}
N 2240 -330 2240 -400 {lab=vgb}
N 2240 -270 2240 0 {lab=vss}
N 2240 -300 2260 -300 {lab=vss}
C {lab_pin.sym} 2260 -300 2 0 {name=l53 sig_type=std_logic lab=vss}
N 2180 -400 2180 -440 {lab=vgb}
C {opin.sym} 2180 -440 0 0 {name=p13 lab=vgb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 -420 1 0 {name=MTBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -440 0 0 {name=l54 sig_type=std_logic lab=boost}
N 2320 -400 2320 -380 {lab=vss}
C {lab_pin.sym} 2320 -380 2 0 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 -320 3 0 {name=MTBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -300 0 0 {name=l56 sig_type=std_logic lab=boostb}
N 2320 -340 2320 -360 {lab=vdd}
C {lab_pin.sym} 2320 -360 2 0 {name=l57 sig_type=std_logic lab=vdd}
N 2290 -400 2290 -340 {lab=vgb}
N 2350 -400 2350 -340 {lab=nbb}
N 2350 -400 2500 -400 {lab=nbb}
N 2290 -340 2290 -260 {lab=vgb}
N 2290 -260 2440 -260 {lab=vgb}
N 2440 -260 2440 -300 {lab=vgb}
N 2440 -300 2460 -300 {lab=vgb}
T {boost copy
8 replicas, 150 uA} 2520 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -500 0 0 {name=MPBB l=0.5u w=66.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -500 0 0 {name=l58 sig_type=std_logic lab=vpcb}
N 2500 -530 2500 -600 {lab=vdd}
N 2500 -500 2520 -500 {lab=vdd}
C {lab_pin.sym} 2520 -500 2 0 {name=l59 sig_type=std_logic lab=vdd}
N 2500 -470 2500 -330 {lab=nbb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -300 0 0 {name=MDBB l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2500 -300 2520 -300 {lab=vss}
C {lab_pin.sym} 2520 -300 2 0 {name=l60 sig_type=std_logic lab=vss}
N 2500 -270 2500 -230 {lab=nsbb}
C {sg13g2_pr/rppd.sym} 2500 -200 0 0 {name=RBB w=4e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2500 -170 2500 0 {lab=vss}

T {vbp replica: MRP, a PMOS unit, carries the current of MRN, an NMOS unit on vbn.
MCL, a narrow copy of M2 at its current density, holds rep at vg - Vgs2, and
vg = vdd - I R_REF copies Y, so rep follows the tank node X. MRS returns the
current of MCL. vbp is the high-impedance node, so CV sets the dominant pole.} 2680 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -500 0 0 {name=MHR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -500 0 0 {name=l61 sig_type=std_logic lab=enb}
N 2720 -530 2720 -600 {lab=vdd}
N 2720 -500 2740 -500 {lab=vdd}
C {lab_pin.sym} 2740 -500 2 0 {name=l62 sig_type=std_logic lab=vdd}
N 2720 -470 2720 -450 {lab=vgh}
C {sg13g2_pr/rppd.sym} 2720 -420 0 0 {name=RREF w=0.5e-6 l=68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {like R_L and
its header} 2600 -440 0 0 0.2 0.2 {}
N 2720 -390 2720 -330 {lab=vg}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -300 0 0 {name=MGR l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA
vg ~0.84 V} 2620 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 -300 0 0 {name=l63 sig_type=std_logic lab=vbn}
N 2720 -300 2740 -300 {lab=vss}
C {lab_pin.sym} 2740 -300 2 0 {name=l64 sig_type=std_logic lab=vss}
N 2720 -270 2720 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -300 0 0 {name=MOFFV l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -300 0 0 {name=l65 sig_type=std_logic lab=enb}
N 2820 -330 2820 -360 {lab=vg}
N 2820 -360 2720 -360 {lab=vg}
N 2820 -270 2820 0 {lab=vss}
N 2820 -300 2840 -300 {lab=vss}
C {lab_pin.sym} 2840 -300 2 0 {name=l66 sig_type=std_logic lab=vss}
N 2820 -360 2960 -360 {lab=vg}
N 2960 -360 2960 -300 {lab=vg}
N 2960 -300 2980 -300 {lab=vg}
N 2960 -300 2960 -120 {lab=vg}
N 2960 -120 3960 -120 {lab=vg}
N 3960 -120 3960 -420 {lab=vg}
N 3960 -420 3980 -420 {lab=vg}

T {off rail} 2860 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -500 0 0 {name=MVU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 -500 0 0 {name=l67 sig_type=std_logic lab=ena}
N 2900 -530 2900 -600 {lab=vdd}
N 2900 -500 2920 -500 {lab=vdd}
C {lab_pin.sym} 2920 -500 2 0 {name=l68 sig_type=std_logic lab=vdd}
N 2900 -470 2900 -440 {lab=vbp}
N 2900 -440 3020 -440 {lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -500 0 0 {name=MPS l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {~1.3 uA} 2960 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 -500 0 0 {name=l69 sig_type=std_logic lab=vpc}
N 3020 -530 3020 -600 {lab=vdd}
N 3020 -500 3040 -500 {lab=vdd}
C {lab_pin.sym} 3040 -500 2 0 {name=l70 sig_type=std_logic lab=vdd}
N 3020 -470 3020 -330 {lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 3080 -540 0 0 {name=CV model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {1 pF} 3100 -520 0 0 0.2 0.2 {}
N 3080 -570 3080 -600 {lab=vdd}
N 3080 -510 3080 -440 {lab=vbp}
N 3080 -440 3020 -440 {lab=vbp}
N 3020 -400 3100 -400 {lab=vbp}
N 3100 -400 3140 -400 {lab=vbp}
N 3140 -400 3140 -500 {lab=vbp}
N 3140 -500 3180 -500 {lab=vbp}
N 3100 -400 3100 -420 {lab=vbp}
C {opin.sym} 3100 -420 0 0 {name=p14 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -300 0 0 {name=MCL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 -300 3040 -300 {lab=vss}
C {lab_pin.sym} 3040 -300 2 0 {name=l71 sig_type=std_logic lab=vss}
N 3020 -270 3020 -240 {lab=rep}
N 3020 -240 3120 -240 {lab=rep}
N 3120 -240 3120 -380 {lab=rep}
N 3120 -380 3220 -380 {lab=rep}

T {PMOS unit, 20 uA
rep ~0.29 V} 3240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -500 0 0 {name=MRP l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 -530 3220 -600 {lab=vdd}
N 3220 -500 3240 -500 {lab=vdd}
C {lab_pin.sym} 3240 -500 2 0 {name=l72 sig_type=std_logic lab=vdd}
N 3220 -470 3220 -330 {lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -300 0 0 {name=MRN l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 -300 0 0 {name=l73 sig_type=std_logic lab=vbn}
N 3220 -300 3240 -300 {lab=vss}
C {lab_pin.sym} 3240 -300 2 0 {name=l74 sig_type=std_logic lab=vss}
N 3220 -270 3220 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -300 0 0 {name=MRS l=2u w=1.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {returns I(MCL)} 3300 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 3280 -300 0 0 {name=l75 sig_type=std_logic lab=vbn}
N 3320 -330 3320 -380 {lab=rep}
N 3320 -380 3220 -380 {lab=rep}
N 3320 -270 3320 0 {lab=vss}
N 3320 -300 3340 -300 {lab=vss}
C {lab_pin.sym} 3340 -300 2 0 {name=l76 sig_type=std_logic lab=vss}
T {off rail} 3400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -300 0 0 {name=MOFFR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -300 0 0 {name=l77 sig_type=std_logic lab=enb}
N 3420 -330 3420 -380 {lab=rep}
N 3420 -380 3320 -380 {lab=rep}
N 3420 -270 3420 0 {lab=vss}
N 3420 -300 3440 -300 {lab=vss}
C {lab_pin.sym} 3440 -300 2 0 {name=l78 sig_type=std_logic lab=vss}
N 3420 -380 3480 -380 {lab=rep}
N 3480 -380 3480 -160 {lab=rep}
N 3480 -160 4120 -160 {lab=rep}
N 4120 -160 4120 -270 {lab=rep}

T {Boost replica: four more replica units and sixteen more
clamp fingers join rep while boost is high, at the same
densities, so vbp slews and settles fast without moving
its final value.} 3540 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 -500 0 0 {name=MPSB l=1u w=12.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 -500 0 0 {name=l79 sig_type=std_logic lab=vpcb}
N 3580 -530 3580 -600 {lab=vdd}
N 3580 -500 3600 -500 {lab=vdd}
C {lab_pin.sym} 3600 -500 2 0 {name=l80 sig_type=std_logic lab=vdd}
N 3580 -470 3580 -430 {lab=nps}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 -400 0 0 {name=MTPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 -400 0 0 {name=l81 sig_type=std_logic lab=boostb}
N 3580 -400 3600 -400 {lab=vdd}
C {lab_pin.sym} 3600 -400 2 0 {name=l82 sig_type=std_logic lab=vdd}
N 3580 -370 3580 -340 {lab=vbp}
C {lab_pin.sym} 3580 -340 0 0 {name=l83 sig_type=std_logic lab=vbp}

C {sg13g2_pr/sg13_lv_pmos.sym} 3760 -500 0 0 {name=MRPB l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 -500 0 0 {name=l84 sig_type=std_logic lab=vbp}
N 3780 -530 3780 -600 {lab=vdd}
N 3780 -500 3800 -500 {lab=vdd}
C {lab_pin.sym} 3800 -500 2 0 {name=l85 sig_type=std_logic lab=vdd}
N 3780 -470 3780 -330 {lab=nbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 -300 0 0 {name=MRNB l=1u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3780 -300 3800 -300 {lab=vss}
C {lab_pin.sym} 3800 -300 2 0 {name=l86 sig_type=std_logic lab=vss}
N 3780 -270 3780 0 {lab=vss}
N 3740 -300 3720 -300 {lab=gbr}
N 3720 -300 3720 -220 {lab=gbr}
N 3720 -220 3860 -220 {lab=gbr}
N 3860 -220 3860 -300 {lab=gbr}
N 3860 -300 3880 -300 {lab=gbr}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -300 0 0 {name=MRSB l=2u w=18.72u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3920 -300 3940 -300 {lab=vss}
C {lab_pin.sym} 3940 -300 2 0 {name=l87 sig_type=std_logic lab=vss}
N 3920 -330 3920 -380 {lab=nbp}
N 3920 -380 3780 -380 {lab=nbp}
N 3920 -270 3920 0 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -420 0 0 {name=MCLB l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4020 -450 4020 -470 {lab=vbp}
C {lab_pin.sym} 4020 -470 0 0 {name=l88 sig_type=std_logic lab=vbp}
N 4020 -420 4040 -420 {lab=vss}
C {lab_pin.sym} 4040 -420 2 0 {name=l89 sig_type=std_logic lab=vss}
N 4020 -390 4020 -380 {lab=nbp}
N 4020 -380 3920 -380 {lab=nbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 -300 0 0 {name=MTRN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 -300 0 0 {name=l90 sig_type=std_logic lab=boost}
N 4120 -330 4120 -380 {lab=nbp}
N 4120 -380 4020 -380 {lab=nbp}
N 4120 -300 4140 -300 {lab=vss}
C {lab_pin.sym} 4140 -300 2 0 {name=l91 sig_type=std_logic lab=vss}

N 3860 -220 4330 -220 {lab=gbr}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -420 1 0 {name=MTGRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 -440 0 0 {name=l92 sig_type=std_logic lab=boost}
N 4300 -400 4300 -380 {lab=vss}
C {lab_pin.sym} 4300 -380 2 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -320 3 0 {name=MTGRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 -300 0 0 {name=l94 sig_type=std_logic lab=boostb}
N 4300 -340 4300 -360 {lab=vdd}
C {lab_pin.sym} 4300 -360 2 0 {name=l95 sig_type=std_logic lab=vdd}
N 4270 -400 4270 -340 {lab=vbn}
N 4270 -400 4240 -400 {lab=vbn}
C {lab_pin.sym} 4240 -400 0 0 {name=l96 sig_type=std_logic lab=vbn}
N 4330 -400 4330 -340 {lab=gbr}
N 4330 -340 4330 -220 {lab=gbr}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 -200 0 0 {name=MOFFBR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 -200 0 0 {name=l97 sig_type=std_logic lab=boostb}
N 4420 -230 4420 -220 {lab=gbr}
N 4420 -220 4330 -220 {lab=gbr}
N 4420 -170 4420 0 {lab=vss}
N 4420 -200 4440 -200 {lab=vss}
C {lab_pin.sym} 4440 -200 2 0 {name=l98 sig_type=std_logic lab=vss}
