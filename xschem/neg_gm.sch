v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {neg_gm.sch    Cross-coupled negative-conductance cell} 0 -760 0 0 0.4 0.4 {}
T {Gates AC-coupled and biased through rhigh, so the pair cannot latch at DC
and the tank nodes can sit low. Its own PMOS sources carry its DC current,
so its transconductance is free of M2's source conductance.} 0 -720 0 0 0.25 0.25 {}
C {iopin.sym} 20 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} 20 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} 20 -540 0 0 {name=p3 lab=xp}
C {iopin.sym} 20 -510 0 0 {name=p4 lab=xn}
C {ipin.sym} 20 -480 0 0 {name=p5 lab=vgn}
C {ipin.sym} 20 -450 0 0 {name=p6 lab=vpx}
C {ipin.sym} 20 -420 0 0 {name=p7 lab=os}
C {ipin.sym} 20 -390 0 0 {name=p8 lab=osb}

T {PMOS sources at X, 6.5 units at vbp
their gate vpx comes from the section's M2 loop,
so they carry the pair and the sink less M2's own current} 200 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -560 0 0 {name=MPA l=0.5u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -590 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -560 0 0 {name=l2 sig_type=std_logic lab=vpx}
C {lab_pin.sym} 260 -560 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -530 0 0 {name=l4 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -560 0 0 {name=MPB l=0.5u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -590 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -560 0 0 {name=l6 sig_type=std_logic lab=vpx}
C {lab_pin.sym} 460 -560 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -530 0 0 {name=l8 sig_type=std_logic lab=xn}

C {sg13g2_pr/sg13_lv_pmos.sym} 640 -560 0 0 {name=MPC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -590 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -560 0 0 {name=l42 sig_type=std_logic lab=vpx}
C {lab_pin.sym} 660 -560 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -530 0 0 {name=l44 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -560 0 0 {name=MPD l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -590 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -560 0 0 {name=l46 sig_type=std_logic lab=vpx}
C {lab_pin.sym} 760 -560 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -530 0 0 {name=l48 sig_type=std_logic lab=xn}

T {Cross-coupled pair, four fingers of the vgn replica, ~100 uA each
kept to at most two thirds of the tank loss at fast_hot (F under 3)} 200 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -340 0 0 {name=MNA l=0.13u w=4.56u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -370 0 0 {name=l9 sig_type=std_logic lab=xp}
C {lab_pin.sym} 220 -340 0 0 {name=l10 sig_type=std_logic lab=ga}
C {lab_pin.sym} 260 -340 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -310 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -340 0 0 {name=MNB l=0.13u w=4.56u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -370 0 0 {name=l13 sig_type=std_logic lab=xn}
C {lab_pin.sym} 420 -340 0 0 {name=l14 sig_type=std_logic lab=gb}
C {lab_pin.sym} 460 -340 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -310 0 0 {name=l16 sig_type=std_logic lab=vss}

T {Gate coupling 96 fF, about 10x the gate} 600 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -340 0 0 {name=CA model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -370 0 0 {name=l17 sig_type=std_logic lab=xn}
C {lab_pin.sym} 640 -310 0 0 {name=l18 sig_type=std_logic lab=ga}
C {sg13g2_pr/cap_cmim.sym} 740 -340 0 0 {name=CB model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 740 -370 0 0 {name=l19 sig_type=std_logic lab=xp}
C {lab_pin.sym} 740 -310 0 0 {name=l20 sig_type=std_logic lab=gb}

T {Gate bias ~100 k from vgn, gates ~0.55 V} 600 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 -180 0 0 {name=RA w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -210 0 0 {name=l21 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 640 -150 0 0 {name=l22 sig_type=std_logic lab=ga}
C {sg13g2_pr/rhigh.sym} 740 -180 0 0 {name=RB w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -210 0 0 {name=l23 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 740 -150 0 0 {name=l24 sig_type=std_logic lab=gb}

T {Hold switches to vgn while os is high} 200 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -160 0 0 {name=MTNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -190 0 0 {name=l25 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 220 -160 0 0 {name=l26 sig_type=std_logic lab=os}
C {lab_pin.sym} 260 -160 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -130 0 0 {name=l28 sig_type=std_logic lab=ga}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -160 0 0 {name=MTPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -190 0 0 {name=l29 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 340 -160 0 0 {name=l30 sig_type=std_logic lab=osb}
C {lab_pin.sym} 380 -160 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -130 0 0 {name=l32 sig_type=std_logic lab=ga}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -60 0 0 {name=MTNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -90 0 0 {name=l33 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 220 -60 0 0 {name=l34 sig_type=std_logic lab=os}
C {lab_pin.sym} 260 -60 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -30 0 0 {name=l36 sig_type=std_logic lab=gb}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -60 0 0 {name=MTPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -90 0 0 {name=l37 sig_type=std_logic lab=vgn}
C {lab_pin.sym} 340 -60 0 0 {name=l38 sig_type=std_logic lab=osb}
C {lab_pin.sym} 380 -60 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -30 0 0 {name=l40 sig_type=std_logic lab=gb}
