v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------
* aaf_bias.sch   bias mirror tree with power-down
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
C {devices/iopin.sym} -700 -400 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -700 -360 0 0 {name=p4 lab=pd}
C {devices/opin.sym} -700 -320 0 0 {name=p5 lab=ib1}
C {devices/opin.sym} -700 -280 0 0 {name=p6 lab=ib2}
C {devices/opin.sym} -700 -240 0 0 {name=p7 lab=ib3}
C {devices/code_shown.sym} -760 -160 0 0 {name=HEADER only_toplevel=true place=header value=".subckt aaf_bias vdd vss ibias pd ib1 ib2 ib3"}
C {devices/code_shown.sym} -760 -80 0 0 {name=TRAILER only_toplevel=true place=end value=".ends aaf_bias"}
T {The header and trailer write the .subckt line, since xschem
comments out the line of a top-level cell.
A parent netlisting this cell skips them.} -760 0 0 0 0.2 0.2 {}
T {POWER-DOWN CONTROL} -400 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 -440 0 0 {name=MP5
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
C {devices/lab_pin.sym} -340 -490 1 0 {name=l8 sig_type=std_logic lab=vdd}
N -340 -410 -340 -390 {lab=pdb}
C {devices/lab_pin.sym} -340 -390 3 0 {name=l9 sig_type=std_logic lab=pdb}
N -380 -440 -400 -440 {lab=pd}
C {devices/lab_pin.sym} -400 -440 0 0 {name=l10 sig_type=std_logic lab=pd}
N -340 -440 -320 -440 {lab=vdd}
C {devices/lab_pin.sym} -320 -440 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {inverter, minimum size, static pin} -300 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 -320 0 0 {name=MN5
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
N -340 -350 -340 -370 {lab=pdb}
C {devices/lab_pin.sym} -340 -370 1 0 {name=l12 sig_type=std_logic lab=pdb}
N -340 -290 -340 -270 {lab=vss}
C {devices/lab_pin.sym} -340 -270 3 0 {name=l13 sig_type=std_logic lab=vss}
N -380 -320 -400 -320 {lab=pd}
C {devices/lab_pin.sym} -400 -320 0 0 {name=l14 sig_type=std_logic lab=pd}
N -340 -320 -320 -320 {lab=vss}
C {devices/lab_pin.sym} -320 -320 0 1 {name=l15 sig_type=std_logic lab=vss}
T {inverter, minimum size} -300 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 -140 0 0 {name=MN4
L=0.5
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -340 -170 -340 -190 {lab=ibias}
C {devices/lab_pin.sym} -340 -190 1 0 {name=l16 sig_type=std_logic lab=ibias}
N -340 -110 -340 -90 {lab=vss}
C {devices/lab_pin.sym} -340 -90 3 0 {name=l17 sig_type=std_logic lab=vss}
N -380 -140 -400 -140 {lab=pd}
C {devices/lab_pin.sym} -400 -140 0 0 {name=l18 sig_type=std_logic lab=pd}
N -340 -140 -320 -140 {lab=vss}
C {devices/lab_pin.sym} -320 -140 0 1 {name=l19 sig_type=std_logic lab=vss}
T {sinks the 2 uA in power-down,
holds the NMOS gates at vss} -300 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 20 0 0 {name=MP4
L=0.5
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
N -340 -10 -340 -30 {lab=vdd}
C {devices/lab_pin.sym} -340 -30 1 0 {name=l20 sig_type=std_logic lab=vdd}
N -340 50 -340 70 {lab=pgate}
C {devices/lab_pin.sym} -340 70 3 0 {name=l21 sig_type=std_logic lab=pgate}
N -380 20 -400 20 {lab=pdb}
C {devices/lab_pin.sym} -400 20 0 0 {name=l22 sig_type=std_logic lab=pdb}
N -340 20 -320 20 {lab=vdd}
C {devices/lab_pin.sym} -320 20 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {pulls the PMOS gates to vdd} -300 25 0 0 0.2 0.2 {}
T {INPUT MIRROR} 0 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -140 0 0 {name=MN0
L=4
W=2
nf=1
mult=2
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 60 -170 60 -190 {lab=ibias}
C {devices/lab_pin.sym} 60 -190 1 0 {name=l24 sig_type=std_logic lab=ibias}
N 60 -110 60 -90 {lab=vss}
C {devices/lab_pin.sym} 60 -90 3 0 {name=l25 sig_type=std_logic lab=vss}
N 20 -140 0 -140 {lab=ibias}
C {devices/lab_pin.sym} 0 -140 0 0 {name=l26 sig_type=std_logic lab=ibias}
N 60 -140 80 -140 {lab=vss}
C {devices/lab_pin.sym} 80 -140 0 1 {name=l27 sig_type=std_logic lab=vss}
T {input diode, 2 units of 2/4, long for matching} 100 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -140 0 0 {name=MN1
L=4
W=2
nf=1
mult=5
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 360 -170 360 -190 {lab=tail}
C {devices/lab_pin.sym} 360 -190 1 0 {name=l28 sig_type=std_logic lab=tail}
N 360 -110 360 -90 {lab=vss}
C {devices/lab_pin.sym} 360 -90 3 0 {name=l29 sig_type=std_logic lab=vss}
N 320 -140 300 -140 {lab=ibias}
C {devices/lab_pin.sym} 300 -140 0 0 {name=l30 sig_type=std_logic lab=ibias}
N 360 -140 380 -140 {lab=vss}
C {devices/lab_pin.sym} 380 -140 0 1 {name=l31 sig_type=std_logic lab=vss}
T {5 units of 2/4, 2.5 x 2 uA = 5 uA
units in mult keep one model bin} 400 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -320 0 0 {name=MN2
L=0.5
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 360 -350 360 -370 {lab=pgate}
C {devices/lab_pin.sym} 360 -370 1 0 {name=l32 sig_type=std_logic lab=pgate}
N 360 -290 360 -270 {lab=tail}
C {devices/lab_pin.sym} 360 -270 3 0 {name=l33 sig_type=std_logic lab=tail}
N 320 -320 300 -320 {lab=pdb}
C {devices/lab_pin.sym} 300 -320 0 0 {name=l34 sig_type=std_logic lab=pdb}
N 360 -320 380 -320 {lab=vss}
C {devices/lab_pin.sym} 380 -320 0 1 {name=l35 sig_type=std_logic lab=vss}
T {opens the tree in power-down} 400 -315 0 0 0.2 0.2 {}
T {OUTPUT MIRROR} 660 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -440 0 0 {name=MP0
L=4
W=16
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 720 -470 720 -490 {lab=vdd}
C {devices/lab_pin.sym} 720 -490 1 0 {name=l36 sig_type=std_logic lab=vdd}
N 720 -410 720 -390 {lab=pgate}
C {devices/lab_pin.sym} 720 -390 3 0 {name=l37 sig_type=std_logic lab=pgate}
N 680 -440 660 -440 {lab=pgate}
C {devices/lab_pin.sym} 660 -440 0 0 {name=l38 sig_type=std_logic lab=pgate}
N 720 -440 740 -440 {lab=vdd}
C {devices/lab_pin.sym} 740 -440 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {PMOS diode, 4 fingers 4/4,
64 um2 for matching, Vdsat near 0.1 V} 760 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -440 0 0 {name=MP1
L=4
W=16
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1020 -470 1020 -490 {lab=vdd}
C {devices/lab_pin.sym} 1020 -490 1 0 {name=l40 sig_type=std_logic lab=vdd}
N 1020 -410 1020 -390 {lab=ib1}
C {devices/lab_pin.sym} 1020 -390 3 0 {name=l41 sig_type=std_logic lab=ib1}
N 980 -440 960 -440 {lab=pgate}
C {devices/lab_pin.sym} 960 -440 0 0 {name=l42 sig_type=std_logic lab=pgate}
N 1020 -440 1040 -440 {lab=vdd}
C {devices/lab_pin.sym} 1040 -440 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {output, 1:1 with MP0, 5 uA} 1060 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -440 0 0 {name=MP2
L=4
W=16
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1320 -470 1320 -490 {lab=vdd}
C {devices/lab_pin.sym} 1320 -490 1 0 {name=l44 sig_type=std_logic lab=vdd}
N 1320 -410 1320 -390 {lab=ib2}
C {devices/lab_pin.sym} 1320 -390 3 0 {name=l45 sig_type=std_logic lab=ib2}
N 1280 -440 1260 -440 {lab=pgate}
C {devices/lab_pin.sym} 1260 -440 0 0 {name=l46 sig_type=std_logic lab=pgate}
N 1320 -440 1340 -440 {lab=vdd}
C {devices/lab_pin.sym} 1340 -440 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {as MP1} 1360 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -440 0 0 {name=MP3
L=4
W=16
nf=4
mult=1
ad=2.32
pd=17.16
as=3.48
ps=25.74
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1620 -470 1620 -490 {lab=vdd}
C {devices/lab_pin.sym} 1620 -490 1 0 {name=l48 sig_type=std_logic lab=vdd}
N 1620 -410 1620 -390 {lab=ib3}
C {devices/lab_pin.sym} 1620 -390 3 0 {name=l49 sig_type=std_logic lab=ib3}
N 1580 -440 1560 -440 {lab=pgate}
C {devices/lab_pin.sym} 1560 -440 0 0 {name=l50 sig_type=std_logic lab=pgate}
N 1620 -440 1640 -440 {lab=vdd}
C {devices/lab_pin.sym} 1640 -440 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {as MP1} 1660 -435 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 120 0 0 0.35 0.35 {}
C {devices/capa.sym} 40 240 0 0 {name=CW0
m=1
value=5f
}
N 40 210 40 190 {lab=ibias}
C {devices/lab_pin.sym} 40 190 1 0 {name=l52 sig_type=std_logic lab=ibias}
N 40 270 40 290 {lab=vss}
C {devices/lab_pin.sym} 40 290 3 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/capa.sym} 160 240 0 0 {name=CW1
m=1
value=5f
}
N 160 210 160 190 {lab=pgate}
C {devices/lab_pin.sym} 160 190 1 0 {name=l54 sig_type=std_logic lab=pgate}
N 160 270 160 290 {lab=vss}
C {devices/lab_pin.sym} 160 290 3 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/capa.sym} 280 240 0 0 {name=CW2
m=1
value=2f
}
N 280 210 280 190 {lab=tail}
C {devices/lab_pin.sym} 280 190 1 0 {name=l56 sig_type=std_logic lab=tail}
N 280 270 280 290 {lab=vss}
C {devices/lab_pin.sym} 280 290 3 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 240 0 0 {name=CW3
m=1
value=2f
}
N 400 210 400 190 {lab=pdb}
C {devices/lab_pin.sym} 400 190 1 0 {name=l58 sig_type=std_logic lab=pdb}
N 400 270 400 290 {lab=vss}
C {devices/lab_pin.sym} 400 290 3 0 {name=l59 sig_type=std_logic lab=vss}
