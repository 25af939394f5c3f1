v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------
* aaf_bias.sym   symbol of the bias mirror tree
* ---------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdd dir=inout}
T {vdd} -55 -36 0 0 0.2 0.2 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vss dir=inout}
T {vss} -55 -16 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ibias dir=inout}
T {ibias} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=pd dir=in}
T {pd} -55 24 0 0 0.2 0.2 {}
L 7 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=ib1 dir=out}
T {ib1} 55 -36 0 1 0.2 0.2 {}
L 7 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=ib2 dir=out}
T {ib2} 55 -16 0 1 0.2 0.2 {}
L 7 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=ib3 dir=out}
T {ib3} 55 4 0 1 0.2 0.2 {}
T {@symname} -40 -75 0 0 0.25 0.25 {}
T {@name} -40 55 0 0 0.2 0.2 {}
