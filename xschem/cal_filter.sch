v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pMOS diode, two fingers: takes the pull-down
half current; CP is sized against CN so that
both averagers have one time constant at code 8} -140 -420 0 0 0.3 0.3 {}
T {RC pole of about 5.5 us (7.4 MOhm, 0.75 pF)
between the diode and the mirror gates: it
holds the slot ripple down at ff, where the
diode alone averages over only a few us} 780 -440 0 0 0.3 0.3 {}
T {two 1.25/2 fingers source 1.25 times
the average into a_p} 1180 -360 0 0 0.3 0.3 {}
T {the same drains on a_n, held off,
so that both branches see one load} 1580 -360 0 0 0.3 0.3 {}
T {nMOS diode, two 0.3/6 fingers: long, so
that the diode stays saturated at a few nA} -140 330 0 0 0.3 0.3 {}
T {five-finger mirror sinks 2.5 times the average
from a_p; 2.5 against 1.25 matches the halves'
weights, so the trim is zero at code 8; 13 % more
widened span_low but lagged at ss after a step} 1380 330 0 0 0.3 0.3 {}
T {small pMOS mirror, gain 0.5: brings the
pull-up half's nMOS current into cal_up at
half weight, so the half follows P + 0.5 N} -140 560 0 0 0.3 0.3 {}
T {small nMOS mirror, gain 2: takes the pull-down
half's pMOS current out of cal_dn at twice its
weight, so the half follows 2 P + N} 580 560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -420 -60 0 0 {name=p1 lab=cal_up}
C {devices/ipin.sym} -420 -30 0 0 {name=p2 lab=cal_dn}
C {devices/ipin.sym} -420 0 0 0 {name=p7 lab=cal_upn}
C {devices/ipin.sym} -420 30 0 0 {name=p8 lab=cal_dnp}
C {devices/opin.sym} -360 -60 0 0 {name=p3 lab=a_p}
C {devices/opin.sym} -360 -30 0 0 {name=p4 lab=a_n}
C {devices/iopin.sym} -360 60 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -360 90 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -120 -240 0 0 {name=CP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 -270 0 0 {name=l1 lab=cal_dn}
C {devices/lab_pin.sym} -120 -210 0 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MDP1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l5 lab=cal_dn}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l6 lab=cal_dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=MDP2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l9 lab=cal_dn}
C {devices/lab_pin.sym} 180 -240 0 0 {name=l10 lab=cal_dn}
C {sg13g2_pr/rppd.sym} 820 -240 0 0 {name=RP w=0.5u l=245u model=rppd body=vss spiceprefix=X b=59 m=1}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l19 lab=cal_dn}
C {devices/lab_pin.sym} 820 -210 0 0 {name=l20 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 1000 -240 0 0 {name=CP2 model=cap_cmim w=22.4u l=22.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l21 lab=gp}
C {devices/lab_pin.sym} 1000 -210 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=MP1 l=2u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l25 lab=a_p}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l26 lab=gp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -240 0 0 {name=MP2 l=2u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1420 -240 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l29 lab=a_p}
C {devices/lab_pin.sym} 1380 -240 0 0 {name=l30 lab=gp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -240 0 0 {name=MPA1 l=2u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1620 -240 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1620 -210 0 1 {name=l37 lab=a_n}
C {devices/lab_pin.sym} 1580 -240 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -240 0 0 {name=MPA2 l=2u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1820 -240 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=l41 lab=a_n}
C {devices/lab_pin.sym} 1780 -240 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} -120 240 0 0 {name=CN model=cap_cmim w=10.2u l=10.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 210 0 0 {name=l47 lab=cal_up}
C {devices/lab_pin.sym} -120 270 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MDN1 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l49 lab=cal_up}
C {devices/lab_pin.sym} 20 240 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 20 270 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} -20 240 0 0 {name=l52 lab=cal_up}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MDN2 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 1 {name=l53 lab=cal_up}
C {devices/lab_pin.sym} 220 240 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 220 270 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 180 240 0 0 {name=l56 lab=cal_up}
C {sg13g2_pr/rppd.sym} 1020 240 0 0 {name=RN w=0.5u l=245u model=rppd body=vss spiceprefix=X b=59 m=1}
C {devices/lab_pin.sym} 1020 210 0 0 {name=l69 lab=cal_up}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l70 lab=gn}
C {sg13g2_pr/cap_cmim.sym} 1200 240 0 0 {name=CN2 model=cap_cmim w=22.4u l=22.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 210 0 0 {name=l71 lab=gn}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 240 0 0 {name=MN1 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 210 0 1 {name=l73 lab=a_p}
C {devices/lab_pin.sym} 1420 240 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l76 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MN2 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l77 lab=a_p}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l80 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=MN3 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l81 lab=a_p}
C {devices/lab_pin.sym} 1820 240 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l84 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 240 0 0 {name=MN4 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 210 0 1 {name=l85 lab=a_p}
C {devices/lab_pin.sym} 2020 240 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1980 240 0 0 {name=l88 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 240 0 0 {name=MN5 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 210 0 1 {name=l89 lab=a_p}
C {devices/lab_pin.sym} 2220 240 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2180 240 0 0 {name=l92 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 240 0 0 {name=MNA1 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 210 0 1 {name=l93 lab=a_n}
C {devices/lab_pin.sym} 2420 240 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2380 240 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 240 0 0 {name=MNA2 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 210 0 1 {name=l97 lab=a_n}
C {devices/lab_pin.sym} 2620 240 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 2620 270 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2580 240 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 240 0 0 {name=MNA3 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 210 0 1 {name=l101 lab=a_n}
C {devices/lab_pin.sym} 2820 240 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2780 240 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 240 0 0 {name=MNA4 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 210 0 1 {name=l105 lab=a_n}
C {devices/lab_pin.sym} 3020 240 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 3020 270 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2980 240 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 240 0 0 {name=MNA5 l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 210 0 1 {name=l109 lab=a_n}
C {devices/lab_pin.sym} 3220 240 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 3220 270 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 3180 240 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MSDP l=2u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 20 510 0 1 {name=l115 lab=cal_upn}
C {devices/lab_pin.sym} -20 480 0 0 {name=l116 lab=cal_upn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=MSMP l=2u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 450 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 220 480 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 220 510 0 1 {name=l119 lab=cal_up}
C {devices/lab_pin.sym} 180 480 0 0 {name=l120 lab=cal_upn}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=MSDN l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 450 0 1 {name=l121 lab=cal_dnp}
C {devices/lab_pin.sym} 740 480 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 740 510 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 700 480 0 0 {name=l124 lab=cal_dnp}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 480 0 0 {name=MSMN l=6u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 450 0 1 {name=l125 lab=cal_dn}
C {devices/lab_pin.sym} 940 480 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 940 510 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 900 480 0 0 {name=l128 lab=cal_dnp}
