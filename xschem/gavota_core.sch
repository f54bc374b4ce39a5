v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INV1P: two unit fingers
unit inverter: pMOS 2.4/2, nMOS 0.15/20, trip near
0.18 V at 1.5 nA (tt), gate areas 4.8 and 3 um2 for matching} -60 -220 0 0 0.3 0.3 {}
T {INV1N: two unit fingers,
interleaved with INV1P in the layout} 460 -160 0 0 0.3 0.3 {}
T {unit-size dummies at the row ends,
gates tied off} 1040 -160 0 0 0.3 0.3 {}
T {calibration inverter, pull-up half (on while cal_g is low):
pMOS into cal_up, nMOS pair out of cal_upn} -60 240 0 0 0.3 0.3 {}
T {calibration inverter, pull-down half (on while cal_g is high):
nMOS pair out of cal_dn, pMOS into cal_dnp} 540 240 0 0 0.3 0.3 {}
T {half-unit pMOS 1.2/2 to halve
the trim path current} 960 330 0 0 0.3 0.3 {}
T {switches sized as before: pMOS 4/0.13
(its source sits near 0.3 V), nMOS 0.3/0.13} 960 450 0 0 0.3 0.3 {}
T {half-size dummy switch on the opposite
phase takes back part of the switch charge} 960 610 0 0 0.3 0.3 {}
T {two unit nMOS strips in series make a half-unit
nMOS at the unit's current density} 960 800 0 0 0.3 0.3 {}
N -80 -100 1360 -100 {lab=vdd}
N -80 100 1360 100 {lab=vss}
N 20 -100 20 -70 {lab=vdd}
N 20 -40 60 -40 {lab=vdd}
N 60 -40 60 -100 {lab=vdd}
N 20 -10 20 10 {lab=a_p}
N 20 0 80 0 {lab=a_p}
N -20 -40 -20 40 {lab=inp}
N -60 0 -20 0 {lab=inp}
N 20 70 20 100 {lab=vss}
N 20 40 60 40 {lab=vss}
N 60 40 60 100 {lab=vss}
N 280 -100 280 -70 {lab=vdd}
N 280 -40 320 -40 {lab=vdd}
N 320 -40 320 -100 {lab=vdd}
N 280 -10 280 10 {lab=a_p}
N 280 0 340 0 {lab=a_p}
N 240 -40 240 40 {lab=inp}
N 200 0 240 0 {lab=inp}
N 280 70 280 100 {lab=vss}
N 280 40 320 40 {lab=vss}
N 320 40 320 100 {lab=vss}
N 540 -100 540 -70 {lab=vdd}
N 540 -40 580 -40 {lab=vdd}
N 580 -40 580 -100 {lab=vdd}
N 540 -10 540 10 {lab=a_n}
N 540 0 600 0 {lab=a_n}
N 500 -40 500 40 {lab=inn}
N 460 0 500 0 {lab=inn}
N 540 70 540 100 {lab=vss}
N 540 40 580 40 {lab=vss}
N 580 40 580 100 {lab=vss}
N 800 -100 800 -70 {lab=vdd}
N 800 -40 840 -40 {lab=vdd}
N 840 -40 840 -100 {lab=vdd}
N 800 -10 800 10 {lab=a_n}
N 800 0 860 0 {lab=a_n}
N 760 -40 760 40 {lab=inn}
N 720 0 760 0 {lab=inn}
N 800 70 800 100 {lab=vss}
N 800 40 840 40 {lab=vss}
N 840 40 840 100 {lab=vss}
N 1100 -100 1100 -70 {lab=vdd}
N 1100 -40 1140 -40 {lab=vdd}
N 1140 -40 1140 -100 {lab=vdd}
N 1100 -10 1060 -10 {lab=vdd}
N 1060 -10 1060 -40 {lab=vdd}
N 1060 -40 1060 -100 {lab=vdd}
N 1100 70 1100 100 {lab=vss}
N 1100 40 1140 40 {lab=vss}
N 1140 40 1140 100 {lab=vss}
N 1100 10 1060 10 {lab=vss}
N 1060 10 1060 40 {lab=vss}
N 1060 40 1060 100 {lab=vss}
N 1300 -100 1300 -70 {lab=vdd}
N 1300 -40 1340 -40 {lab=vdd}
N 1340 -40 1340 -100 {lab=vdd}
N 1300 -10 1260 -10 {lab=vdd}
N 1260 -10 1260 -40 {lab=vdd}
N 1260 -40 1260 -100 {lab=vdd}
N 1300 70 1300 100 {lab=vss}
N 1300 40 1340 40 {lab=vss}
N 1340 40 1340 100 {lab=vss}
N 1300 10 1260 10 {lab=vss}
N 1260 10 1260 40 {lab=vss}
N 1260 40 1260 100 {lab=vss}
C {devices/ipin.sym} -80 -420 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -80 -390 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 100 -420 0 0 {name=p4 lab=a_p}
C {devices/opin.sym} 100 -390 0 0 {name=p5 lab=a_n}
C {devices/opin.sym} 100 -360 0 0 {name=p6 lab=cal_up}
C {devices/opin.sym} 100 -330 0 0 {name=p7 lab=cal_dn}
C {devices/opin.sym} 100 -300 0 0 {name=p3 lab=cal_upn}
C {devices/opin.sym} 100 -270 0 0 {name=p12 lab=cal_dnp}
C {devices/ipin.sym} -80 -360 0 0 {name=p8 lab=cal_g}
C {devices/ipin.sym} -80 -330 0 0 {name=p11 lab=cal_gb}
C {devices/iopin.sym} 100 -240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 100 -210 0 0 {name=p10 lab=vss}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -80 100 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MP1PA l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN1PA l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} 80 0 0 1 {name=l4 lab=a_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -40 0 0 {name=MP1PB l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 40 0 0 {name=MN1PB l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 0 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 lab=a_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -40 0 0 {name=MP1NA l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=MN1NA l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 0 0 0 {name=l7 lab=inn}
C {devices/lab_pin.sym} 600 0 0 1 {name=l8 lab=a_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -40 0 0 {name=MP1NB l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 40 0 0 {name=MN1NB l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 0 0 0 {name=l9 lab=inn}
C {devices/lab_pin.sym} 860 0 0 1 {name=l10 lab=a_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -40 0 0 {name=MPD1 l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 40 0 0 {name=MND1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -40 0 0 {name=MPD2 l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 40 0 0 {name=MND2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MCPU l=2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 360 0 0 {name=l31 lab=inp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 20 360 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 390 0 1 {name=l34 lab=cpu}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MSWPU l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 480 0 0 {name=l35 lab=cal_g}
C {devices/lab_pin.sym} 20 450 0 1 {name=l36 lab=cpu}
C {devices/lab_pin.sym} 20 480 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 20 510 0 1 {name=l38 lab=cal_up}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 480 0 0 {name=MDSWPU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 480 0 0 {name=l39 lab=cal_gb}
C {devices/lab_pin.sym} 260 450 0 1 {name=l40 lab=cpu}
C {devices/lab_pin.sym} 260 480 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 260 510 0 1 {name=l42 lab=cpu}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MSWNU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 640 0 0 {name=l43 lab=cal_gb}
C {devices/lab_pin.sym} 20 610 0 1 {name=l44 lab=cal_upn}
C {devices/lab_pin.sym} 20 640 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 20 670 0 1 {name=l46 lab=cnu}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 640 0 0 {name=MDSWNU l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 640 0 0 {name=l47 lab=cal_g}
C {devices/lab_pin.sym} 260 610 0 1 {name=l48 lab=cnu}
C {devices/lab_pin.sym} 260 640 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 260 670 0 1 {name=l50 lab=cnu}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=MCNU1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 760 0 0 {name=l51 lab=inp}
C {devices/lab_pin.sym} 20 730 0 1 {name=l52 lab=cnu}
C {devices/lab_pin.sym} 20 760 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 20 790 0 1 {name=l54 lab=cnu_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MCNU2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 880 0 0 {name=l55 lab=inp}
C {devices/lab_pin.sym} 20 850 0 1 {name=l56 lab=cnu_mid}
C {devices/lab_pin.sym} 20 880 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 20 910 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 360 0 0 {name=MCPD l=2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 360 0 0 {name=l59 lab=inp}
C {devices/lab_pin.sym} 620 330 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 620 360 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 620 390 0 1 {name=l62 lab=cpd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=MSWPD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 480 0 0 {name=l63 lab=cal_gb}
C {devices/lab_pin.sym} 620 450 0 1 {name=l64 lab=cpd}
C {devices/lab_pin.sym} 620 480 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 620 510 0 1 {name=l66 lab=cal_dnp}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 480 0 0 {name=MDSWPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 480 0 0 {name=l67 lab=cal_g}
C {devices/lab_pin.sym} 860 450 0 1 {name=l68 lab=cpd}
C {devices/lab_pin.sym} 860 480 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 860 510 0 1 {name=l70 lab=cpd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=MSWND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 640 0 0 {name=l71 lab=cal_g}
C {devices/lab_pin.sym} 620 610 0 1 {name=l72 lab=cal_dn}
C {devices/lab_pin.sym} 620 640 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 620 670 0 1 {name=l74 lab=cnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 640 0 0 {name=MDSWND l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 640 0 0 {name=l75 lab=cal_gb}
C {devices/lab_pin.sym} 860 610 0 1 {name=l76 lab=cnd}
C {devices/lab_pin.sym} 860 640 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 860 670 0 1 {name=l78 lab=cnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 760 0 0 {name=MCND1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 760 0 0 {name=l79 lab=inp}
C {devices/lab_pin.sym} 620 730 0 1 {name=l80 lab=cnd}
C {devices/lab_pin.sym} 620 760 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 620 790 0 1 {name=l82 lab=cnd_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=MCND2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 880 0 0 {name=l83 lab=inp}
C {devices/lab_pin.sym} 620 850 0 1 {name=l84 lab=cnd_mid}
C {devices/lab_pin.sym} 620 880 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 620 910 0 1 {name=l86 lab=vss}
