v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three inverters a branch, small gates
to keep a_p and a_n lightly loaded} -60 -170 0 0 0.3 0.3 {}
T {wire load estimate} 100 110 0 0 0.25 0.25 {}
T {wire load estimate} 100 510 0 0 0.25 0.25 {}
N -80 -100 660 -100 {lab=vdd}
N -80 100 660 100 {lab=vss}
N -60 0 -20 0 {lab=a_p}
N 20 -100 20 -70 {lab=vdd}
N 20 -40 60 -40 {lab=vdd}
N 60 -40 60 -100 {lab=vdd}
N 20 -10 20 10 {lab=b_p}
N -20 -40 -20 40 {lab=a_p}
N 20 70 20 100 {lab=vss}
N 20 40 60 40 {lab=vss}
N 60 40 60 100 {lab=vss}
N 20 0 240 0 {lab=b_p}
N 150 60 150 100 {lab=vss}
N 280 -100 280 -70 {lab=vdd}
N 280 -40 320 -40 {lab=vdd}
N 320 -40 320 -100 {lab=vdd}
N 280 -10 280 10 {lab=x_pb}
N 240 -40 240 40 {lab=b_p}
N 280 70 280 100 {lab=vss}
N 280 40 320 40 {lab=vss}
N 320 40 320 100 {lab=vss}
N 280 0 500 0 {lab=x_pb}
N 540 -100 540 -70 {lab=vdd}
N 540 -40 580 -40 {lab=vdd}
N 580 -40 580 -100 {lab=vdd}
N 540 -10 540 10 {lab=x_p}
N 500 -40 500 40 {lab=x_pb}
N 540 70 540 100 {lab=vss}
N 540 40 580 40 {lab=vss}
N 580 40 580 100 {lab=vss}
N 540 0 600 0 {lab=x_p}
N -80 300 660 300 {lab=vdd}
N -80 500 660 500 {lab=vss}
N -60 400 -20 400 {lab=a_n}
N 20 300 20 330 {lab=vdd}
N 20 360 60 360 {lab=vdd}
N 60 360 60 300 {lab=vdd}
N 20 390 20 410 {lab=b_n}
N -20 360 -20 440 {lab=a_n}
N 20 470 20 500 {lab=vss}
N 20 440 60 440 {lab=vss}
N 60 440 60 500 {lab=vss}
N 20 400 240 400 {lab=b_n}
N 150 460 150 500 {lab=vss}
N 280 300 280 330 {lab=vdd}
N 280 360 320 360 {lab=vdd}
N 320 360 320 300 {lab=vdd}
N 280 390 280 410 {lab=x_nb}
N 240 360 240 440 {lab=b_n}
N 280 470 280 500 {lab=vss}
N 280 440 320 440 {lab=vss}
N 320 440 320 500 {lab=vss}
N 280 400 500 400 {lab=x_nb}
N 540 300 540 330 {lab=vdd}
N 540 360 580 360 {lab=vdd}
N 580 360 580 300 {lab=vdd}
N 540 390 540 410 {lab=x_n}
N 500 360 500 440 {lab=x_nb}
N 540 470 540 500 {lab=vss}
N 540 440 580 440 {lab=vss}
N 580 440 580 500 {lab=vss}
N 540 400 600 400 {lab=x_n}
C {devices/ipin.sym} -80 -320 0 0 {name=p1 lab=a_p}
C {devices/ipin.sym} -80 -290 0 0 {name=p2 lab=a_n}
C {devices/opin.sym} 100 -320 0 0 {name=p3 lab=x_p}
C {devices/opin.sym} 100 -290 0 0 {name=p4 lab=x_n}
C {devices/opin.sym} 100 -260 0 0 {name=p5 lab=x_pb}
C {devices/opin.sym} 100 -230 0 0 {name=p6 lab=x_nb}
C {devices/iopin.sym} 260 -320 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 260 -290 0 0 {name=p8 lab=vss}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -80 100 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 lab=a_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MP2P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN2P l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 100 0 0 0 {name=l4 lab=b_p}
C {devices/capa.sym} 150 30 0 0 {name=CW_BP m=1 value=1f}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -40 0 0 {name=MP3P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 40 0 0 {name=MN3P l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 440 0 0 0 {name=l5 lab=x_pb}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -40 0 0 {name=MP4P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=MN4P l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 0 0 1 {name=l6 lab=x_p}
C {devices/lab_pin.sym} -80 300 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -80 500 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} -60 400 0 0 {name=l9 lab=a_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MP2N l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MN2N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 100 400 0 0 {name=l10 lab=b_n}
C {devices/capa.sym} 150 430 0 0 {name=CW_BN m=1 value=1f}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 360 0 0 {name=MP3N l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MN3N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 440 400 0 0 {name=l11 lab=x_nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 360 0 0 {name=MP4N l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MN4N l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 400 0 1 {name=l12 lab=x_n}
