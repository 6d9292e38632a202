v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_input.sch    Degenerated input transconductor into resonator 1} -300 -1200 0 0 0.4 0.4 {}
T {One tail sink per side with the degeneration between the sources, so it carries
no DC. The pair's DC current comes from folded PMOS sources at the tank nodes
and never flows through the active inductor's follower. The pair's gate level
comes from its own replica, so vgi is not used here.} -300 -1160 0 0 0.25 0.25 {}

T {Bias and hold inputs} -600 -960 0 0 0.3 0.3 {}
C {iopin.sym} -160 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 0 0 1 {name=p2 lab=vss}
C {ipin.sym} 340 -500 0 0 {name=p3 lab=inp}
C {ipin.sym} 1040 -500 0 0 {name=p4 lab=inn}
C {iopin.sym} 1600 -600 0 0 {name=p5 lab=outp}
C {iopin.sym} 900 -600 0 0 {name=p6 lab=outn}
C {ipin.sym} -560 -900 0 0 {name=p7 lab=vgi}
C {ipin.sym} -560 -860 0 0 {name=p8 lab=vbn}
C {ipin.sym} -560 -820 0 0 {name=p9 lab=vbp}
C {ipin.sym} -560 -780 0 0 {name=p10 lab=os}
C {ipin.sym} -560 -740 0 0 {name=p11 lab=osb}

T {Supply rails} -120 -1040 0 0 0.2 0.2 {}
N -160 -1000 -80 -1000 {lab=vdd}
N -80 -1000 120 -1000 {lab=vdd}
N 120 -1000 820 -1000 {lab=vdd}
N 820 -1000 1520 -1000 {lab=vdd}
N -160 0 -80 0 {lab=vss}
N -80 0 120 0 {lab=vss}
N 120 0 820 0 {lab=vss}
N 820 0 1520 0 {lab=vss}

