v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MPOUT gate: NAND(x_p, x_nb), low only in (1, 0)} -100 -260 0 0 0.3 0.3 {}
T {MNOUT gate: NOR(x_p, x_nb), high only in (0, 1)} 440 -260 0 0 0.3 0.3 {}
T {rppd source degeneration limits the slew at
tt and ff and costs little at ss: 2400 squares
on MPOUT halve its rise slew at tt, which sets
the step overshoot with the loop delay} 100 480 0 1 0.3 0.3 {}
T {MPOUT 1/0.5: about 15 nA at ss_0c_350mv, 340 V/s
into 44 pF; wider put the step overshoot near 20 %} 260 360 0 0 0.3 0.3 {}
T {wire load
estimate} 110 92 0 0 0.25 0.25 {}
T {wire load
estimate} 310 -10 0 0 0.25 0.25 {}
T {wire load
estimate} 660 -130 0 0 0.25 0.25 {}
T {wire load
estimate} 810 90 0 0 0.25 0.25 {}
T {wire load
estimate} 370 460 0 0 0.25 0.25 {}
T {wire load
estimate} 370 720 0 0 0.25 0.25 {}
N -100 -200 900 -200 {lab=vdd}
N -100 140 900 140 {lab=vss}
N 20 -200 20 -170 {lab=vdd}
N 20 -140 60 -140 {lab=vdd}
N 60 -140 60 -200 {lab=vdd}
N -60 -140 -20 -140 {lab=x_p}
N 20 -110 20 -80 {lab=pg}
N 220 -200 220 -170 {lab=vdd}
N 220 -140 260 -140 {lab=vdd}
N 260 -140 260 -200 {lab=vdd}
N 120 -140 180 -140 {lab=x_nb}
N 220 -110 220 -80 {lab=pg}
N 20 -80 400 -80 {lab=pg}
N 20 -80 20 -50 {lab=pg}
N -60 -20 -20 -20 {lab=x_p}
N 20 -20 60 -20 {lab=vss}
N 20 10 20 50 {lab=ng1}
N 20 30 100 30 {lab=ng1}
N -60 80 -20 80 {lab=x_nb}
N 20 80 60 80 {lab=vss}
N 60 80 60 140 {lab=vss}
N 20 110 20 140 {lab=vss}
N 100 90 100 140 {lab=vss}
N 300 -20 300 140 {lab=vss}
N 520 -200 520 -170 {lab=vdd}
N 520 -140 560 -140 {lab=vdd}
N 560 -140 560 -200 {lab=vdd}
N 440 -140 480 -140 {lab=x_p}
N 520 -110 520 -70 {lab=pn1}
N 440 -40 480 -40 {lab=x_nb}
N 520 -40 560 -40 {lab=vdd}
N 520 -10 520 20 {lab=ngt}
N 520 -90 620 -90 {lab=pn1}
N 520 20 880 20 {lab=ngt}
N 520 20 520 50 {lab=ngt}
N 440 80 480 80 {lab=x_p}
N 520 110 520 140 {lab=vss}
N 520 80 560 80 {lab=vss}
N 560 80 560 140 {lab=vss}
N 720 20 720 50 {lab=ngt}
N 640 80 680 80 {lab=x_nb}
N 720 110 720 140 {lab=vss}
N 720 80 760 80 {lab=vss}
N 760 80 760 140 {lab=vss}
N 800 80 800 140 {lab=vss}
N 220 290 220 310 {lab=vdd}
N 220 370 220 410 {lab=sp}
N 220 390 360 390 {lab=sp}
N 220 440 260 440 {lab=vdd}
N 140 440 180 440 {lab=pg}
N 220 470 220 570 {lab=out}
N 220 520 400 520 {lab=out}
N 140 600 180 600 {lab=ngt}
N 220 600 260 600 {lab=vss}
N 220 630 220 670 {lab=sn}
N 220 650 360 650 {lab=sn}
N 220 730 220 750 {lab=vss}
C {devices/ipin.sym} -100 -400 0 0 {name=p1 lab=x_p}
C {devices/ipin.sym} -100 -370 0 0 {name=p2 lab=x_nb}
C {devices/opin.sym} 40 -400 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 40 -370 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 -340 0 0 {name=p5 lab=vss}
C {devices/lab_pin.sym} -100 -200 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -100 140 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MPG1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -60 -140 0 0 {name=l3 lab=x_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=MPG2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -140 0 0 {name=l4 lab=x_nb}
C {devices/lab_pin.sym} 400 -80 0 1 {name=l5 lab=pg}
C {devices/capa.sym} 300 -50 0 0 {name=CW_PG m=1 value=1f}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=MNG1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l6 lab=x_p}
C {devices/lab_pin.sym} 60 -20 0 1 {name=l7 lab=vss}
C {devices/lab_wire.sym} 60 30 0 0 {name=l8 lab=ng1}
C {devices/capa.sym} 100 60 0 0 {name=CW_NG1 m=1 value=1f}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNG2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -60 80 0 0 {name=l9 lab=x_nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -140 0 0 {name=MPN1 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -140 0 0 {name=l10 lab=x_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -40 0 0 {name=MPN2 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -40 0 0 {name=l11 lab=x_nb}
C {devices/lab_pin.sym} 560 -40 0 1 {name=l12 lab=vdd}
C {devices/lab_wire.sym} 580 -90 0 0 {name=l13 lab=pn1}
C {devices/capa.sym} 620 -60 0 0 {name=CW_PN1 m=1 value=1f}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 880 20 0 1 {name=l15 lab=ngt}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 0 0 {name=MNN1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 80 0 0 {name=l16 lab=x_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MNN2 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 80 0 0 {name=l17 lab=x_nb}
C {devices/capa.sym} 800 50 0 0 {name=CW_NGT m=1 value=1f}
C {devices/lab_pin.sym} 220 290 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/rppd.sym} 220 340 0 0 {name=RSP w=0.5u l=1200u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 300 390 0 0 {name=l19 lab=sp}
C {devices/capa.sym} 360 420 0 0 {name=CW_SP m=1 value=1f}
C {devices/lab_pin.sym} 360 450 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 440 0 0 {name=MPOUT l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 440 0 0 {name=l21 lab=pg}
C {devices/lab_pin.sym} 260 440 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 400 520 0 1 {name=l23 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNOUT l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 140 600 0 0 {name=l24 lab=ngt}
C {devices/lab_pin.sym} 260 600 0 1 {name=l25 lab=vss}
C {devices/lab_wire.sym} 300 650 0 0 {name=l26 lab=sn}
C {devices/capa.sym} 360 680 0 0 {name=CW_SN m=1 value=1f}
C {devices/lab_pin.sym} 360 710 0 1 {name=l27 lab=vss}
C {sg13g2_pr/rppd.sym} 220 700 0 0 {name=RSN w=0.5u l=600u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 750 0 0 {name=l28 lab=vss}
