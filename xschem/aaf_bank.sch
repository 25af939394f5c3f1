v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------
* aaf_bank.sch   switched 4:1 MIM capacitor bank
* ---------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -760 -560 0 0 0.35 0.35 {}
C {devices/iopin.sym} -700 -480 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -440 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -400 0 0 {name=p3 lab=rng}
C {devices/iopin.sym} -700 -360 0 0 {name=p4 lab=bot}
C {devices/iopin.sym} -700 -320 0 0 {name=p5 lab=top}
C {devices/code_shown.sym} -760 -200 0 0 {name=HEADER only_toplevel=true place=header value=".subckt aaf_bank vdd vss rng bot top w=10 l=10 w_series_n=5 w_series_p=10 w_short_n=1 w_short_p=2"}
C {devices/code_shown.sym} -760 -120 0 0 {name=TRAILER only_toplevel=true place=end value=".ends aaf_bank"}
T {The header and trailer write the .subckt line with its parameters,
since xschem comments out the line of a top-level cell.
A parent netlisting this cell skips them.} -760 -40 0 0 0.2 0.2 {}
T {RANGE DRIVERS} -400 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 -440 0 0 {name=MP1
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -340 -470 -340 -490 {lab=vdd}
C {devices/lab_pin.sym} -340 -490 1 0 {name=l6 sig_type=std_logic lab=vdd}
N -340 -410 -340 -390 {lab=sel}
C {devices/lab_pin.sym} -340 -390 3 0 {name=l7 sig_type=std_logic lab=sel}
N -380 -440 -400 -440 {lab=rng}
C {devices/lab_pin.sym} -400 -440 0 0 {name=l8 sig_type=std_logic lab=rng}
N -340 -440 -320 -440 {lab=vdd}
C {devices/lab_pin.sym} -320 -440 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {inverter, minimum size, static pin} -300 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 -320 0 0 {name=MN1
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -340 -350 -340 -370 {lab=sel}
C {devices/lab_pin.sym} -340 -370 1 0 {name=l10 sig_type=std_logic lab=sel}
N -340 -290 -340 -270 {lab=vss}
C {devices/lab_pin.sym} -340 -270 3 0 {name=l11 sig_type=std_logic lab=vss}
N -380 -320 -400 -320 {lab=rng}
C {devices/lab_pin.sym} -400 -320 0 0 {name=l12 sig_type=std_logic lab=rng}
N -340 -320 -320 -320 {lab=vss}
C {devices/lab_pin.sym} -320 -320 0 1 {name=l13 sig_type=std_logic lab=vss}
T {inverter, minimum size} -300 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 -160 0 0 {name=MP2
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -340 -190 -340 -210 {lab=vdd}
C {devices/lab_pin.sym} -340 -210 1 0 {name=l14 sig_type=std_logic lab=vdd}
N -340 -130 -340 -110 {lab=selb}
C {devices/lab_pin.sym} -340 -110 3 0 {name=l15 sig_type=std_logic lab=selb}
N -380 -160 -400 -160 {lab=sel}
C {devices/lab_pin.sym} -400 -160 0 0 {name=l16 sig_type=std_logic lab=sel}
N -340 -160 -320 -160 {lab=vdd}
C {devices/lab_pin.sym} -320 -160 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {second inverter, rng drives one gate} -300 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 -40 0 0 {name=MN2
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -340 -70 -340 -90 {lab=selb}
C {devices/lab_pin.sym} -340 -90 1 0 {name=l18 sig_type=std_logic lab=selb}
N -340 -10 -340 10 {lab=vss}
C {devices/lab_pin.sym} -340 10 3 0 {name=l19 sig_type=std_logic lab=vss}
N -380 -40 -400 -40 {lab=sel}
C {devices/lab_pin.sym} -400 -40 0 0 {name=l20 sig_type=std_logic lab=sel}
N -340 -40 -320 -40 {lab=vss}
C {devices/lab_pin.sym} -320 -40 0 1 {name=l21 sig_type=std_logic lab=vss}
T {second inverter, minimum size} -300 -35 0 0 0.2 0.2 {}
T {sel = 1 in the 10 kHz range (rng = 0)} -400 60 0 0 0.2 0.2 {}
T {FIXED GROUP} 0 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 -400 0 0 {name=C0 model=cap_mim_m3_1 W=\{w\} L=\{l\} MF=1 spiceprefix=X}
N 40 -430 40 -450 {lab=top}
C {devices/lab_pin.sym} 40 -450 1 0 {name=l22 sig_type=std_logic lab=top}
N 40 -370 40 -350 {lab=bot}
C {devices/lab_pin.sym} 40 -350 3 0 {name=l23 sig_type=std_logic lab=bot}
T {one unit, always in} 100 -365 0 0 0.2 0.2 {}
C {devices/capa.sym} 40 -200 0 0 {name=CB0
lvs_ignore=open
m=1
value=\{0.025e-15*(w+0.15)*(l+0.15)\}
}
N 40 -230 40 -250 {lab=bot}
C {devices/lab_pin.sym} 40 -250 1 0 {name=l24 sig_type=std_logic lab=bot}
N 40 -170 40 -150 {lab=vss}
C {devices/lab_pin.sym} 40 -150 3 0 {name=l25 sig_type=std_logic lab=vss}
T {bottom plate to substrate, 25 aF/um2} 60 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 40 -40 0 0 {name=CW0
lvs_ignore=open
m=1
value=4f
}
N 40 -70 40 -90 {lab=top}
C {devices/lab_pin.sym} 40 -90 1 0 {name=l26 sig_type=std_logic lab=top}
N 40 -10 40 10 {lab=vss}
C {devices/lab_pin.sym} 40 10 3 0 {name=l27 sig_type=std_logic lab=vss}
T {top wire} 60 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 -40 0 0 {name=CW1
lvs_ignore=open
m=1
value=4f
}
N 160 -70 160 -90 {lab=bot}
C {devices/lab_pin.sym} 160 -90 1 0 {name=l28 sig_type=std_logic lab=bot}
N 160 -10 160 10 {lab=vss}
C {devices/lab_pin.sym} 160 10 3 0 {name=l29 sig_type=std_logic lab=vss}
T {bot wire} 180 -50 0 0 0.2 0.2 {}
T {SWITCHED GROUP 1} 580 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -400 0 0 {name=C1 model=cap_mim_m3_1 W=\{w\} L=\{l\} MF=1 spiceprefix=X}
N 620 -430 620 -450 {lab=unit1}
C {devices/lab_pin.sym} 620 -450 1 0 {name=l30 sig_type=std_logic lab=unit1}
N 620 -370 620 -350 {lab=bot}
C {devices/lab_pin.sym} 620 -350 3 0 {name=l31 sig_type=std_logic lab=bot}
T {switched unit, top plate to the gates} 680 -365 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 -200 0 0 {name=CB1
lvs_ignore=open
m=1
value=\{0.025e-15*(w+0.15)*(l+0.15)\}
}
N 620 -230 620 -250 {lab=bot}
C {devices/lab_pin.sym} 620 -250 1 0 {name=l32 sig_type=std_logic lab=bot}
N 620 -170 620 -150 {lab=vss}
C {devices/lab_pin.sym} 620 -150 3 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/capa.sym} 620 -40 0 0 {name=CW2
lvs_ignore=open
m=1
value=2f
}
N 620 -70 620 -90 {lab=unit1}
C {devices/lab_pin.sym} 620 -90 1 0 {name=l34 sig_type=std_logic lab=unit1}
N 620 -10 620 10 {lab=vss}
C {devices/lab_pin.sym} 620 10 3 0 {name=l35 sig_type=std_logic lab=vss}
T {node wire} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -440 0 0 {name=MS1N
L=0.15
W=\{w_series_n\}
nf=1
mult=1
ad=\{0.29*w_series_n\}
pd=\{2*w_series_n+0.58\}
as=\{0.29*w_series_n\}
ps=\{2*w_series_n+0.58\}
nrd=\{0.29/w_series_n\} nrs=\{0.29/w_series_n\}
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 800 -470 800 -490 {lab=unit1}
C {devices/lab_pin.sym} 800 -490 1 0 {name=l36 sig_type=std_logic lab=unit1}
N 800 -410 800 -390 {lab=top}
C {devices/lab_pin.sym} 800 -390 3 0 {name=l37 sig_type=std_logic lab=top}
N 760 -440 740 -440 {lab=sel}
C {devices/lab_pin.sym} 740 -440 0 0 {name=l38 sig_type=std_logic lab=sel}
N 800 -440 820 -440 {lab=vss}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l39 sig_type=std_logic lab=vss}
T {series gate w_series_n/0.15 with MS1P,
widths per bank from the derivation} 840 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -320 0 0 {name=MS1P
L=0.35
W=\{w_series_p\}
nf=1
mult=1
ad=\{0.29*w_series_p\}
pd=\{2*w_series_p+0.58\}
as=\{0.29*w_series_p\}
ps=\{2*w_series_p+0.58\}
nrd=\{0.29/w_series_p\} nrs=\{0.29/w_series_p\}
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 800 -350 800 -370 {lab=top}
C {devices/lab_pin.sym} 800 -370 1 0 {name=l40 sig_type=std_logic lab=top}
N 800 -290 800 -270 {lab=unit1}
C {devices/lab_pin.sym} 800 -270 3 0 {name=l41 sig_type=std_logic lab=unit1}
N 760 -320 740 -320 {lab=selb}
C {devices/lab_pin.sym} 740 -320 0 0 {name=l42 sig_type=std_logic lab=selb}
N 800 -320 820 -320 {lab=vdd}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {w_series_p/0.35, lvt so both halves conduct at vdd/2} 840 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -160 0 0 {name=MD1N
L=0.15
W=\{w_short_n\}
nf=1
mult=1
ad=\{0.29*w_short_n\}
pd=\{2*w_short_n+0.58\}
as=\{0.29*w_short_n\}
ps=\{2*w_short_n+0.58\}
nrd=\{0.29/w_short_n\} nrs=\{0.29/w_short_n\}
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 800 -190 800 -210 {lab=unit1}
C {devices/lab_pin.sym} 800 -210 1 0 {name=l44 sig_type=std_logic lab=unit1}
N 800 -130 800 -110 {lab=bot}
C {devices/lab_pin.sym} 800 -110 3 0 {name=l45 sig_type=std_logic lab=bot}
N 760 -160 740 -160 {lab=selb}
C {devices/lab_pin.sym} 740 -160 0 0 {name=l46 sig_type=std_logic lab=selb}
N 800 -160 820 -160 {lab=vss}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l47 sig_type=std_logic lab=vss}
T {shorting gate w_short_n/0.15, empties an off unit} 840 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -40 0 0 {name=MD1P
L=0.35
W=\{w_short_p\}
nf=1
mult=1
ad=\{0.29*w_short_p\}
pd=\{2*w_short_p+0.58\}
as=\{0.29*w_short_p\}
ps=\{2*w_short_p+0.58\}
nrd=\{0.29/w_short_p\} nrs=\{0.29/w_short_p\}
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 800 -70 800 -90 {lab=bot}
C {devices/lab_pin.sym} 800 -90 1 0 {name=l48 sig_type=std_logic lab=bot}
N 800 -10 800 10 {lab=unit1}
C {devices/lab_pin.sym} 800 10 3 0 {name=l49 sig_type=std_logic lab=unit1}
N 760 -40 740 -40 {lab=sel}
C {devices/lab_pin.sym} 740 -40 0 0 {name=l50 sig_type=std_logic lab=sel}
N 800 -40 820 -40 {lab=vdd}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {w_short_p/0.35, small for low leakage into top} 840 -35 0 0 0.2 0.2 {}
T {SWITCHED GROUP 2} 1280 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -400 0 0 {name=C2 model=cap_mim_m3_1 W=\{w\} L=\{l\} MF=1 spiceprefix=X}
N 1320 -430 1320 -450 {lab=unit2}
C {devices/lab_pin.sym} 1320 -450 1 0 {name=l52 sig_type=std_logic lab=unit2}
N 1320 -370 1320 -350 {lab=bot}
C {devices/lab_pin.sym} 1320 -350 3 0 {name=l53 sig_type=std_logic lab=bot}
T {as group 1} 1380 -365 0 0 0.2 0.2 {}
C {devices/capa.sym} 1320 -200 0 0 {name=CB2
lvs_ignore=open
m=1
value=\{0.025e-15*(w+0.15)*(l+0.15)\}
}
N 1320 -230 1320 -250 {lab=bot}
C {devices/lab_pin.sym} 1320 -250 1 0 {name=l54 sig_type=std_logic lab=bot}
N 1320 -170 1320 -150 {lab=vss}
C {devices/lab_pin.sym} 1320 -150 3 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1320 -40 0 0 {name=CW3
lvs_ignore=open
m=1
value=2f
}
N 1320 -70 1320 -90 {lab=unit2}
C {devices/lab_pin.sym} 1320 -90 1 0 {name=l56 sig_type=std_logic lab=unit2}
N 1320 -10 1320 10 {lab=vss}
C {devices/lab_pin.sym} 1320 10 3 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -440 0 0 {name=MS2N
L=0.15
W=\{w_series_n\}
nf=1
mult=1
ad=\{0.29*w_series_n\}
pd=\{2*w_series_n+0.58\}
as=\{0.29*w_series_n\}
ps=\{2*w_series_n+0.58\}
nrd=\{0.29/w_series_n\} nrs=\{0.29/w_series_n\}
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1500 -470 1500 -490 {lab=unit2}
C {devices/lab_pin.sym} 1500 -490 1 0 {name=l58 sig_type=std_logic lab=unit2}
N 1500 -410 1500 -390 {lab=top}
C {devices/lab_pin.sym} 1500 -390 3 0 {name=l59 sig_type=std_logic lab=top}
N 1460 -440 1440 -440 {lab=sel}
C {devices/lab_pin.sym} 1440 -440 0 0 {name=l60 sig_type=std_logic lab=sel}
N 1500 -440 1520 -440 {lab=vss}
C {devices/lab_pin.sym} 1520 -440 0 1 {name=l61 sig_type=std_logic lab=vss}
T {as group 1} 1540 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -320 0 0 {name=MS2P
L=0.35
W=\{w_series_p\}
nf=1
mult=1
ad=\{0.29*w_series_p\}
pd=\{2*w_series_p+0.58\}
as=\{0.29*w_series_p\}
ps=\{2*w_series_p+0.58\}
nrd=\{0.29/w_series_p\} nrs=\{0.29/w_series_p\}
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1500 -350 1500 -370 {lab=top}
C {devices/lab_pin.sym} 1500 -370 1 0 {name=l62 sig_type=std_logic lab=top}
N 1500 -290 1500 -270 {lab=unit2}
C {devices/lab_pin.sym} 1500 -270 3 0 {name=l63 sig_type=std_logic lab=unit2}
N 1460 -320 1440 -320 {lab=selb}
C {devices/lab_pin.sym} 1440 -320 0 0 {name=l64 sig_type=std_logic lab=selb}
N 1500 -320 1520 -320 {lab=vdd}
C {devices/lab_pin.sym} 1520 -320 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {as group 1} 1540 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 -160 0 0 {name=MD2N
L=0.15
W=\{w_short_n\}
nf=1
mult=1
ad=\{0.29*w_short_n\}
pd=\{2*w_short_n+0.58\}
as=\{0.29*w_short_n\}
ps=\{2*w_short_n+0.58\}
nrd=\{0.29/w_short_n\} nrs=\{0.29/w_short_n\}
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1500 -190 1500 -210 {lab=unit2}
C {devices/lab_pin.sym} 1500 -210 1 0 {name=l66 sig_type=std_logic lab=unit2}
N 1500 -130 1500 -110 {lab=bot}
C {devices/lab_pin.sym} 1500 -110 3 0 {name=l67 sig_type=std_logic lab=bot}
N 1460 -160 1440 -160 {lab=selb}
C {devices/lab_pin.sym} 1440 -160 0 0 {name=l68 sig_type=std_logic lab=selb}
N 1500 -160 1520 -160 {lab=vss}
C {devices/lab_pin.sym} 1520 -160 0 1 {name=l69 sig_type=std_logic lab=vss}
T {as group 1} 1540 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -40 0 0 {name=MD2P
L=0.35
W=\{w_short_p\}
nf=1
mult=1
ad=\{0.29*w_short_p\}
pd=\{2*w_short_p+0.58\}
as=\{0.29*w_short_p\}
ps=\{2*w_short_p+0.58\}
nrd=\{0.29/w_short_p\} nrs=\{0.29/w_short_p\}
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1500 -70 1500 -90 {lab=bot}
C {devices/lab_pin.sym} 1500 -90 1 0 {name=l70 sig_type=std_logic lab=bot}
N 1500 -10 1500 10 {lab=unit2}
C {devices/lab_pin.sym} 1500 10 3 0 {name=l71 sig_type=std_logic lab=unit2}
N 1460 -40 1440 -40 {lab=sel}
C {devices/lab_pin.sym} 1440 -40 0 0 {name=l72 sig_type=std_logic lab=sel}
N 1500 -40 1520 -40 {lab=vdd}
C {devices/lab_pin.sym} 1520 -40 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {as group 1} 1540 -35 0 0 0.2 0.2 {}
T {SWITCHED GROUP 3} 1980 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -400 0 0 {name=C3 model=cap_mim_m3_1 W=\{w\} L=\{l\} MF=1 spiceprefix=X}
N 2020 -430 2020 -450 {lab=unit3}
C {devices/lab_pin.sym} 2020 -450 1 0 {name=l74 sig_type=std_logic lab=unit3}
N 2020 -370 2020 -350 {lab=bot}
C {devices/lab_pin.sym} 2020 -350 3 0 {name=l75 sig_type=std_logic lab=bot}
T {as group 1} 2080 -365 0 0 0.2 0.2 {}
C {devices/capa.sym} 2020 -200 0 0 {name=CB3
lvs_ignore=open
m=1
value=\{0.025e-15*(w+0.15)*(l+0.15)\}
}
N 2020 -230 2020 -250 {lab=bot}
C {devices/lab_pin.sym} 2020 -250 1 0 {name=l76 sig_type=std_logic lab=bot}
N 2020 -170 2020 -150 {lab=vss}
C {devices/lab_pin.sym} 2020 -150 3 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2020 -40 0 0 {name=CW4
lvs_ignore=open
m=1
value=2f
}
N 2020 -70 2020 -90 {lab=unit3}
C {devices/lab_pin.sym} 2020 -90 1 0 {name=l78 sig_type=std_logic lab=unit3}
N 2020 -10 2020 10 {lab=vss}
C {devices/lab_pin.sym} 2020 10 3 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 -440 0 0 {name=MS3N
L=0.15
W=\{w_series_n\}
nf=1
mult=1
ad=\{0.29*w_series_n\}
pd=\{2*w_series_n+0.58\}
as=\{0.29*w_series_n\}
ps=\{2*w_series_n+0.58\}
nrd=\{0.29/w_series_n\} nrs=\{0.29/w_series_n\}
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2200 -470 2200 -490 {lab=unit3}
C {devices/lab_pin.sym} 2200 -490 1 0 {name=l80 sig_type=std_logic lab=unit3}
N 2200 -410 2200 -390 {lab=top}
C {devices/lab_pin.sym} 2200 -390 3 0 {name=l81 sig_type=std_logic lab=top}
N 2160 -440 2140 -440 {lab=sel}
C {devices/lab_pin.sym} 2140 -440 0 0 {name=l82 sig_type=std_logic lab=sel}
N 2200 -440 2220 -440 {lab=vss}
C {devices/lab_pin.sym} 2220 -440 0 1 {name=l83 sig_type=std_logic lab=vss}
T {as group 1} 2240 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 -320 0 0 {name=MS3P
L=0.35
W=\{w_series_p\}
nf=1
mult=1
ad=\{0.29*w_series_p\}
pd=\{2*w_series_p+0.58\}
as=\{0.29*w_series_p\}
ps=\{2*w_series_p+0.58\}
nrd=\{0.29/w_series_p\} nrs=\{0.29/w_series_p\}
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2200 -350 2200 -370 {lab=top}
C {devices/lab_pin.sym} 2200 -370 1 0 {name=l84 sig_type=std_logic lab=top}
N 2200 -290 2200 -270 {lab=unit3}
C {devices/lab_pin.sym} 2200 -270 3 0 {name=l85 sig_type=std_logic lab=unit3}
N 2160 -320 2140 -320 {lab=selb}
C {devices/lab_pin.sym} 2140 -320 0 0 {name=l86 sig_type=std_logic lab=selb}
N 2200 -320 2220 -320 {lab=vdd}
C {devices/lab_pin.sym} 2220 -320 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {as group 1} 2240 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 -160 0 0 {name=MD3N
L=0.15
W=\{w_short_n\}
nf=1
mult=1
ad=\{0.29*w_short_n\}
pd=\{2*w_short_n+0.58\}
as=\{0.29*w_short_n\}
ps=\{2*w_short_n+0.58\}
nrd=\{0.29/w_short_n\} nrs=\{0.29/w_short_n\}
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2200 -190 2200 -210 {lab=unit3}
C {devices/lab_pin.sym} 2200 -210 1 0 {name=l88 sig_type=std_logic lab=unit3}
N 2200 -130 2200 -110 {lab=bot}
C {devices/lab_pin.sym} 2200 -110 3 0 {name=l89 sig_type=std_logic lab=bot}
N 2160 -160 2140 -160 {lab=selb}
C {devices/lab_pin.sym} 2140 -160 0 0 {name=l90 sig_type=std_logic lab=selb}
N 2200 -160 2220 -160 {lab=vss}
C {devices/lab_pin.sym} 2220 -160 0 1 {name=l91 sig_type=std_logic lab=vss}
T {as group 1} 2240 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 -40 0 0 {name=MD3P
L=0.35
W=\{w_short_p\}
nf=1
mult=1
ad=\{0.29*w_short_p\}
pd=\{2*w_short_p+0.58\}
as=\{0.29*w_short_p\}
ps=\{2*w_short_p+0.58\}
nrd=\{0.29/w_short_p\} nrs=\{0.29/w_short_p\}
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2200 -70 2200 -90 {lab=bot}
C {devices/lab_pin.sym} 2200 -90 1 0 {name=l92 sig_type=std_logic lab=bot}
N 2200 -10 2200 10 {lab=unit3}
C {devices/lab_pin.sym} 2200 10 3 0 {name=l93 sig_type=std_logic lab=unit3}
N 2160 -40 2140 -40 {lab=sel}
C {devices/lab_pin.sym} 2140 -40 0 0 {name=l94 sig_type=std_logic lab=sel}
N 2200 -40 2220 -40 {lab=vdd}
C {devices/lab_pin.sym} 2220 -40 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {as group 1} 2240 -35 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 180 0 0 {name=CW5
lvs_ignore=open
m=1
value=2f
}
N -200 150 -200 130 {lab=sel}
C {devices/lab_pin.sym} -200 130 1 0 {name=l96 sig_type=std_logic lab=sel}
N -200 210 -200 230 {lab=vss}
C {devices/lab_pin.sym} -200 230 3 0 {name=l97 sig_type=std_logic lab=vss}
T {gate wires} -180 170 0 0 0.2 0.2 {}
C {devices/capa.sym} -80 180 0 0 {name=CW6
lvs_ignore=open
m=1
value=2f
}
N -80 150 -80 130 {lab=selb}
C {devices/lab_pin.sym} -80 130 1 0 {name=l98 sig_type=std_logic lab=selb}
N -80 210 -80 230 {lab=vss}
C {devices/lab_pin.sym} -80 230 3 0 {name=l99 sig_type=std_logic lab=vss}