T {Gate replica: two PMOS units into two pair
fingers, their sources on rppd at the tail level.
vgl ~0.70 V puts the tails at ~0.15 V (typical)
and tracks because the unit current is 1/R.} 300 -980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -900 0 0 {name=MPR l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -900 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -900 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 120 -1000 120 -930 {lab=vdd}
N 120 -870 120 -800 {lab=vgl}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -740 0 0 {name=MDR l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -740 0 1 {name=l3 sig_type=std_logic lab=vss}
N 120 -800 120 -770 {lab=vgl}
N 80 -740 60 -740 {lab=vgl}
N 60 -740 60 -800 {lab=vgl}
N 60 -800 120 -800 {lab=vgl}
N 120 -710 120 -670 {lab=sr}
C {sg13g2_pr/rppd.sym} 120 -640 0 0 {name=RR w=2e-6 l=37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 120 -610 120 0 {lab=vss}

T {Boost while os is high: twelve more units
into ten more fingers on R/5 (the header
drop takes the rest), so vgl rises with vbp
near its level. Without it
the folded sources lift X1 to ~0.9 V before
the pair conducts.} -560 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -900 0 0 {name=MHB l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -900 0 0 {name=l31 sig_type=std_logic lab=osb}
C {lab_pin.sym} -80 -900 0 1 {name=l32 sig_type=std_logic lab=vdd}
N -80 -1000 -80 -930 {lab=vdd}
N -80 -870 -80 -830 {lab=hb}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -800 0 0 {name=MPRB l=0.5u w=96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -800 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -80 -800 0 1 {name=l34 sig_type=std_logic lab=vdd}
N -80 -770 -80 -700 {lab=vgl}
N -80 -700 -80 -670 {lab=vgl}
N -80 -700 60 -700 {lab=vgl}
N 60 -700 60 -740 {lab=vgl}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -640 0 0 {name=MDRB l=0.13u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -640 0 1 {name=l35 sig_type=std_logic lab=vss}
N -120 -640 -140 -640 {lab=vgl}
N -140 -640 -140 -700 {lab=vgl}
N -140 -700 -80 -700 {lab=vgl}
N -80 -610 -80 -550 {lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -520 0 0 {name=MSB l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -520 0 0 {name=l36 sig_type=std_logic lab=os}
C {lab_pin.sym} -80 -520 0 1 {name=l37 sig_type=std_logic lab=vss}
N -80 -490 -80 -450 {lab=srb}
C {sg13g2_pr/rppd.sym} -80 -420 0 0 {name=RRB w=10e-6 l=37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -80 -390 -80 0 {lab=vss}

T {Gate line to both sides} 220 -580 0 0 0.2 0.2 {}
N 120 -800 200 -800 {lab=vgl}
C {lab_pin.sym} 200 -800 0 1 {name=l30 sig_type=std_logic lab=vgl}
N 200 -800 200 -760 {lab=vgl}
N 200 -760 200 -540 {lab=vgl}

T {Pulls vgl to vss while vbp is high (disabled),
so the wide pair leaks less. At most ~50 nA
against the replica's 40 uA when enabled.} 320 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -700 0 0 {name=MOFF l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -700 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 -700 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -670 0 1 {name=l40 sig_type=std_logic lab=vss}
N 280 -730 280 -760 {lab=vgl}
N 280 -760 200 -760 {lab=vgl}
N 200 -540 500 -540 {lab=vgl}
N 500 -540 600 -540 {lab=vgl}
N 600 -540 700 -540 {lab=vgl}
N 700 -540 1200 -540 {lab=vgl}
N 1200 -540 1300 -540 {lab=vgl}
N 1300 -540 1400 -540 {lab=vgl}

T {Input coupling 1 pF} 340 -380 0 0 0.2 0.2 {}
N 340 -500 400 -500 {lab=inp}
C {sg13g2_pr/cap_cmim.sym} 400 -470 0 0 {name=CA model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
N 400 -440 400 -400 {lab=gp}

T {~50 k} 510 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 -470 0 0 {name=RA w=0.5e-6 l=18.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 500 -540 500 -500 {lab=vgl}
N 500 -440 500 -400 {lab=gp}

T {Hold to vgl while os is high. The PMOS
conducts at 1.08 V and -20 C, where the
NMOS sees only ~0.4 V of gate drive.} 540 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -470 0 0 {name=MTNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -470 0 0 {name=l4 sig_type=std_logic lab=os}
C {lab_pin.sym} 600 -470 0 1 {name=l5 sig_type=std_logic lab=vss}
N 600 -540 600 -500 {lab=vgl}
N 600 -440 600 -400 {lab=gp}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -470 0 0 {name=MTPA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -470 0 0 {name=l6 sig_type=std_logic lab=osb}
C {lab_pin.sym} 700 -470 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 700 -540 700 -500 {lab=vgl}
N 700 -440 700 -400 {lab=gp}

T {Half-size dummies take back
the channel charge at release} 540 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -330 0 0 {name=MDNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -330 0 0 {name=l8 sig_type=std_logic lab=osb}
C {lab_pin.sym} 600 -330 0 1 {name=l9 sig_type=std_logic lab=vss}
N 600 -400 600 -360 {lab=gp}
N 600 -300 640 -300 {lab=gp}
N 640 -300 640 -400 {lab=gp}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -330 0 0 {name=MDPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -330 0 0 {name=l10 sig_type=std_logic lab=os}
C {lab_pin.sym} 700 -330 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 700 -400 700 -360 {lab=gp}
N 700 -300 740 -300 {lab=gp}
N 740 -300 740 -400 {lab=gp}

N 400 -400 500 -400 {lab=gp}
N 500 -400 600 -400 {lab=gp}
N 600 -400 640 -400 {lab=gp}
N 640 -400 700 -400 {lab=gp}
N 700 -400 740 -400 {lab=gp}
N 740 -400 780 -400 {lab=gp}

T {Folded PMOS sources, 28 units, ~550 uA,
fewer than the tails, whose lower drain
voltage costs them ~8%} 860 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -760 0 0 {name=MPA l=0.5u w=224u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -760 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 -760 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 820 -1000 820 -790 {lab=vdd}
N 820 -730 820 -600 {lab=outn}
N 820 -600 820 -430 {lab=outn}
N 820 -600 900 -600 {lab=outn}

T {Input pair, 4 um fingers in weak inversion:
~550 uA, gm ~10 mS, saturated with
~0.15 V across it (typical)} 860 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MA l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -400 0 1 {name=l14 sig_type=std_logic lab=vss}
N 820 -370 820 -300 {lab=sp}
N 820 -300 820 -230 {lab=sp}

T {Degeneration ~50 ohm differential} 1120 -280 0 0 0.2 0.2 {}
N 820 -300 1100 -300 {lab=sp}
C {sg13g2_pr/rppd.sym} 1100 -270 0 0 {name=RD w=4e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1100 -240 1520 -240 {lab=sn}

T {Tail sinks, 30 units, ~550 uA} 860 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MTA l=1u w=240u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
N 820 -170 820 0 {lab=vss}

N 1040 -500 1100 -500 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1100 -470 0 0 {name=CB model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
N 1100 -440 1100 -400 {lab=gn}

C {sg13g2_pr/rhigh.sym} 1200 -470 0 0 {name=RB w=0.5e-6 l=18.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1200 -540 1200 -500 {lab=vgl}
N 1200 -440 1200 -400 {lab=gn}

C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -470 0 0 {name=MTNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -470 0 0 {name=l17 sig_type=std_logic lab=os}
C {lab_pin.sym} 1300 -470 0 1 {name=l18 sig_type=std_logic lab=vss}
N 1300 -540 1300 -500 {lab=vgl}
N 1300 -440 1300 -400 {lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -470 0 0 {name=MTPB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -470 0 0 {name=l19 sig_type=std_logic lab=osb}
C {lab_pin.sym} 1400 -470 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 1400 -540 1400 -500 {lab=vgl}
N 1400 -440 1400 -400 {lab=gn}

C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -330 0 0 {name=MDNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 0 {name=l21 sig_type=std_logic lab=osb}
C {lab_pin.sym} 1300 -330 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1300 -400 1300 -360 {lab=gn}
N 1300 -300 1340 -300 {lab=gn}
N 1340 -300 1340 -400 {lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -330 0 0 {name=MDPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -330 0 0 {name=l23 sig_type=std_logic lab=os}
C {lab_pin.sym} 1400 -330 0 1 {name=l24 sig_type=std_logic lab=vdd}
N 1400 -400 1400 -360 {lab=gn}
N 1400 -300 1440 -300 {lab=gn}
N 1440 -300 1440 -400 {lab=gn}

N 1100 -400 1200 -400 {lab=gn}
N 1200 -400 1300 -400 {lab=gn}
N 1300 -400 1340 -400 {lab=gn}
N 1340 -400 1400 -400 {lab=gn}
N 1400 -400 1440 -400 {lab=gn}
N 1440 -400 1480 -400 {lab=gn}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -760 0 0 {name=MPB l=0.5u w=224u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -760 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 -760 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 1520 -1000 1520 -790 {lab=vdd}
N 1520 -730 1520 -600 {lab=outp}
N 1520 -600 1520 -430 {lab=outp}
N 1520 -600 1600 -600 {lab=outp}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MB l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -400 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1520 -370 1520 -240 {lab=sn}
N 1520 -240 1520 -230 {lab=sn}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MTB l=1u w=240u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 -200 0 1 {name=l29 sig_type=std_logic lab=vss}
N 1520 -170 1520 0 {lab=vss}
