v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 -60 70 {}
L 4 -60 -70 60 0 {}
L 4 -60 70 60 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 -90 -20 -47 {}
L 4 -20 47 -20 90 {}
L 4 0 -80 0 -35 {}
L 4 20 -60 20 -23 {}
L 4 40 12 40 50 {}
L 4 20 23 20 60 {}
B 5 -22.5 -92.5 -17.5 -87.5 {name=vdd dir=inout}
B 5 -22.5 87.5 -17.5 92.5 {name=vss dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=ib dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=pd dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=vcm dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=inn dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
B 5 37.5 47.5 42.5 52.5 {name=senp dir=in}
B 5 17.5 57.5 22.5 62.5 {name=senn dir=in}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} -50 40 0 0 0.2 0.2 {}
T {vdd} -17 -88 0 0 0.15 0.15 {}
T {vss} -17 75 0 0 0.15 0.15 {}
T {ib} 3 -78 0 0 0.15 0.15 {}
T {pd} 23 -58 0 0 0.15 0.15 {}
T {vcm} -56 -6 0 0 0.15 0.15 {}
T {inp} -56 -46 0 0 0.15 0.15 {}
T {inn} -56 34 0 0 0.15 0.15 {}
T {outp} 62 -34 0 0 0.15 0.15 {}
T {outn} 62 22 0 0 0.15 0.15 {}
T {senp} 44 38 0 0 0.15 0.15 {}
T {senn} 24 48 0 0 0.15 0.15 {}
