v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wake_hold.sch    Core-valid detector, hold one-shot and hold drivers} 0 -860 0 0 0.4 0.4 {}
T {The hold starts at the enable edge and is timed from the moment the detector sees the
core valid. os is high while en is low or the hold runs, and both timing capacitors
are emptied within a few ns of en falling, so a short off time still gives a full hold.} 0 -810 0 0 0.25 0.25 {}

C {iopin.sym} 100 -600 0 0 {name=p1 lab=vdd}
N 100 -600 3000 -600 {lab=vdd}
C {iopin.sym} 100 100 0 0 {name=p2 lab=vss}
N 100 100 3000 100 {lab=vss}
C {ipin.sym} 0 -440 0 0 {name=p3 lab=ena}
C {ipin.sym} 0 -400 0 0 {name=p4 lab=enb}
C {ipin.sym} 0 -360 0 0 {name=p5 lab=vpc}
C {ipin.sym} 0 -320 0 0 {name=p6 lab=vbn}

T {Detector: an NMOS unit on vbn against
15 uA from vpc, so det falls once vbn is
within ~10 mV of the level that the core
sets. MDETS turns it off once run is set.} 160 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -520 0 0 {name=MDETS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -520 0 0 {name=l1 sig_type=std_logic lab=run}
N 220 -550 220 -600 {lab=vdd}
N 220 -520 240 -520 {lab=vdd}
C {lab_pin.sym} 240 -520 2 0 {name=l2 sig_type=std_logic lab=vdd}
N 220 -490 220 -450 {lab=dets}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -420 0 0 {name=MDETP l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {15 uA} 100 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -420 0 0 {name=l3 sig_type=std_logic lab=vpc}
N 220 -420 240 -420 {lab=vdd}
C {lab_pin.sym} 240 -420 2 0 {name=l4 sig_type=std_logic lab=vdd}
N 220 -390 220 -290 {lab=det}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -260 0 0 {name=MDETE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -260 0 0 {name=l5 sig_type=std_logic lab=ena}
N 220 -260 240 -260 {lab=vss}
C {lab_pin.sym} 240 -260 2 0 {name=l6 sig_type=std_logic lab=vss}
N 220 -230 220 -170 {lab=ndet}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -140 0 0 {name=MDETN l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS unit
20 uA when valid} 80 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -140 0 0 {name=l7 sig_type=std_logic lab=vbn}
N 220 -140 240 -140 {lab=vss}
C {lab_pin.sym} 240 -140 2 0 {name=l8 sig_type=std_logic lab=vss}
N 220 -110 220 100 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -420 0 0 {name=MDETU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -420 0 0 {name=l9 sig_type=std_logic lab=ena}
N 360 -450 360 -600 {lab=vdd}
N 360 -420 380 -420 {lab=vdd}
C {lab_pin.sym} 380 -420 2 0 {name=l10 sig_type=std_logic lab=vdd}
N 360 -390 360 -340 {lab=det}
N 360 -340 220 -340 {lab=det}
N 360 -340 460 -340 {lab=det}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 -340 0 0 {name=xdet VDD=vdd VSS=vss prefix=sg13g2_ }
N 540 -340 700 -340 {lab=vok}

T {Run latch
set by vok, cleared by en low} 660 -460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 760 -320 0 0 {name=xlat2 VDD=vdd VSS=vss prefix=sg13g2_ }
N 820 -320 860 -320 {lab=latb}
N 860 -320 860 -250 {lab=latb}
N 860 -250 680 -250 {lab=latb}
N 680 -250 680 -160 {lab=latb}
N 680 -160 700 -160 {lab=latb}
C {lab_pin.sym} 700 -200 0 0 {name=l11 sig_type=std_logic lab=enb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 760 -180 0 0 {name=xlat1 VDD=vdd VSS=vss prefix=sg13g2_ }
N 820 -180 1000 -180 {lab=run}
N 880 -180 880 -270 {lab=run}
N 880 -270 690 -270 {lab=run}
N 690 -270 690 -300 {lab=run}
N 690 -300 700 -300 {lab=run}
N 940 -180 940 -140 {lab=run}
C {opin.sym} 940 -140 0 0 {name=p7 lab=run}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 -180 0 0 {name=xrunb VDD=vdd VSS=vss prefix=sg13g2_ }
N 1080 -180 1100 -180 {lab=runb}
N 1100 -180 1100 -480 {lab=runb}
N 1100 -180 1100 60 {lab=runb}

T {Boost stage
RO1 57 k, CO1 1.5 pF: boost
ends ~60 ns after run is set} 1120 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -480 0 0 {name=MOC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 -480 1220 -480 {lab=runb}
N 1260 -510 1260 -600 {lab=vdd}
N 1260 -480 1280 -480 {lab=vdd}
C {lab_pin.sym} 1280 -480 2 0 {name=l12 sig_type=std_logic lab=vdd}
N 1260 -450 1260 -430 {lab=rtop1}
C {sg13g2_pr/rppd.sym} 1260 -400 0 0 {name=RO1 w=0.5e-6 l=110e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1260 -370 1260 -300 {lab=boostrc}
N 1260 -300 1260 -230 {lab=boostrc}
C {sg13g2_pr/cap_cmim.sym} 1260 -200 0 0 {name=CO1 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 1260 -170 1260 100 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -240 0 0 {name=MOR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {empties CO1} 1060 -320 0 0 0.2 0.2 {}
N 1100 -240 1120 -240 {lab=runb}
N 1160 -270 1160 -300 {lab=boostrc}
N 1160 -300 1260 -300 {lab=boostrc}
N 1160 -210 1160 100 {lab=vss}
N 1160 -240 1180 -240 {lab=vss}
C {lab_pin.sym} 1180 -240 2 0 {name=l13 sig_type=std_logic lab=vss}
N 1260 -300 1380 -300 {lab=boostrc}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1420 -300 0 0 {name=xearly VDD=vdd VSS=vss prefix=sg13g2_ }
N 1460 -300 1500 -300 {lab=earlyb}
N 1500 -300 1500 -400 {lab=earlyb}
N 1500 -400 1540 -400 {lab=earlyb}
N 1500 -300 1500 -160 {lab=earlyb}
N 1500 -160 1900 -160 {lab=earlyb}
C {lab_pin.sym} 1540 -440 0 0 {name=l14 sig_type=std_logic lab=ena}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 -420 0 0 {name=xboostb VDD=vdd VSS=vss prefix=sg13g2_ }
N 1660 -420 1720 -420 {lab=boostb}
N 1690 -420 1690 -470 {lab=boostb}
C {opin.sym} 1690 -470 0 0 {name=p8 lab=boostb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1760 -420 0 0 {name=xboost VDD=vdd VSS=vss prefix=sg13g2_ }
N 1800 -420 1860 -420 {lab=boost}
C {opin.sym} 1860 -420 0 0 {name=p9 lab=boost}

T {Hold stage
RO2 95 k, CO2 1.5 pF: the
hold ends ~100 ns after boost} 1920 -760 0 0 0.2 0.2 {}
N 1900 -480 1900 -240 {lab=earlyb}
N 1900 -240 1900 -160 {lab=earlyb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -480 0 0 {name=MOC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1900 -480 2020 -480 {lab=earlyb}
N 2060 -510 2060 -600 {lab=vdd}
N 2060 -480 2080 -480 {lab=vdd}
C {lab_pin.sym} 2080 -480 2 0 {name=l15 sig_type=std_logic lab=vdd}
N 2060 -450 2060 -430 {lab=rtop2}
C {sg13g2_pr/rppd.sym} 2060 -400 0 0 {name=RO2 w=0.5e-6 l=185e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2060 -370 2060 -300 {lab=oneshot}
N 2060 -300 2060 -230 {lab=oneshot}
C {sg13g2_pr/cap_cmim.sym} 2060 -200 0 0 {name=CO2 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
N 2060 -170 2060 100 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -240 0 0 {name=MOR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1900 -240 1920 -240 {lab=earlyb}
N 1960 -270 1960 -300 {lab=oneshot}
N 1960 -300 2060 -300 {lab=oneshot}
N 1960 -210 1960 100 {lab=vss}
N 1960 -240 1980 -240 {lab=vss}
C {lab_pin.sym} 1980 -240 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -240 0 0 {name=MOR3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {empties CO2
on en low} 2180 -200 0 0 0.2 0.2 {}
N 1100 60 2100 60 {lab=runb}
N 2100 60 2100 -240 {lab=runb}
N 2100 -240 2120 -240 {lab=runb}
N 2160 -270 2160 -300 {lab=oneshot}
N 2160 -300 2060 -300 {lab=oneshot}
N 2160 -210 2160 100 {lab=vss}
N 2160 -240 2180 -240 {lab=vss}
C {lab_pin.sym} 2180 -240 2 0 {name=l17 sig_type=std_logic lab=vss}
N 2160 -300 2260 -300 {lab=oneshot}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2300 -300 0 0 {name=xdone1 VDD=vdd VSS=vss prefix=sg13g2_ }
N 2340 -300 2380 -300 {lab=doneb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2420 -300 0 0 {name=xdone2 VDD=vdd VSS=vss prefix=sg13g2_ }
N 2460 -300 2520 -300 {lab=done}

T {Hold drivers
os is high while en is low or the hold runs.
inv_8 stages drive ~16 switch pairs and their
dummies on each line. The pass gate on the osb
path matches the inv_2 on the os path, so the
dummies switch with their switches.} 2500 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 -260 0 0 {name=l18 sig_type=std_logic lab=run}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2580 -280 0 0 {name=xhold VDD=vdd VSS=vss prefix=sg13g2_ }
N 2640 -280 2680 -280 {lab=hold}
N 2680 -280 2680 -360 {lab=hold}
N 2680 -360 2700 -360 {lab=hold}
N 2680 -280 2680 -200 {lab=hold}
N 2680 -200 2730 -200 {lab=hold}
T {always on, delay
of one inv_2} 2800 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -220 1 0 {name=MDLN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 -240 0 0 {name=l19 sig_type=std_logic lab=vdd}
N 2760 -200 2760 -180 {lab=vss}
C {lab_pin.sym} 2760 -180 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -120 3 0 {name=MDLP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2760 -100 0 0 {name=l21 sig_type=std_logic lab=vss}
N 2760 -140 2760 -160 {lab=vdd}
C {lab_pin.sym} 2760 -160 2 0 {name=l22 sig_type=std_logic lab=vdd}
N 2730 -200 2730 -140 {lab=hold}
N 2790 -200 2790 -140 {lab=holdd}
N 2790 -200 2840 -200 {lab=holdd}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2740 -360 0 0 {name=xholdb VDD=vdd VSS=vss prefix=sg13g2_ }
N 2780 -360 2840 -360 {lab=holdb}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2880 -360 0 0 {name=xos VDD=vdd VSS=vss prefix=sg13g2_ }
N 2920 -360 2980 -360 {lab=os}
C {opin.sym} 2980 -360 0 0 {name=p10 lab=os}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 2880 -200 0 0 {name=xosb VDD=vdd VSS=vss prefix=sg13g2_ }
N 2920 -200 2980 -200 {lab=osb}
C {opin.sym} 2980 -200 0 0 {name=p11 lab=osb}
