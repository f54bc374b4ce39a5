v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -30 100 -30 {}
L 4 100 -30 100 30 {}
L 4 100 30 -100 30 {}
L 4 -100 30 -100 -30 {}
L 4 -120 0 -100 0 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=stream dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=cal_g dir=out}
B 5 117.5 17.5 122.5 22.5 {name=cal_gb dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vddh dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {stream} -95 -6 0 0 0.2 0.2 {}
T {cal_g} 95 -6 0 1 0.2 0.2 {}
T {cal_gb} 95 14 0 1 0.2 0.2 {}
T {vddh} 5 -28 0 0 0.2 0.2 {}
T {vss} 5 16 0 0 0.2 0.2 {}
T {@name} -100 -50 0 0 0.25 0.25 {}
T {@symname} -100 35 0 0 0.25 0.25 {}
