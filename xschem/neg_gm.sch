v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {neg_gm.sch    Cross-coupled negative-conductance cell} 0 -1000 0 0 0.4 0.4 {}
T {Gates AC-coupled and biased through rhigh, so the pair cannot latch at DC
and the tank nodes can sit low. Its own PMOS sources at X carry its DC current,
and the section's M2 loop sets their gate vpx, so M2 keeps its own current.} 0 -960 0 0 0.25 0.25 {}
C {iopin.sym} 20 -860 0 0 {name=p1 lab=vdd}
C {iopin.sym} 20 -830 0 0 {name=p2 lab=vss}
C {iopin.sym} 480 -640 0 0 {name=p3 lab=xp}
C {iopin.sym} 880 -640 0 0 {name=p4 lab=xn}
C {ipin.sym} 20 -800 0 0 {name=p5 lab=vgn}
C {ipin.sym} 20 -770 0 0 {name=p6 lab=vpx}
C {ipin.sym} 20 -740 0 0 {name=p7 lab=os}
C {ipin.sym} 20 -710 0 0 {name=p8 lab=osb}

T {PMOS sources at X, 6.5 units at vbp level
the half unit sets Q within the 20 uA unit step} 280 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -700 0 0 {name=MPA l=0.5u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -730 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -700 0 0 {name=l2 sig_type=std_logic lab=vpx}
N 300 -700 300 -730 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=MPC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -700 0 0 {name=l4 sig_type=std_logic lab=vpx}
N 420 -700 420 -730 {lab=vdd}
N 300 -670 300 -640 {lab=xp}
N 420 -670 420 -640 {lab=xp}
N 300 -640 420 -640 {lab=xp}
N 300 -640 300 -530 {lab=xp}
N 420 -640 480 -640 {lab=xp}

C {sg13g2_pr/sg13_lv_pmos.sym} 680 -700 0 0 {name=MPB l=0.5u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -730 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -700 0 0 {name=l6 sig_type=std_logic lab=vpx}
N 700 -700 700 -730 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MPD l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -730 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -700 0 0 {name=l8 sig_type=std_logic lab=vpx}
N 820 -700 820 -730 {lab=vdd}
N 700 -670 700 -640 {lab=xn}
N 820 -670 820 -640 {lab=xn}
N 700 -640 820 -640 {lab=xn}
N 700 -640 700 -530 {lab=xn}
N 820 -640 880 -640 {lab=xn}

T {Cross-coupled pair, four fingers of the vgn replica, ~85 uA a side,
4.0u: 4.1u lifts the slow corners but puts fast_hot Q near 1200} 320 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -500 0 0 {name=MNA l=0.13u w=4.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -470 0 0 {name=l9 sig_type=std_logic lab=vss}
N 300 -500 300 -470 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -500 0 0 {name=MNB l=0.13u w=4.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -470 0 0 {name=l10 sig_type=std_logic lab=vss}
N 700 -500 700 -470 {lab=vss}

T {gate coupling 96 fF,
about ten times the gate} 100 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 -560 0 0 {name=CA model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 -590 0 0 {name=l11 sig_type=std_logic lab=xn}
N 160 -530 160 -500 {lab=ga}
N 160 -500 260 -500 {lab=ga}
C {sg13g2_pr/cap_cmim.sym} 560 -560 0 0 {name=CB model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -590 0 0 {name=l12 sig_type=std_logic lab=xp}
N 560 -530 560 -500 {lab=gb}
N 560 -500 660 -500 {lab=gb}

T {~100 k from vgn, gates ~0.6 V} 180 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 160 -440 0 0 {name=RA w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 160 -500 160 -470 {lab=ga}
C {lab_pin.sym} 160 -410 0 0 {name=l13 sig_type=std_logic lab=vgn}
C {sg13g2_pr/rhigh.sym} 560 -440 0 0 {name=RB w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 560 -500 560 -470 {lab=gb}
C {lab_pin.sym} 560 -410 0 0 {name=l14 sig_type=std_logic lab=vgn}

T {hold to vgn while os is high} -60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -440 0 0 {name=MTNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 -440 0 0 {name=l15 sig_type=std_logic lab=os}
C {lab_pin.sym} 80 -410 0 0 {name=l16 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 80 -440 0 0 {name=l17 sig_type=std_logic lab=vss}
N 80 -470 80 -500 {lab=ga}
N 80 -500 160 -500 {lab=ga}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -440 0 0 {name=MTPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -440 0 0 {name=l18 sig_type=std_logic lab=osb}
C {lab_pin.sym} -20 -410 0 0 {name=l19 sig_type=std_logic lab=vgn}
C {lab_pin.sym} -20 -440 0 0 {name=l20 sig_type=std_logic lab=vdd}
N -20 -470 -20 -500 {lab=ga}
N -20 -500 80 -500 {lab=ga}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -440 0 0 {name=MTNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -440 0 0 {name=l21 sig_type=std_logic lab=os}
C {lab_pin.sym} 480 -410 0 0 {name=l22 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 480 -440 0 0 {name=l23 sig_type=std_logic lab=vss}
N 480 -470 480 -500 {lab=gb}
N 480 -500 560 -500 {lab=gb}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -440 0 0 {name=MTPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -440 0 0 {name=l24 sig_type=std_logic lab=osb}
C {lab_pin.sym} 380 -410 0 0 {name=l25 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 380 -440 0 0 {name=l26 sig_type=std_logic lab=vdd}
N 380 -470 380 -500 {lab=gb}
N 380 -500 480 -500 {lab=gb}
C {lab_wire.sym} 220 -500 0 0 {name=l27 sig_type=std_logic lab=ga}
C {lab_wire.sym} 620 -500 0 0 {name=l28 sig_type=std_logic lab=gb}
