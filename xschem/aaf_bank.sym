v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------
* aaf_bank.sym   symbol of the switched capacitor bank
* ---------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname w=@w l=@l w_series_n=@w_series_n w_series_p=@w_series_p w_short_n=@w_short_n w_short_p=@w_short_p"
template="name=x1 w=10 l=10 w_series_n=5 w_series_p=10 w_short_n=1 w_short_p=2"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vdd dir=inout}
T {vdd} -55 -26 0 0 0.2 0.2 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vss dir=inout}
T {vss} -55 -6 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=rng dir=in}
T {rng} -55 14 0 0 0.2 0.2 {}
L 7 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=bot dir=inout}
T {bot} 55 -26 0 1 0.2 0.2 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=top dir=inout}
T {top} 55 -6 0 1 0.2 0.2 {}
T {@symname} -40 -65 0 0 0.25 0.25 {}
T {@name} -40 45 0 0 0.2 0.2 {}
T {w=@w l=@l (um)} -40 65 0 0 0.15 0.15 {layer=13}
