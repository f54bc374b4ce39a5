v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SUMP: two unit fingers, equal to INV1P} -60 -160 0 0 0.3 0.3 {}
T {SUMN: two unit fingers, equal to INV1N} 460 -160 0 0 0.3 0.3 {}
N -80 -100 900 -100 {lab=vdd}
N -80 100 900 100 {lab=vss}
N 20 -100 20 -70 {lab=vdd}
N 20 -40 60 -40 {lab=vdd}
N 60 -40 60 -100 {lab=vdd}
N 20 -10 20 10 {lab=a_p}
N 20 0 80 0 {lab=a_p}
N -20 -40 -20 40 {lab=vcmp}
N -60 0 -20 0 {lab=vcmp}
N 20 70 20 100 {lab=vss}
N 20 40 60 40 {lab=vss}
N 60 40 60 100 {lab=vss}
N 280 -100 280 -70 {lab=vdd}
N 280 -40 320 -40 {lab=vdd}
N 320 -40 320 -100 {lab=vdd}
N 280 -10 280 10 {lab=a_p}
N 280 0 340 0 {lab=a_p}
N 240 -40 240 40 {lab=vcmp}
N 200 0 240 0 {lab=vcmp}
N 280 70 280 100 {lab=vss}
N 280 40 320 40 {lab=vss}
N 320 40 320 100 {lab=vss}
N 540 -100 540 -70 {lab=vdd}
N 540 -40 580 -40 {lab=vdd}
N 580 -40 580 -100 {lab=vdd}
N 540 -10 540 10 {lab=a_n}
N 540 0 600 0 {lab=a_n}
N 500 -40 500 40 {lab=vcmp}
N 460 0 500 0 {lab=vcmp}
N 540 70 540 100 {lab=vss}
N 540 40 580 40 {lab=vss}
N 580 40 580 100 {lab=vss}
N 800 -100 800 -70 {lab=vdd}
N 800 -40 840 -40 {lab=vdd}
N 840 -40 840 -100 {lab=vdd}
N 800 -10 800 10 {lab=a_n}
N 800 0 860 0 {lab=a_n}
N 760 -40 760 40 {lab=vcmp}
N 720 0 760 0 {lab=vcmp}
N 800 70 800 100 {lab=vss}
N 800 40 840 40 {lab=vss}
N 840 40 840 100 {lab=vss}
C {devices/ipin.sym} -80 -300 0 0 {name=p1 lab=vcmp}
C {devices/opin.sym} 100 -300 0 0 {name=p2 lab=a_p}
C {devices/opin.sym} 100 -270 0 0 {name=p3 lab=a_n}
C {devices/iopin.sym} 100 -240 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 100 -210 0 0 {name=p5 lab=vss}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -80 100 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MPSPA l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MNSPA l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 lab=vcmp}
C {devices/lab_pin.sym} 80 0 0 1 {name=l4 lab=a_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -40 0 0 {name=MPSPB l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 40 0 0 {name=MNSPB l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 0 0 0 {name=l5 lab=vcmp}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 lab=a_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -40 0 0 {name=MPSNA l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=MNSNA l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 0 0 0 {name=l7 lab=vcmp}
C {devices/lab_pin.sym} 600 0 0 1 {name=l8 lab=a_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -40 0 0 {name=MPSNB l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 40 0 0 {name=MNSNB l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 0 0 0 {name=l9 lab=vcmp}
C {devices/lab_pin.sym} 860 0 0 1 {name=l10 lab=a_n}
