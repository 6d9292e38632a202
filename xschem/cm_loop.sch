v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_loop.sch    Common-mode loops of one resonator section} 0 -1000 0 0 0.4 0.4 {}
T {M2's current is set by its own gate-source voltage: two copies of M2 sense Y - X
and share one PMOS source, and Y's common mode is held on a diode copy of M2.
Both loops run through the hold, so they have settled when it ends; while
the filter is disabled both outputs are pulled to vdd.} 0 -950 0 0 0.25 0.25 {}
C {iopin.sym} 20 -820 0 0 {name=p1 lab=vdd}
C {iopin.sym} 20 -790 0 0 {name=p2 lab=vss}
C {ipin.sym} 20 -760 0 0 {name=p3 lab=xp}
C {ipin.sym} 20 -730 0 0 {name=p4 lab=xn}
C {ipin.sym} 20 -700 0 0 {name=p5 lab=yp}
C {ipin.sym} 20 -670 0 0 {name=p6 lab=yn}
C {ipin.sym} 120 -820 0 0 {name=p7 lab=vbp}
C {ipin.sym} 120 -790 0 0 {name=p8 lab=vbn}
C {ipin.sym} 120 -760 0 0 {name=p9 lab=enb}

T {M2 current loop} 180 -700 0 0 0.3 0.3 {}
T {7/8 of a PMOS unit, 17.5 uA} 240 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MU1 l=0.5u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=vbp}
N 220 -600 220 -630 {lab=vdd}
T {copies of M2, 4.55u against its 16u,
~8 uA each, so M2 at 2.4 times MU1
after the Vds difference (typical)} 240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -480 0 0 {name=MCP l=0.5u w=4.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -480 0 0 {name=l3 sig_type=std_logic lab=yp}
C {lab_pin.sym} 220 -450 0 0 {name=l4 sig_type=std_logic lab=xp}
C {lab_pin.sym} 220 -480 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -480 0 0 {name=MCN l=0.5u w=4.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 0 {name=l6 sig_type=std_logic lab=yn}
C {lab_pin.sym} 360 -450 0 0 {name=l7 sig_type=std_logic lab=xn}
C {lab_pin.sym} 360 -480 0 0 {name=l8 sig_type=std_logic lab=vss}
N 220 -570 220 -540 {lab=vpx}
N 220 -540 220 -510 {lab=vpx}
N 220 -540 360 -540 {lab=vpx}
N 360 -540 360 -510 {lab=vpx}
N 360 -540 460 -540 {lab=vpx}
T {no capacitor: neg_gm's PMOS gates
set the unity-gain frequency} 440 -660 0 0 0.2 0.2 {}
N 460 -540 580 -540 {lab=vpx}
N 580 -540 780 -540 {lab=vpx}
T {off when disabled} 600 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -600 0 0 {name=MOFF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -630 0 0 {name=l10 sig_type=std_logic lab=vdd}
N 580 -600 580 -630 {lab=vdd}
N 580 -570 580 -540 {lab=vpx}
N 540 -600 520 -600 {lab=ena}
N 520 -600 520 -680 {lab=ena}
C {opin.sym} 780 -540 0 0 {name=p11 lab=vpx}
T {to the folded PMOS
sources at X (neg_gm)} 800 -580 0 0 0.2 0.2 {}

T {Y common-mode loop} 1180 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=M2D l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l16 sig_type=std_logic lab=vdd}
N 1220 -600 1220 -630 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -600 0 0 {name=M2M l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -630 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 1440 -600 1440 -630 {lab=vdd}
N 1400 -600 1300 -600 {lab=db}
N 1300 -600 1300 -550 {lab=db}
N 1300 -550 1220 -550 {lab=db}
N 1180 -600 1160 -600 {lab=db}
N 1160 -600 1160 -550 {lab=db}
N 1160 -550 1220 -550 {lab=db}
N 1220 -570 1220 -550 {lab=db}
N 1220 -550 1220 -530 {lab=db}
N 1220 -530 1220 -510 {lab=db}
N 1220 -530 1320 -530 {lab=db}
N 1320 -530 1320 -510 {lab=db}
T {pair senses Y of both sides
against yr, 4.4 uA a side} 1060 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -480 0 0 {name=M2A l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -480 0 0 {name=l18 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1220 -480 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -480 0 0 {name=M2B l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -480 0 0 {name=l20 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1320 -480 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -480 0 1 {name=M2R l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 -480 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1440 -570 1440 -540 {lab=vpy}
N 1440 -540 1440 -510 {lab=vpy}
N 1220 -450 1220 -430 {lab=t2}
N 1220 -430 1320 -430 {lab=t2}
N 1320 -450 1320 -430 {lab=t2}
N 1320 -430 1440 -430 {lab=t2}
N 1440 -450 1440 -430 {lab=t2}
N 1320 -430 1320 -410 {lab=t2}
T {7/16 unit} 1340 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -380 0 0 {name=MT2 l=1u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -380 0 0 {name=l23 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 -350 0 0 {name=l24 sig_type=std_logic lab=vss}
N 1320 -380 1320 -350 {lab=vss}
N 1440 -540 1640 -540 {lab=vpy}
N 1640 -540 1800 -540 {lab=vpy}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -600 0 0 {name=MOFF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -630 0 0 {name=l26 sig_type=std_logic lab=vdd}
N 1640 -600 1640 -630 {lab=vdd}
N 1640 -570 1640 -540 {lab=vpy}
N 1600 -600 1580 -600 {lab=ena}
N 1580 -600 1580 -680 {lab=ena}

T {enable inverter} 1000 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -820 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -850 0 0 {name=l27 sig_type=std_logic lab=vdd}
N 980 -820 980 -850 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -740 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -710 0 0 {name=l28 sig_type=std_logic lab=vss}
N 980 -740 980 -710 {lab=vss}
N 940 -820 920 -820 {lab=enb}
N 920 -820 920 -780 {lab=enb}
N 920 -780 920 -740 {lab=enb}
N 920 -740 940 -740 {lab=enb}
N 920 -780 900 -780 {lab=enb}
C {lab_pin.sym} 900 -780 0 0 {name=l29 sig_type=std_logic lab=enb}
N 980 -790 980 -780 {lab=ena}
N 980 -780 980 -770 {lab=ena}
N 980 -780 1020 -780 {lab=ena}
N 1020 -780 1020 -680 {lab=ena}
N 520 -680 1020 -680 {lab=ena}
N 1020 -680 1580 -680 {lab=ena}
C {lab_wire.sym} 1200 -680 0 0 {name=l30 sig_type=std_logic lab=ena}
C {opin.sym} 1800 -540 0 0 {name=p12 lab=vpy}
T {to M1's PMOS sources, whose gates
set the unity-gain frequency} 1660 -600 0 0 0.2 0.2 {}
N 1480 -480 1480 -320 {lab=yr}
N 1480 -320 1860 -320 {lab=yr}
N 1860 -320 1860 -480 {lab=yr}

T {Replica of Y and X} 1880 -700 0 0 0.3 0.3 {}
T {quarter unit, 5 uA} 1960 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -600 0 0 {name=MRP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -600 0 0 {name=l33 sig_type=std_logic lab=vbp}
N 1920 -600 1920 -630 {lab=vdd}
N 1920 -570 1920 -540 {lab=yr}
N 1920 -540 1920 -510 {lab=yr}
N 1880 -480 1860 -480 {lab=yr}
N 1860 -480 1860 -540 {lab=yr}
N 1860 -540 1920 -540 {lab=yr}
T {diode copy of M2 at a quarter unit,
1.6u: holds yr ~0.68 V as the 4u diode
at one unit did} 1960 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -480 0 0 {name=MR l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -480 0 0 {name=l34 sig_type=std_logic lab=vss}
N 1920 -450 1920 -420 {lab=xr}
T {tank level xr ~0.27 V, rppd
so it follows the unit's I R,
four times long at a quarter unit} 1960 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 -390 0 0 {name=RX w=0.5e-6 l=112e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -360 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1260 -550 0 0 {name=l36 sig_type=std_logic lab=db}
C {lab_wire.sym} 1270 -430 0 0 {name=l37 sig_type=std_logic lab=t2}
C {lab_wire.sym} 1600 -320 0 0 {name=l38 sig_type=std_logic lab=yr}
C {lab_wire.sym} 1920 -435 0 0 {name=l39 sig_type=std_logic lab=xr}
