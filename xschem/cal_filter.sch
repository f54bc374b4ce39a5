v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pMOS diode, three fingers: takes the pull-down
half current, averaged on CP} -160 -380 0 0 0.3 0.3 {}
T {two-finger mirror sources into a_p} 640 -350 0 0 0.3 0.3 {}
T {nMOS diode, three fingers: takes the pull-up
half current, averaged on CN} -160 330 0 0 0.3 0.3 {}
T {two-finger mirror sinks 2/3 of the average
from a_p (sets the 41 mV span)} 640 330 0 0 0.3 0.3 {}
N -160 -300 980 -300 {lab=vdd}
N -160 -140 880 -140 {lab=cal_dn}
N -120 -270 -120 -300 {lab=vdd}
N -120 -210 -120 -140 {lab=cal_dn}
N 20 -300 20 -270 {lab=vdd}
N 20 -240 60 -240 {lab=vdd}
N 60 -240 60 -300 {lab=vdd}
N 20 -210 20 -140 {lab=cal_dn}
N -20 -240 -20 -140 {lab=cal_dn}
N 220 -300 220 -270 {lab=vdd}
N 220 -240 260 -240 {lab=vdd}
N 260 -240 260 -300 {lab=vdd}
N 220 -210 220 -140 {lab=cal_dn}
N 180 -240 180 -140 {lab=cal_dn}
N 420 -300 420 -270 {lab=vdd}
N 420 -240 460 -240 {lab=vdd}
N 460 -240 460 -300 {lab=vdd}
N 420 -210 420 -140 {lab=cal_dn}
N 380 -240 380 -140 {lab=cal_dn}
N 720 -300 720 -270 {lab=vdd}
N 720 -240 760 -240 {lab=vdd}
N 760 -240 760 -300 {lab=vdd}
N 680 -240 680 -140 {lab=cal_dn}
N 720 -210 720 -190 {lab=a_p}
N 920 -300 920 -270 {lab=vdd}
N 920 -240 960 -240 {lab=vdd}
N 960 -240 960 -300 {lab=vdd}
N 880 -240 880 -140 {lab=cal_dn}
N 920 -210 920 -190 {lab=a_p}
N -160 300 980 300 {lab=vss}
N -160 140 880 140 {lab=cal_up}
N -120 270 -120 300 {lab=vss}
N -120 210 -120 140 {lab=cal_up}
N 20 300 20 270 {lab=vss}
N 20 240 60 240 {lab=vss}
N 60 240 60 300 {lab=vss}
N 20 210 20 140 {lab=cal_up}
N -20 240 -20 140 {lab=cal_up}
N 220 300 220 270 {lab=vss}
N 220 240 260 240 {lab=vss}
N 260 240 260 300 {lab=vss}
N 220 210 220 140 {lab=cal_up}
N 180 240 180 140 {lab=cal_up}
N 420 300 420 270 {lab=vss}
N 420 240 460 240 {lab=vss}
N 460 240 460 300 {lab=vss}
N 420 210 420 140 {lab=cal_up}
N 380 240 380 140 {lab=cal_up}
N 720 300 720 270 {lab=vss}
N 720 240 760 240 {lab=vss}
N 760 240 760 300 {lab=vss}
N 680 240 680 140 {lab=cal_up}
N 720 210 720 190 {lab=a_p}
N 920 300 920 270 {lab=vss}
N 920 240 960 240 {lab=vss}
N 960 240 960 300 {lab=vss}
N 880 240 880 140 {lab=cal_up}
N 920 210 920 190 {lab=a_p}
C {devices/ipin.sym} -420 -30 0 0 {name=p1 lab=cal_up}
C {devices/ipin.sym} -420 0 0 0 {name=p2 lab=cal_dn}
C {devices/opin.sym} -360 -30 0 0 {name=p3 lab=a_p}
C {devices/iopin.sym} -360 0 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -360 30 0 0 {name=p5 lab=vss}
C {devices/lab_pin.sym} -160 -300 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -160 -140 0 0 {name=l2 lab=cal_dn}
C {sg13g2_pr/cap_cmim.sym} -120 -240 2 1 {name=CP model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MDP1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=MDP2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=MDP3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -240 0 0 {name=MP1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l3 lab=a_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -240 0 0 {name=MP2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l4 lab=a_p}
C {devices/lab_pin.sym} -160 300 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -160 140 0 0 {name=l6 lab=cal_up}
C {sg13g2_pr/cap_cmim.sym} -120 240 0 0 {name=CN model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MDN1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MDN2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MDN3 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=MN1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 190 0 1 {name=l7 lab=a_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 0 {name=MN2 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 190 0 1 {name=l8 lab=a_p}
