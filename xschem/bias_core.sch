v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_core.sch    Constant-gm core, reference steering and enable} -300 -860 0 0 0.4 0.4 {}
T {Every current of the filter is mirrored from this core. Its resistor RS is rppd,
the material of R_L, Rf and the degeneration, so every gm R product holds.} -300 -810 0 0 0.25 0.25 {}

T {supply} 300 -630 0 0 0.2 0.2 {}
C {iopin.sym} 300 -600 0 0 {name=p1 lab=vdd}
N 300 -600 2300 -600 {lab=vdd}
C {iopin.sym} 300 100 0 0 {name=p2 lab=vss}
N 300 100 2300 100 {lab=vss}

T {Enable buffers
enb drives the R_L headers (~0.4 pF)} -300 -400 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p3 lab=en}
N -300 -300 -240 -300 {lab=en}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -200 -300 0 0 {name=xen1 VDD=vdd VSS=vss prefix=sg13g2_ }
N -160 -300 -80 -300 {lab=enb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -40 -300 0 0 {name=xen2 VDD=vdd VSS=vss prefix=sg13g2_ }
N 0 -300 60 -300 {lab=ena}
C {opin.sym} 60 -300 0 0 {name=p4 lab=ena}
N -120 -300 -120 -360 {lab=enb}
C {opin.sym} -120 -360 0 0 {name=p5 lab=enb}

T {Start logic
start is high from the enable edge
until wake_hold sets run} -60 -230 0 0 0.2 0.2 {}
C {ipin.sym} 20 -100 0 0 {name=p6 lab=run}
N 20 -100 100 -100 {lab=run}
C {lab_pin.sym} 100 -140 0 0 {name=l1 sig_type=std_logic lab=enb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 160 -120 0 0 {name=xstart VDD=vdd VSS=vss prefix=sg13g2_ }
N 220 -120 440 -120 {lab=start}
N 440 -120 440 -380 {lab=start}
N 440 -380 460 -380 {lab=start}
N 260 -120 260 -60 {lab=start}
N 260 -60 80 -60 {lab=start}
N 80 -60 80 -20 {lab=start}
N 80 -20 120 -20 {lab=start}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 160 -20 0 0 {name=xstartb VDD=vdd VSS=vss prefix=sg13g2_ }
N 200 -20 300 -20 {lab=startb}
N 300 -20 300 -520 {lab=startb}
N 300 -520 560 -520 {lab=startb}

T {Reference steering
iref enters the core diode
while start is high, then MSD
dumps it: left in, it moved
the core by 40 %} 340 -800 0 0 0.2 0.2 {}
C {ipin.sym} 450 -480 0 0 {name=p7 lab=iref}
N 450 -480 450 -440 {lab=iref}
N 400 -440 500 -440 {lab=iref}
N 400 -440 400 -410 {lab=iref}
N 500 -440 500 -410 {lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -380 0 0 {name=MSD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -380 0 0 {name=l2 sig_type=std_logic lab=run}
N 400 -380 420 -380 {lab=vss}
C {lab_pin.sym} 420 -380 2 0 {name=l3 sig_type=std_logic lab=vss}
N 400 -350 400 100 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -380 0 0 {name=MSI l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -380 520 -380 {lab=vss}
C {lab_pin.sym} 520 -380 2 0 {name=l4 sig_type=std_logic lab=vss}
N 500 -350 500 -260 {lab=vcn}
N 500 -260 740 -260 {lab=vcn}

T {MST starts the core
without iref, ~1.4 uA} 620 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -520 0 0 {name=MST l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 600 -550 600 -600 {lab=vdd}
N 600 -520 620 -520 {lab=vdd}
C {lab_pin.sym} 620 -520 2 0 {name=l5 sig_type=std_logic lab=vdd}
N 600 -490 600 -260 {lab=vcn}

T {off rail} 580 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 0 {name=MCD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -200 0 0 {name=l6 sig_type=std_logic lab=enb}
N 660 -230 660 -260 {lab=vcn}
N 660 -170 660 100 {lab=vss}
N 660 -200 680 -200 {lab=vss}
C {lab_pin.sym} 680 -200 2 0 {name=l7 sig_type=std_logic lab=vss}

T {Constant-gm core, K = 4, ~10 uA a branch
gm(MN1) ~ 2 (1 - 1/sqrt(K)) / RS} 760 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -500 0 1 {name=MP1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 -530 740 -600 {lab=vdd}
N 740 -500 720 -500 {lab=vdd}
C {lab_pin.sym} 720 -500 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -500 0 0 {name=MP2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1040 -530 1040 -600 {lab=vdd}
N 1040 -500 1060 -500 {lab=vdd}
C {lab_pin.sym} 1060 -500 2 0 {name=l9 sig_type=std_logic lab=vdd}
N 780 -500 1000 -500 {lab=vpc}
N 960 -500 960 -440 {lab=vpc}
N 960 -440 1040 -440 {lab=vpc}
N 1040 -470 1040 -410 {lab=vpc}
N 1040 -440 1300 -440 {lab=vpc}
C {opin.sym} 1300 -440 0 0 {name=p8 lab=vpc}
T {vpc ~0.67 V} 1100 -480 0 0 0.2 0.2 {}
N 740 -470 740 -430 {lab=npc}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -400 0 1 {name=MPC1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 740 -400 720 -400 {lab=vdd}
C {lab_pin.sym} 720 -400 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -400 2 0 {name=l27 sig_type=std_logic lab=vcasp}
T {MPC1 holds npc a fixed
drop below vpc, so MP1
sees MP2's drain drop
at every vdd. npc ~0.92 V} 800 -380 0 0 0.2 0.2 {}
N 740 -370 740 -230 {lab=vcn}
T {vcn ~0.35 V} 660 -320 0 0 0.2 0.2 {}

T {MEN2 opens the core
when en is low} 1080 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -380 0 0 {name=MEN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -380 0 0 {name=l10 sig_type=std_logic lab=ena}
N 1040 -380 1060 -380 {lab=vss}
C {lab_pin.sym} 1060 -380 2 0 {name=l11 sig_type=std_logic lab=vss}
N 1040 -350 1040 -330 {lab=ncd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -300 0 0 {name=MNC2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -300 0 0 {name=l28 sig_type=std_logic lab=vcasn}
N 1040 -300 1060 -300 {lab=vss}
C {lab_pin.sym} 1060 -300 2 0 {name=l29 sig_type=std_logic lab=vss}
T {MNC2 holds MN2's drain
near 0.32 V, off vpc} 1080 -330 0 0 0.2 0.2 {}
N 1040 -270 1040 -230 {lab=ndn}

T {Core gm devices. MN1, MN2 and MNBC take their length
from core_length. Their gm tracks 1/RS in M1 and M2 only
where those share this length and current density.} 760 -60 0 0 0.2 0.2 {}
C {code_shown.sym} 760 20 0 0 {name=core_gm only_toplevel=false value=".param core_length = 1u"}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -200 0 1 {name=MN1 l=\{core_length\} w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit diode
10 uA} 800 -280 0 0 0.2 0.2 {}
N 740 -200 720 -200 {lab=vss}
C {lab_pin.sym} 720 -200 0 0 {name=l12 sig_type=std_logic lab=vss}
N 740 -170 740 100 {lab=vss}
N 780 -200 1000 -200 {lab=vcn}
N 820 -200 820 -260 {lab=vcn}
N 820 -260 740 -260 {lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -200 0 0 {name=MN2 l=\{core_length\} w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {K = 4 units} 1080 -250 0 0 0.2 0.2 {}
N 1040 -200 1060 -200 {lab=vss}
C {lab_pin.sym} 1060 -200 2 0 {name=l13 sig_type=std_logic lab=vss}
N 1040 -170 1040 -140 {lab=ncs}
C {sg13g2_pr/rppd.sym} 1040 -110 0 0 {name=RS w=1e-6 l=26.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RS ~6.8 k
ncs ~0.08 V} 1080 -140 0 0 0.2 0.2 {}
N 1040 -80 1040 100 {lab=vss}

T {off rail} 1180 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -520 0 0 {name=MCU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -520 0 0 {name=l14 sig_type=std_logic lab=ena}
N 1200 -550 1200 -600 {lab=vdd}
N 1200 -520 1220 -520 {lab=vdd}
C {lab_pin.sym} 1220 -520 2 0 {name=l15 sig_type=std_logic lab=vdd}
N 1200 -490 1200 -440 {lab=vpc}

T {Boost mirror gate
MSBC, MNBC and RSB copy MEN2, MN2 and RS twice,
so vpcb equals vpc without loading it. MNBC is
switched at its gate, because a drain switch
kicks vcn with its channel charge.} 1360 -800 0 0 0.2 0.2 {}
N 900 -200 900 40 {lab=vcn}
N 900 40 1260 40 {lab=vcn}
N 1260 40 1380 40 {lab=vcn}
N 1260 10 1260 40 {lab=vcn}
N 1380 10 1380 40 {lab=vcn}
C {ipin.sym} 1180 -20 0 0 {name=p9 lab=boost}
N 1180 -20 1220 -20 {lab=boost}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -20 0 0 {name=MTCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1260 -20 1280 -20 {lab=vss}
C {lab_pin.sym} 1280 -20 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -20 0 0 {name=MTCP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -20 0 0 {name=l17 sig_type=std_logic lab=boostb}
N 1380 -20 1400 -20 {lab=vdd}
C {lab_pin.sym} 1400 -20 2 0 {name=l18 sig_type=std_logic lab=vdd}
N 1260 -50 1260 -80 {lab=gbc}
N 1260 -80 1380 -80 {lab=gbc}
N 1380 -80 1380 -50 {lab=gbc}
N 1320 -80 1320 -200 {lab=gbc}
N 1320 -200 1480 -200 {lab=gbc}

C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -110 0 0 {name=MOFFC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} 1400 -110 0 0 {name=p10 lab=boostb}
N 1440 -140 1440 -200 {lab=gbc}
N 1440 -80 1440 100 {lab=vss}
N 1440 -110 1460 -110 {lab=vss}
C {lab_pin.sym} 1460 -110 2 0 {name=l19 sig_type=std_logic lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=MPBD l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 x MP2} 1560 -560 0 0 0.2 0.2 {}
N 1520 -530 1520 -600 {lab=vdd}
N 1520 -500 1540 -500 {lab=vdd}
C {lab_pin.sym} 1540 -500 2 0 {name=l20 sig_type=std_logic lab=vdd}
N 1480 -500 1460 -500 {lab=vpcb}
N 1460 -500 1460 -440 {lab=vpcb}
N 1460 -440 1520 -440 {lab=vpcb}
N 1520 -470 1520 -410 {lab=vpcb}
N 1520 -440 1800 -440 {lab=vpcb}
C {opin.sym} 1800 -440 0 0 {name=p11 lab=vpcb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -380 0 0 {name=MSBC l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -380 0 0 {name=l21 sig_type=std_logic lab=ena}
N 1520 -380 1540 -380 {lab=vss}
C {lab_pin.sym} 1540 -380 2 0 {name=l22 sig_type=std_logic lab=vss}
N 1520 -350 1520 -330 {lab=nbc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=MCBC l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l30 sig_type=std_logic lab=vcasn}
N 1520 -300 1540 -300 {lab=vss}
C {lab_pin.sym} 1540 -300 2 0 {name=l31 sig_type=std_logic lab=vss}
N 1520 -270 1520 -230 {lab=nbd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MNBC l=\{core_length\} w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 x MN2} 1560 -260 0 0 0.2 0.2 {}
N 1520 -200 1540 -200 {lab=vss}
C {lab_pin.sym} 1540 -200 2 0 {name=l23 sig_type=std_logic lab=vss}
N 1520 -170 1520 -140 {lab=nbcs}
C {sg13g2_pr/rppd.sym} 1520 -110 0 0 {name=RSB w=2e-6 l=26.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RS / 2} 1560 -120 0 0 0.2 0.2 {}
N 1520 -80 1520 100 {lab=vss}

T {weak, so the line
switches open first} 1680 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -520 0 0 {name=MVBU l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -520 0 0 {name=l24 sig_type=std_logic lab=boost}
N 1660 -550 1660 -600 {lab=vdd}
N 1660 -520 1680 -520 {lab=vdd}
C {lab_pin.sym} 1680 -520 2 0 {name=l25 sig_type=std_logic lab=vdd}
N 1660 -490 1660 -440 {lab=vpcb}

T {Cascode bias
vcasp follows vpc down by one NMOS Vgs,
vcasn sits one long NMOS diode above vss.
MSTC lifts vcasn from the enable edge,
because MPCN waits for vpc to fall.} 1900 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -500 0 0 {name=MNF l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -500 0 0 {name=l32 sig_type=std_logic lab=vpc}
N 1940 -530 1940 -600 {lab=vdd}
N 1940 -500 1960 -500 {lab=vss}
C {lab_pin.sym} 1960 -500 2 0 {name=l33 sig_type=std_logic lab=vss}
N 1940 -470 1940 -230 {lab=vcasp}
N 1940 -360 2000 -360 {lab=vcasp}
C {lab_pin.sym} 2000 -360 2 0 {name=l34 sig_type=std_logic lab=vcasp}
T {vcasp ~0.35 V} 1960 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -200 0 0 {name=MNCP l=\{core_length\} w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN1 / 4
2.5 uA} 1800 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -200 0 0 {name=l35 sig_type=std_logic lab=vcn}
N 1940 -200 1960 -200 {lab=vss}
C {lab_pin.sym} 1960 -200 2 0 {name=l36 sig_type=std_logic lab=vss}
N 1940 -170 1940 -130 {lab=ncp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -100 0 0 {name=MENC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -100 0 0 {name=l43 sig_type=std_logic lab=ena}
N 1940 -100 1960 -100 {lab=vss}
C {lab_pin.sym} 1960 -100 2 0 {name=l44 sig_type=std_logic lab=vss}
T {MNF stays on while en is low,
so MENC stacks a second off
device under MNCP} 1980 -80 0 0 0.2 0.2 {}
N 1940 -70 1940 100 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -500 0 0 {name=MPCN l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {~2.5 uA, long for
a flat vcasn} 2080 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -500 0 0 {name=l37 sig_type=std_logic lab=vpc}
N 2140 -530 2140 -600 {lab=vdd}
N 2140 -500 2160 -500 {lab=vdd}
C {lab_pin.sym} 2160 -500 2 0 {name=l38 sig_type=std_logic lab=vdd}
N 2140 -470 2140 -230 {lab=vcasn}
N 2140 -360 2200 -360 {lab=vcasn}
C {lab_pin.sym} 2200 -360 2 0 {name=l39 sig_type=std_logic lab=vcasn}
T {vcasn ~0.70 V} 2160 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -200 0 0 {name=MNCN l=6u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long diode, so vcasn
clears MN2 by ~0.4 V
and MNC2 keeps its
Vds at fast_hot, 1.08 V} 2160 -160 0 0 0.2 0.2 {}
N 2100 -200 2080 -200 {lab=vcasn}
N 2080 -200 2080 -260 {lab=vcasn}
N 2080 -260 2140 -260 {lab=vcasn}
N 2140 -200 2160 -200 {lab=vss}
C {lab_pin.sym} 2160 -200 2 0 {name=l40 sig_type=std_logic lab=vss}
N 2140 -170 2140 100 {lab=vss}

N 560 -520 560 -570 {lab=startb}
N 560 -570 2220 -570 {lab=startb}
N 2220 -570 2220 -500 {lab=startb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -500 0 0 {name=MSTC l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2260 -530 2260 -600 {lab=vdd}
N 2260 -500 2280 -500 {lab=vdd}
C {lab_pin.sym} 2280 -500 2 0 {name=l41 sig_type=std_logic lab=vdd}
N 2260 -470 2260 -420 {lab=vcasn}
N 2260 -420 2140 -420 {lab=vcasn}
C {lab_pin.sym} 820 -260 2 0 {name=l42 sig_type=std_logic lab=vcn}
