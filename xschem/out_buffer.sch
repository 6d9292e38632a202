v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buffer.sch    Source-follower output buffer to the mixer switches} -300 -1200 0 0 0.4 0.4 {}
T {AC-coupled from X2 and biased through rhigh, so the output common mode
sits near 0.42 V and the mixer switch, its gate held at vdd, conducts.} -300 -1160 0 0 0.25 0.25 {}

T {Bias and hold inputs} -300 -960 0 0 0.3 0.3 {}
C {iopin.sym} 60 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} 60 0 0 1 {name=p2 lab=vss}
C {ipin.sym} 340 -500 0 0 {name=p3 lab=inp}
C {ipin.sym} 1040 -500 0 0 {name=p4 lab=inn}
C {opin.sym} 1040 -240 0 0 {name=p5 lab=outp}
C {opin.sym} 1740 -240 0 0 {name=p6 lab=outn}
C {ipin.sym} 200 -800 0 0 {name=p7 lab=vgb}
C {ipin.sym} -260 -860 0 0 {name=p8 lab=vbn}
C {ipin.sym} -260 -820 0 0 {name=p9 lab=os}
C {ipin.sym} -260 -780 0 0 {name=p10 lab=osb}

T {Supply rails} 160 -1040 0 0 0.2 0.2 {}
N 60 -1000 820 -1000 {lab=vdd}
N 820 -1000 1520 -1000 {lab=vdd}
N 60 0 820 0 {lab=vss}
N 820 0 1520 0 {lab=vss}

T {Gate line to both sides, ~0.95 V} 220 -580 0 0 0.2 0.2 {}
N 200 -800 200 -540 {lab=vgb}
N 200 -540 500 -540 {lab=vgb}
N 500 -540 600 -540 {lab=vgb}
N 600 -540 700 -540 {lab=vgb}
N 700 -540 1200 -540 {lab=vgb}
N 1200 -540 1300 -540 {lab=vgb}
N 1300 -540 1400 -540 {lab=vgb}

