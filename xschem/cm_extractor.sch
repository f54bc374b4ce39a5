v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND and inverter: the AND drives MNCMP} -100 -260 0 0 0.3 0.3 {}
T {NOR and inverter: the OR drives MPCMP, active low} 640 -260 0 0 0.3 0.3 {}
T {weak pumps keep the vcmp ripple
near 20 mV pp at tt, rppd limits
the fast corner} 100 480 0 1 0.3 0.3 {}
T {MPCMP 0.25/1: about 2.5 nA at ss_0c_350mv,
for 600 V/s on C_CMP; MNCMP is stronger there} 260 360 0 0 0.3 0.3 {}
T {C_CMP} 500 545 0 0 0.3 0.3 {}
T {wire load
estimate} 110 92 0 0 0.25 0.25 {}
T {wire load
estimate} 310 -10 0 0 0.25 0.25 {}
T {wire load
estimate} 530 40 0 0 0.25 0.25 {}
T {wire load
estimate} 860 -130 0 0 0.25 0.25 {}
T {wire load
estimate} 1010 90 0 0 0.25 0.25 {}
T {wire load
estimate} 1210 40 0 0 0.25 0.25 {}
T {wire load
estimate} 370 460 0 0 0.25 0.25 {}
T {wire load
estimate} 370 720 0 0 0.25 0.25 {}
N -100 -200 1260 -200 {lab=vdd}
N -100 140 1260 140 {lab=vss}
N 20 -200 20 -170 {lab=vdd}
N 20 -140 60 -140 {lab=vdd}
N 60 -140 60 -200 {lab=vdd}
N -60 -140 -20 -140 {lab=x_p}
N 20 -110 20 -80 {lab=nd}
N 220 -200 220 -170 {lab=vdd}
N 220 -140 260 -140 {lab=vdd}
N 260 -140 260 -200 {lab=vdd}
N 120 -140 180 -140 {lab=x_n}
N 220 -110 220 -80 {lab=nd}
N 20 -80 400 -80 {lab=nd}
N 20 -80 20 -50 {lab=nd}
N -60 -20 -20 -20 {lab=x_p}
N 20 -20 60 -20 {lab=vss}
N 20 10 20 50 {lab=na}
N 20 30 100 30 {lab=na}
N -60 80 -20 80 {lab=x_n}
N 20 80 60 80 {lab=vss}
N 60 80 60 140 {lab=vss}
N 20 110 20 140 {lab=vss}
N 100 90 100 140 {lab=vss}
N 300 -20 300 140 {lab=vss}
N 440 -200 440 -170 {lab=vdd}
N 440 -140 480 -140 {lab=vdd}
N 480 -140 480 -200 {lab=vdd}
N 440 -110 440 50 {lab=gdn}
N 400 -140 400 80 {lab=nd}
N 440 110 440 140 {lab=vss}
N 440 80 480 80 {lab=vss}
N 480 80 480 140 {lab=vss}
N 440 -30 560 -30 {lab=gdn}
N 520 30 520 140 {lab=vss}
N 720 -200 720 -170 {lab=vdd}
N 720 -140 760 -140 {lab=vdd}
N 760 -140 760 -200 {lab=vdd}
N 640 -140 680 -140 {lab=x_p}
N 720 -110 720 -70 {lab=po}
N 640 -40 680 -40 {lab=x_n}
N 720 -40 760 -40 {lab=vdd}
N 720 -10 720 20 {lab=nr}
N 720 -90 820 -90 {lab=po}
N 720 20 1080 20 {lab=nr}
N 720 20 720 50 {lab=nr}
N 640 80 680 80 {lab=x_p}
N 720 110 720 140 {lab=vss}
N 720 80 760 80 {lab=vss}
N 760 80 760 140 {lab=vss}
N 920 20 920 50 {lab=nr}
N 840 80 880 80 {lab=x_n}
N 920 110 920 140 {lab=vss}
N 920 80 960 80 {lab=vss}
N 960 80 960 140 {lab=vss}
N 1000 80 1000 140 {lab=vss}
N 1120 -200 1120 -170 {lab=vdd}
N 1120 -140 1160 -140 {lab=vdd}
N 1160 -140 1160 -200 {lab=vdd}
N 1120 -110 1120 50 {lab=gup}
N 1080 -140 1080 80 {lab=nr}
N 1120 110 1120 140 {lab=vss}
N 1120 80 1160 80 {lab=vss}
N 1160 80 1160 140 {lab=vss}
N 1120 -30 1240 -30 {lab=gup}
N 1200 30 1200 140 {lab=vss}
N 220 290 220 310 {lab=vdd}
N 220 370 220 410 {lab=spcmp}
N 220 390 360 390 {lab=spcmp}
N 220 440 260 440 {lab=vdd}
N 140 440 180 440 {lab=gup}
N 220 470 220 570 {lab=vcmp}
N 220 520 480 520 {lab=vcmp}
N 140 600 180 600 {lab=gdn}
N 220 600 260 600 {lab=vss}
N 220 630 220 670 {lab=sncmp}
N 220 650 360 650 {lab=sncmp}
N 220 730 220 750 {lab=vss}
C {devices/ipin.sym} -100 -400 0 0 {name=p1 lab=x_p}
C {devices/ipin.sym} -100 -370 0 0 {name=p2 lab=x_n}
C {devices/opin.sym} 40 -400 0 0 {name=p3 lab=vcmp}
C {devices/iopin.sym} 40 -370 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 -340 0 0 {name=p5 lab=vss}
C {devices/lab_pin.sym} -100 -200 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -100 140 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MPA1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 -140 0 0 {name=l3 lab=x_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=MPA2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -140 0 0 {name=l4 lab=x_n}
C {devices/lab_wire.sym} 360 -80 0 0 {name=l5 lab=nd}
C {devices/capa.sym} 300 -50 0 0 {name=CW_ND m=1 value=1f}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MNA1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l6 lab=x_p}
C {devices/lab_pin.sym} 60 -20 0 1 {name=l7 lab=vss}
C {devices/lab_wire.sym} 60 30 0 0 {name=l8 lab=na}
C {devices/capa.sym} 100 60 0 0 {name=CW_NA m=1 value=1f}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNA2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 80 0 0 {name=l9 lab=x_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -140 0 0 {name=MPAI l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 80 0 0 {name=MNAI l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 1 {name=l10 lab=gdn}
C {devices/capa.sym} 520 0 0 0 {name=CW_GDN m=1 value=1f}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -140 0 0 {name=MPO1 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -140 0 0 {name=l11 lab=x_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -40 0 0 {name=MPO2 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -40 0 0 {name=l12 lab=x_n}
C {devices/lab_pin.sym} 760 -40 0 1 {name=l13 lab=vdd}
C {devices/lab_wire.sym} 780 -90 0 0 {name=l14 lab=po}
C {devices/capa.sym} 820 -60 0 0 {name=CW_PO m=1 value=1f}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l15 lab=vss}
C {devices/lab_wire.sym} 840 20 0 0 {name=l16 lab=nr}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MNO1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 80 0 0 {name=l17 lab=x_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 80 0 0 {name=MNO2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 80 0 0 {name=l18 lab=x_n}
C {devices/capa.sym} 1000 50 0 0 {name=CW_NR m=1 value=1f}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -140 0 0 {name=MPOI l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 0 {name=MNOI l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l19 lab=gup}
C {devices/capa.sym} 1200 0 0 0 {name=CW_GUP m=1 value=1f}
C {devices/lab_pin.sym} 220 290 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/rppd.sym} 220 340 0 0 {name=RPCMP w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 300 390 0 0 {name=l21 lab=spcmp}
C {devices/capa.sym} 360 420 0 0 {name=CW_SPCMP m=1 value=1f}
C {devices/lab_pin.sym} 360 450 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 440 0 0 {name=MPCMP l=1u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 440 0 0 {name=l23 lab=gup}
C {devices/lab_pin.sym} 260 440 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 480 520 0 1 {name=l25 lab=vcmp}
C {sg13g2_pr/cap_cmim.sym} 400 550 0 0 {name=CCMP model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 580 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNCMP l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 600 0 0 {name=l27 lab=gdn}
C {devices/lab_pin.sym} 260 600 0 1 {name=l28 lab=vss}
C {devices/lab_wire.sym} 300 650 0 0 {name=l29 lab=sncmp}
C {devices/capa.sym} 360 680 0 0 {name=CW_SNCMP m=1 value=1f}
C {devices/lab_pin.sym} 360 710 0 1 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 220 700 0 0 {name=RNCMP w=0.5u l=400u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 750 0 0 {name=l31 lab=vss}
