v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two inverters on vddh} -60 -170 0 0 0.3 0.3 {}
T {second inverter sized for edges under
20 ns into the switch gates} 200 -200 0 0 0.3 0.3 {}
T {wire load estimate} 100 110 0 0 0.25 0.25 {}
N -80 -100 400 -100 {lab=vddh}
N -80 100 400 100 {lab=vss}
N -60 0 -20 0 {lab=stream}
N 20 -100 20 -70 {lab=vddh}
N 20 -40 60 -40 {lab=vddh}
N 60 -40 60 -100 {lab=vddh}
N 20 -10 20 10 {lab=cal_gb}
N -20 -40 -20 40 {lab=stream}
N 20 70 20 100 {lab=vss}
N 20 40 60 40 {lab=vss}
N 60 40 60 100 {lab=vss}
N 20 0 240 0 {lab=cal_gb}
N 150 60 150 100 {lab=vss}
N 280 -100 280 -70 {lab=vddh}
N 280 -40 320 -40 {lab=vddh}
N 320 -40 320 -100 {lab=vddh}
N 280 -10 280 10 {lab=cal_g}
N 240 -40 240 40 {lab=cal_gb}
N 280 70 280 100 {lab=vss}
N 280 40 320 40 {lab=vss}
N 320 40 320 100 {lab=vss}
N 280 0 340 0 {lab=cal_g}
C {devices/ipin.sym} -80 -300 0 0 {name=p1 lab=stream}
C {devices/opin.sym} 100 -300 0 0 {name=p2 lab=cal_g}
C {devices/opin.sym} 100 -330 0 0 {name=p5 lab=cal_gb}
C {devices/iopin.sym} 100 -270 0 0 {name=p3 lab=vddh}
C {devices/iopin.sym} 100 -240 0 0 {name=p4 lab=vss}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l1 lab=vddh}
C {devices/lab_pin.sym} -80 100 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 lab=stream}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 100 0 0 0 {name=l4 lab=cal_gb}
C {devices/capa.sym} 150 30 0 0 {name=CW_GB m=1 value=1f}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -40 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 40 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 0 0 1 {name=l5 lab=cal_g}
