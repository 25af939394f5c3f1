v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------
* aaf_rtrim.sym   symbol of the trimmed resistor
* ---------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname l=@l wn=@wn wp=@wp wc=@wc lc=@lc"
template="name=x1 l=10 wn=1 wp=2 wc=5 lc=5"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 -60 140 60 140 {}
L 4 -60 -140 -60 140 {}
L 4 60 -140 60 140 {}
L 7 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=a dir=inout}
T {a} -55 -126 0 0 0.2 0.2 {}
L 7 60 -120 80 -120 {}
B 5 77.5 -122.5 82.5 -117.5 {name=b dir=inout}
T {b} 55 -126 0 1 0.2 0.2 {}
L 7 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vdd dir=inout}
T {vdd} -55 -106 0 0 0.2 0.2 {}
L 7 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vss dir=inout}
T {vss} -55 -86 0 0 0.2 0.2 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=t4 dir=in}
T {t4} -55 -46 0 0 0.2 0.2 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=t3 dir=in}
T {t3} -55 -26 0 0 0.2 0.2 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=t2 dir=in}
T {t2} -55 -6 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=t1 dir=in}
T {t1} -55 14 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=t0 dir=in}
T {t0} -55 34 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=tb4 dir=in}
T {tb4} -55 54 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=tb3 dir=in}
T {tb3} -55 74 0 0 0.2 0.2 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=tb2 dir=in}
T {tb2} -55 94 0 0 0.2 0.2 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=tb1 dir=in}
T {tb1} -55 114 0 0 0.2 0.2 {}
L 7 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=tb0 dir=in}
T {tb0} 55 114 0 1 0.2 0.2 {}
T {@symname} -40 -165 0 0 0.25 0.25 {}
T {@name} -40 145 0 0 0.2 0.2 {}
T {l=@l wn=@wn wp=@wp wc=@wc lc=@lc (um)} -40 165 0 0 0.15 0.15 {layer=13}
