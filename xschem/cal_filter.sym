v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 100 -50 100 50 {}
L 4 100 50 -100 50 {}
L 4 -100 50 -100 -50 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 30 -100 30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=cal_up dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=cal_dn dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=cal_upn dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=cal_dnp dir=in}
B 5 117.5 -12.5 122.5 -7.5 {name=a_p dir=out}
B 5 117.5 7.5 122.5 12.5 {name=a_n dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {cal_up} -95 -36 0 0 0.2 0.2 {}
T {cal_dn} -95 -16 0 0 0.2 0.2 {}
T {cal_upn} -95 4 0 0 0.2 0.2 {}
T {cal_dnp} -95 24 0 0 0.2 0.2 {}
T {a_p} 95 -16 0 1 0.2 0.2 {}
T {a_n} 95 4 0 1 0.2 0.2 {}
T {vdd} 5 -48 0 0 0.2 0.2 {}
T {vss} 5 36 0 0 0.2 0.2 {}
T {@name} -100 -70 0 0 0.25 0.25 {}
T {@symname} -100 55 0 0 0.25 0.25 {}
