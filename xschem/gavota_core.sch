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
T {CALINV pull-up: one unit pMOS on each input,
so inp and vcmp keep equal weight} -60 230 0 0 0.3 0.3 {}
T {drain-side gate switch, on while
cal_g is low (wide, its source sits near 0.3 V)} -40 450 0 1 0.3 0.3 {}
T {drain-side gate switch,
on while cal_g is high} -40 620 0 1 0.3 0.3 {}
T {CALINV pull-down: one unit nMOS on each input} -60 860 0 0 0.3 0.3 {}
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
N -80 300 300 300 {lab=vdd}
N 20 300 20 330 {lab=vdd}
N 20 360 60 360 {lab=vdd}
N 60 360 60 300 {lab=vdd}
N -60 360 -20 360 {lab=inp}
N 220 300 220 330 {lab=vdd}
N 220 360 260 360 {lab=vdd}
N 260 360 260 300 {lab=vdd}
N 140 360 180 360 {lab=vcmp}
N 20 390 20 420 {lab=cps}
N 220 390 220 420 {lab=cps}
N 20 420 340 420 {lab=cps}
N 140 420 140 450 {lab=cps}
N 60 480 100 480 {lab=cal_g}
N 140 480 200 480 {lab=vdd}
N 140 510 140 540 {lab=cal_up}
N 140 540 260 540 {lab=cal_up}
N 140 580 260 580 {lab=cal_dn}
N 140 580 140 610 {lab=cal_dn}
N 60 640 100 640 {lab=cal_g}
N 140 640 200 640 {lab=vss}
N 140 670 140 700 {lab=cns}
N 20 700 340 700 {lab=cns}
N 20 700 20 730 {lab=cns}
N 220 700 220 730 {lab=cns}
N -60 760 -20 760 {lab=inp}
N 20 760 60 760 {lab=vss}
N 60 760 60 820 {lab=vss}
N 20 790 20 820 {lab=vss}
N 140 760 180 760 {lab=vcmp}
N 220 760 260 760 {lab=vss}
N 260 760 260 820 {lab=vss}
N 220 790 220 820 {lab=vss}
N -80 820 300 820 {lab=vss}
C {devices/ipin.sym} -80 -420 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -80 -390 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -80 -360 0 0 {name=p3 lab=vcmp}
C {devices/opin.sym} 100 -420 0 0 {name=p4 lab=a_p}
C {devices/opin.sym} 100 -390 0 0 {name=p5 lab=a_n}
C {devices/opin.sym} 100 -360 0 0 {name=p6 lab=cal_up}
C {devices/opin.sym} 100 -330 0 0 {name=p7 lab=cal_dn}
C {devices/ipin.sym} -80 -330 0 0 {name=p8 lab=cal_g}
C {devices/ipin.sym} -80 -300 0 0 {name=p11 lab=cal_gb}
C {devices/iopin.sym} 100 -300 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 100 -270 0 0 {name=p10 lab=vss}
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
C {devices/lab_pin.sym} -80 300 0 0 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MCP1 l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 360 0 0 {name=l12 lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 360 0 0 {name=MCP2 l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 360 0 0 {name=l13 lab=vcmp}
C {devices/lab_wire.sym} 100 420 0 0 {name=l14 lab=cps}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 480 0 0 {name=MSWP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 480 0 0 {name=l15 lab=cal_g}
C {devices/lab_pin.sym} 200 480 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 260 540 0 1 {name=l17 lab=cal_up}
C {devices/lab_pin.sym} 260 580 0 1 {name=l19 lab=cal_dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 640 0 0 {name=MSWN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 640 0 0 {name=l20 lab=cal_g}
C {devices/lab_pin.sym} 200 640 0 1 {name=l21 lab=vss}
C {devices/lab_wire.sym} 100 700 0 0 {name=l22 lab=cns}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=MCN1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 760 0 0 {name=l24 lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=MCN2 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 760 0 0 {name=l25 lab=vcmp}
C {devices/lab_pin.sym} -80 820 0 0 {name=l26 lab=vss}
T {half-size dummy switch on cal_gb: takes back
the charge that each cal_g edge puts on cps,
which reached in through the calibration devices} 560 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=MDSWP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 450 0 1 {name=l901 lab=cps}
C {devices/lab_pin.sym} 620 480 0 1 {name=l902 lab=vdd}
C {devices/lab_pin.sym} 620 510 0 1 {name=l903 lab=cps}
C {devices/lab_pin.sym} 580 480 0 0 {name=l904 lab=cal_gb}
T {half-size dummy switch on cal_gb} 560 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 640 0 0 {name=MDSWN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 610 0 1 {name=l905 lab=cns}
C {devices/lab_pin.sym} 620 640 0 1 {name=l906 lab=vss}
C {devices/lab_pin.sym} 620 670 0 1 {name=l907 lab=cns}
C {devices/lab_pin.sym} 580 640 0 0 {name=l908 lab=cal_gb}
