v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buffer.sch    Source-follower output buffer to the mixer switches} 0 -760 0 0 0.4 0.4 {}
T {AC-coupled from X2 and biased through rhigh, so the output common mode
sits near 0.35 V and the mixer switch, its gate held at vdd, conducts.} 0 -720 0 0 0.25 0.25 {}
C {iopin.sym} 20 -620 0 0 {name=p1 lab=vdd}
C {iopin.sym} 20 -590 0 0 {name=p2 lab=vss}
C {ipin.sym} 20 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} 20 -530 0 0 {name=p4 lab=inn}
C {opin.sym} 20 -500 0 0 {name=p5 lab=outp}
C {opin.sym} 20 -470 0 0 {name=p6 lab=outn}
C {ipin.sym} 20 -440 0 0 {name=p7 lab=vgb}
C {ipin.sym} 20 -410 0 0 {name=p8 lab=vbn}
C {ipin.sym} 20 -380 0 0 {name=p9 lab=os}
C {ipin.sym} 20 -350 0 0 {name=p10 lab=osb}

T {Followers, 300 uA each, ~0.36 V} 200 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -560 0 0 {name=MFA l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -590 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -560 0 0 {name=l2 sig_type=std_logic lab=gp}
C {lab_pin.sym} 260 -560 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -530 0 0 {name=l4 sig_type=std_logic lab=fp}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -560 0 0 {name=MFB l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -590 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -560 0 0 {name=l6 sig_type=std_logic lab=gn}
C {lab_pin.sym} 460 -560 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -530 0 0 {name=l8 sig_type=std_logic lab=fn}

T {Sinks, 15 units, 300 uA each} 200 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -360 0 0 {name=MSA l=1u w=120u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -390 0 0 {name=l9 sig_type=std_logic lab=fp}
C {lab_pin.sym} 220 -360 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 -360 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -330 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -360 0 0 {name=MSB l=1u w=120u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -390 0 0 {name=l13 sig_type=std_logic lab=fn}
C {lab_pin.sym} 420 -360 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 460 -360 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -330 0 0 {name=l16 sig_type=std_logic lab=vss}

T {Coupling 0.49 pF from X2} 600 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -560 0 0 {name=CA model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -590 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 -530 0 0 {name=l18 sig_type=std_logic lab=gp}
C {sg13g2_pr/cap_cmim.sym} 740 -560 0 0 {name=CB model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 740 -590 0 0 {name=l19 sig_type=std_logic lab=inn}
C {lab_pin.sym} 740 -530 0 0 {name=l20 sig_type=std_logic lab=gn}

T {Gate bias ~100 k from vgb, gates ~0.9 V} 600 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 -360 0 0 {name=RA w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -390 0 0 {name=l21 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 640 -330 0 0 {name=l22 sig_type=std_logic lab=gp}
C {sg13g2_pr/rhigh.sym} 740 -360 0 0 {name=RB w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -390 0 0 {name=l23 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 740 -330 0 0 {name=l24 sig_type=std_logic lab=gn}

T {Hold switches to vgb while os is high} 200 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -160 0 0 {name=MTNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -190 0 0 {name=l25 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 220 -160 0 0 {name=l26 sig_type=std_logic lab=os}
C {lab_pin.sym} 260 -160 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -130 0 0 {name=l28 sig_type=std_logic lab=gp}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -160 0 0 {name=MTPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -190 0 0 {name=l29 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 340 -160 0 0 {name=l30 sig_type=std_logic lab=osb}
C {lab_pin.sym} 380 -160 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -130 0 0 {name=l32 sig_type=std_logic lab=gp}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -60 0 0 {name=MTNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -90 0 0 {name=l33 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 220 -60 0 0 {name=l34 sig_type=std_logic lab=os}
C {lab_pin.sym} 260 -60 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -30 0 0 {name=l36 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -60 0 0 {name=MTPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -90 0 0 {name=l37 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 340 -60 0 0 {name=l38 sig_type=std_logic lab=osb}
C {lab_pin.sym} 380 -60 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -30 0 0 {name=l40 sig_type=std_logic lab=gn}

T {Series 800 ohm: with the mixer load it adds a pole near 700 MHz,
worth about 3 dB of rejection at 915 MHz for 1.5 dB of gain} 600 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 -160 0 0 {name=ROA w=1e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -190 0 0 {name=l41 sig_type=std_logic lab=fp}
C {lab_pin.sym} 640 -130 0 0 {name=l42 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 740 -160 0 0 {name=ROB w=1e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -190 0 0 {name=l43 sig_type=std_logic lab=fn}
C {lab_pin.sym} 740 -130 0 0 {name=l44 sig_type=std_logic lab=outn}
