v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------
* aaf_trimdrv.sym   symbol of the trim bus driver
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
L 4 -60 -180 60 -180 {}
L 4 -60 180 60 180 {}
L 4 -60 -180 -60 180 {}
L 4 60 -180 60 180 {}
L 7 -80 -160 -60 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=vdd dir=inout}
T {vdd} -55 -166 0 0 0.2 0.2 {}
L 7 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=vss dir=inout}
T {vss} -55 -146 0 0 0.2 0.2 {}
L 7 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=trim4 dir=in}
T {trim4} -55 -106 0 0 0.2 0.2 {}
L 7 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=trim3 dir=in}
T {trim3} -55 -86 0 0 0.2 0.2 {}
L 7 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=trim2 dir=in}
T {trim2} -55 -66 0 0 0.2 0.2 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=trim1 dir=in}
T {trim1} -55 -46 0 0 0.2 0.2 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=trim0 dir=in}
T {trim0} -55 -26 0 0 0.2 0.2 {}
L 7 60 -160 80 -160 {}
B 5 77.5 -162.5 82.5 -157.5 {name=t4 dir=out}
T {t4} 55 -166 0 1 0.2 0.2 {}
L 7 60 -140 80 -140 {}
B 5 77.5 -142.5 82.5 -137.5 {name=t3 dir=out}
T {t3} 55 -146 0 1 0.2 0.2 {}
L 7 60 -120 80 -120 {}
B 5 77.5 -122.5 82.5 -117.5 {name=t2 dir=out}
T {t2} 55 -126 0 1 0.2 0.2 {}
L 7 60 -100 80 -100 {}
B 5 77.5 -102.5 82.5 -97.5 {name=t1 dir=out}
T {t1} 55 -106 0 1 0.2 0.2 {}
L 7 60 -80 80 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=t0 dir=out}
T {t0} 55 -86 0 1 0.2 0.2 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=tb4 dir=out}
T {tb4} 55 14 0 1 0.2 0.2 {}
L 7 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=tb3 dir=out}
T {tb3} 55 34 0 1 0.2 0.2 {}
L 7 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=tb2 dir=out}
T {tb2} 55 54 0 1 0.2 0.2 {}
L 7 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=tb1 dir=out}
T {tb1} 55 74 0 1 0.2 0.2 {}
L 7 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=tb0 dir=out}
T {tb0} 55 94 0 1 0.2 0.2 {}
T {@symname} -40 -205 0 0 0.25 0.25 {}
T {@name} -40 185 0 0 0.2 0.2 {}
