v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_couple.sch    Degenerated coupling transconductor, about unity gain} 0 -860 0 0 0.4 0.4 {}
T {One tail sink per side with the degeneration between the sources, so it carries
no DC. The pair's DC current comes from folded PMOS sources at the tank nodes
and never flows through the active inductor's follower.} 0 -820 0 0 0.25 0.25 {}
C {iopin.sym} 20 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} 20 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} 20 -640 0 0 {name=p3 lab=inp}
C {ipin.sym} 20 -610 0 0 {name=p4 lab=inn}
C {iopin.sym} 20 -580 0 0 {name=p5 lab=outp}
C {iopin.sym} 20 -550 0 0 {name=p6 lab=outn}
C {ipin.sym} 20 -520 0 0 {name=p7 lab=vgi}
C {ipin.sym} 20 -490 0 0 {name=p8 lab=vbn}
C {ipin.sym} 20 -460 0 0 {name=p9 lab=vbp}
C {ipin.sym} 20 -430 0 0 {name=p10 lab=os}
C {ipin.sym} 20 -400 0 0 {name=p11 lab=osb}

T {Folded PMOS sources, 8 units, 160 uA each} 200 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -680 0 0 {name=MPA l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -710 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -680 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 260 -680 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -650 0 0 {name=l4 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -680 0 0 {name=MPB l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -710 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -680 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 -680 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -650 0 0 {name=l8 sig_type=std_logic lab=outp}

T {Coupling pair, 160 uA each, sources ~0.19 V
degenerated so a 10 mV input keeps resonator 2 linear} 200 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -480 0 0 {name=MA l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -510 0 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 -480 0 0 {name=l10 sig_type=std_logic lab=gp}
C {lab_pin.sym} 260 -480 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -450 0 0 {name=l12 sig_type=std_logic lab=sp}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -480 0 0 {name=MB l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -510 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 -480 0 0 {name=l14 sig_type=std_logic lab=gn}
C {lab_pin.sym} 460 -480 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -450 0 0 {name=l16 sig_type=std_logic lab=sn}

T {Degeneration ~330 ohm differential} 560 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -440 0 0 {name=RD w=2e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -470 0 0 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 600 -410 0 0 {name=l18 sig_type=std_logic lab=sn}

T {Tail sinks, 8 units, 160 uA each} 200 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -300 0 0 {name=MTA l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -330 0 0 {name=l19 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 -300 0 0 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 -300 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -270 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -300 0 0 {name=MTB l=1u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -330 0 0 {name=l23 sig_type=std_logic lab=sn}
C {lab_pin.sym} 420 -300 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 460 -300 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -270 0 0 {name=l26 sig_type=std_logic lab=vss}

T {Coupling 0.5 pF from X1} 700 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 -680 0 0 {name=CA model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 740 -710 0 0 {name=l27 sig_type=std_logic lab=inp}
C {lab_pin.sym} 740 -650 0 0 {name=l28 sig_type=std_logic lab=gp}
C {sg13g2_pr/cap_cmim.sym} 840 -680 0 0 {name=CB model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -710 0 0 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} 840 -650 0 0 {name=l30 sig_type=std_logic lab=gn}

T {Gate bias ~50 k from vgi} 700 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 740 -480 0 0 {name=RA w=0.5e-6 l=18.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -510 0 0 {name=l31 sig_type=std_logic lab=vgi}
C {lab_pin.sym} 740 -450 0 0 {name=l32 sig_type=std_logic lab=gp}
C {sg13g2_pr/rhigh.sym} 840 -480 0 0 {name=RB w=0.5e-6 l=18.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -510 0 0 {name=l33 sig_type=std_logic lab=vgi}
C {lab_pin.sym} 840 -450 0 0 {name=l34 sig_type=std_logic lab=gn}

T {Hold switches to vgi while os is high} 700 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -300 0 0 {name=MTNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -330 0 0 {name=l35 sig_type=std_logic lab=vgi}
C {lab_pin.sym} 720 -300 0 0 {name=l36 sig_type=std_logic lab=os}
C {lab_pin.sym} 760 -300 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -270 0 0 {name=l38 sig_type=std_logic lab=gp}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -300 0 0 {name=MTPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -330 0 0 {name=l39 sig_type=std_logic lab=vgi}
C {lab_pin.sym} 840 -300 0 0 {name=l40 sig_type=std_logic lab=osb}
C {lab_pin.sym} 880 -300 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -270 0 0 {name=l42 sig_type=std_logic lab=gp}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -200 0 0 {name=MTNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -230 0 0 {name=l43 sig_type=std_logic lab=vgi}
C {lab_pin.sym} 720 -200 0 0 {name=l44 sig_type=std_logic lab=os}
C {lab_pin.sym} 760 -200 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 -170 0 0 {name=l46 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -200 0 0 {name=MTPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -230 0 0 {name=l47 sig_type=std_logic lab=vgi}
C {lab_pin.sym} 840 -200 0 0 {name=l48 sig_type=std_logic lab=osb}
C {lab_pin.sym} 880 -200 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -170 0 0 {name=l50 sig_type=std_logic lab=gn}