T {Coupling 0.49 pF from X2} 340 -380 0 0 0.2 0.2 {}
N 340 -500 400 -500 {lab=inp}
C {sg13g2_pr/cap_cmim.sym} 400 -470 0 0 {name=CA model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
N 400 -440 400 -400 {lab=gp}

T {~100 k} 510 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 -470 0 0 {name=RA w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 500 -540 500 -500 {lab=vgb}
N 500 -440 500 -400 {lab=gp}

T {Hold to vgb while os is high. The PMOS
conducts at 1.08 V and -20 C, where the
NMOS sees only ~0.15 V of gate drive.} 540 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -470 0 0 {name=MTNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -470 0 0 {name=l1 sig_type=std_logic lab=os}
C {lab_pin.sym} 600 -470 0 1 {name=l2 sig_type=std_logic lab=vss}
N 600 -540 600 -500 {lab=vgb}
N 600 -440 600 -400 {lab=gp}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -470 0 0 {name=MTPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -470 0 0 {name=l3 sig_type=std_logic lab=osb}
C {lab_pin.sym} 700 -470 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 700 -540 700 -500 {lab=vgb}
N 700 -440 700 -400 {lab=gp}

T {Half-size dummies take back
the channel charge at release} 540 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -330 0 0 {name=MDNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -330 0 0 {name=l5 sig_type=std_logic lab=osb}
C {lab_pin.sym} 600 -330 0 1 {name=l6 sig_type=std_logic lab=vss}
N 600 -400 600 -360 {lab=gp}
N 600 -300 640 -300 {lab=gp}
N 640 -300 640 -400 {lab=gp}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -330 0 0 {name=MDPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -330 0 0 {name=l7 sig_type=std_logic lab=os}
C {lab_pin.sym} 700 -330 0 1 {name=l8 sig_type=std_logic lab=vdd}
N 700 -400 700 -360 {lab=gp}
N 700 -300 740 -300 {lab=gp}
N 740 -300 740 -400 {lab=gp}

N 400 -400 500 -400 {lab=gp}
N 500 -400 600 -400 {lab=gp}
N 600 -400 640 -400 {lab=gp}
N 640 -400 700 -400 {lab=gp}
N 700 -400 740 -400 {lab=gp}
N 740 -400 780 -400 {lab=gp}

T {Follower, ~100 uA, source ~0.42 V.
Wider than its current needs, for gm} 860 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MFA l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -400 0 1 {name=l9 sig_type=std_logic lab=vss}
N 820 -1000 820 -430 {lab=vdd}
N 820 -370 820 -300 {lab=fp}
N 820 -300 820 -230 {lab=fp}

T {Series rppd of 1.2 squares: with the follower's
1/gm at 100 uA it sets the output pole where 800 ohm
did at 300 uA, worth about 3 dB of rejection at
915 MHz for 1.5 dB of gain} 860 -180 0 0 0.2 0.2 {}
N 820 -300 960 -300 {lab=fp}
C {sg13g2_pr/rppd.sym} 960 -270 0 0 {name=ROA w=1e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 960 -240 1040 -240 {lab=outp}

T {Sinks, 5 units, ~100 uA} 580 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MSA l=1u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 -200 0 1 {name=l11 sig_type=std_logic lab=vss}
N 820 -170 820 0 {lab=vss}

N 1040 -500 1100 -500 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1100 -470 0 0 {name=CB model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
N 1100 -440 1100 -400 {lab=gn}

C {sg13g2_pr/rhigh.sym} 1200 -470 0 0 {name=RB w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1200 -540 1200 -500 {lab=vgb}
N 1200 -440 1200 -400 {lab=gn}

C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -470 0 0 {name=MTNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -470 0 0 {name=l12 sig_type=std_logic lab=os}
C {lab_pin.sym} 1300 -470 0 1 {name=l13 sig_type=std_logic lab=vss}
N 1300 -540 1300 -500 {lab=vgb}
N 1300 -440 1300 -400 {lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -470 0 0 {name=MTPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -470 0 0 {name=l14 sig_type=std_logic lab=osb}
C {lab_pin.sym} 1400 -470 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 1400 -540 1400 -500 {lab=vgb}
N 1400 -440 1400 -400 {lab=gn}

C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -330 0 0 {name=MDNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 0 {name=l16 sig_type=std_logic lab=osb}
C {lab_pin.sym} 1300 -330 0 1 {name=l17 sig_type=std_logic lab=vss}
N 1300 -400 1300 -360 {lab=gn}
N 1300 -300 1340 -300 {lab=gn}
N 1340 -300 1340 -400 {lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -330 0 0 {name=MDPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -330 0 0 {name=l18 sig_type=std_logic lab=os}
C {lab_pin.sym} 1400 -330 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 1400 -400 1400 -360 {lab=gn}
N 1400 -300 1440 -300 {lab=gn}
N 1440 -300 1440 -400 {lab=gn}

N 1100 -400 1200 -400 {lab=gn}
N 1200 -400 1300 -400 {lab=gn}
N 1300 -400 1340 -400 {lab=gn}
N 1340 -400 1400 -400 {lab=gn}
N 1400 -400 1440 -400 {lab=gn}
N 1440 -400 1480 -400 {lab=gn}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MFB l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -400 0 1 {name=l20 sig_type=std_logic lab=vss}
N 1520 -1000 1520 -430 {lab=vdd}
N 1520 -370 1520 -300 {lab=fn}
N 1520 -300 1520 -230 {lab=fn}

N 1520 -300 1660 -300 {lab=fn}
C {sg13g2_pr/rppd.sym} 1660 -270 0 0 {name=ROB w=1e-6 l=1.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1660 -240 1740 -240 {lab=outn}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MSB l=1u w=40u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 -200 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1520 -170 1520 0 {lab=vss}
