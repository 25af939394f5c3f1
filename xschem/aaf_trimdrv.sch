v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------
* aaf_trimdrv.sch   buffers of the five trim pins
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
C {devices/ipin.sym} -700 -400 0 0 {name=p3 lab=trim4}
C {devices/ipin.sym} -700 -360 0 0 {name=p4 lab=trim3}
C {devices/ipin.sym} -700 -320 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} -700 -280 0 0 {name=p6 lab=trim1}
C {devices/ipin.sym} -700 -240 0 0 {name=p7 lab=trim0}
C {devices/opin.sym} -700 -200 0 0 {name=p8 lab=t4}
C {devices/opin.sym} -700 -160 0 0 {name=p9 lab=t3}
C {devices/opin.sym} -700 -120 0 0 {name=p10 lab=t2}
C {devices/opin.sym} -700 -80 0 0 {name=p11 lab=t1}
C {devices/opin.sym} -700 -40 0 0 {name=p12 lab=t0}
C {devices/opin.sym} -700 0 0 0 {name=p13 lab=tb4}
C {devices/opin.sym} -700 40 0 0 {name=p14 lab=tb3}
C {devices/opin.sym} -700 80 0 0 {name=p15 lab=tb2}
C {devices/opin.sym} -700 120 0 0 {name=p16 lab=tb1}
C {devices/opin.sym} -700 160 0 0 {name=p17 lab=tb0}
T {tb is the pin inverted and drives the nfet gates of the bypass gates,
t follows the pin and drives their pfet gates, in every resistor.} -760 240 0 0 0.2 0.2 {}
T {BIT 4} -40 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=MPA4
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 -470 20 -490 {lab=vdd}
C {devices/lab_pin.sym} 20 -490 1 0 {name=l1 sig_type=std_logic lab=vdd}
N 20 -410 20 -390 {lab=tb4}
C {devices/lab_pin.sym} 20 -390 3 0 {name=l2 sig_type=std_logic lab=tb4}
N -20 -440 -40 -440 {lab=trim4}
C {devices/lab_pin.sym} -40 -440 0 0 {name=l3 sig_type=std_logic lab=trim4}
N 20 -440 40 -440 {lab=vdd}
C {devices/lab_pin.sym} 40 -440 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {first inverter, drives the nfet gates of 14 cells
(about 0.3 pF) and MPB4 and MNB4} 60 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=MNA4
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
model=nfet_01v8
spiceprefix=X
}
N 20 -350 20 -370 {lab=tb4}
C {devices/lab_pin.sym} 20 -370 1 0 {name=l5 sig_type=std_logic lab=tb4}
N 20 -290 20 -270 {lab=vss}
C {devices/lab_pin.sym} 20 -270 3 0 {name=l6 sig_type=std_logic lab=vss}
N -20 -320 -40 -320 {lab=trim4}
C {devices/lab_pin.sym} -40 -320 0 0 {name=l7 sig_type=std_logic lab=trim4}
N 20 -320 40 -320 {lab=vss}
C {devices/lab_pin.sym} 40 -320 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1/2 um settles it in tens of ns, and the pin is static} 60 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPB4
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 -190 20 -210 {lab=vdd}
C {devices/lab_pin.sym} 20 -210 1 0 {name=l9 sig_type=std_logic lab=vdd}
N 20 -130 20 -110 {lab=t4}
C {devices/lab_pin.sym} 20 -110 3 0 {name=l10 sig_type=std_logic lab=t4}
N -20 -160 -40 -160 {lab=tb4}
C {devices/lab_pin.sym} -40 -160 0 0 {name=l11 sig_type=std_logic lab=tb4}
N 20 -160 40 -160 {lab=vdd}
C {devices/lab_pin.sym} 40 -160 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {second inverter, drives the pfet gates of 14 cells,
about 1 pF, so it is twice the first} 60 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MNB4
L=0.15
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
N 20 -70 20 -90 {lab=t4}
C {devices/lab_pin.sym} 20 -90 1 0 {name=l13 sig_type=std_logic lab=t4}
N 20 -10 20 10 {lab=vss}
C {devices/lab_pin.sym} 20 10 3 0 {name=l14 sig_type=std_logic lab=vss}
N -20 -40 -40 -40 {lab=tb4}
C {devices/lab_pin.sym} -40 -40 0 0 {name=l15 sig_type=std_logic lab=tb4}
N 20 -40 40 -40 {lab=vss}
C {devices/lab_pin.sym} 40 -40 0 1 {name=l16 sig_type=std_logic lab=vss}
T {2/4 um} 60 -35 0 0 0.2 0.2 {}
T {BIT 3} 460 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -440 0 0 {name=MPA3
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 520 -470 520 -490 {lab=vdd}
C {devices/lab_pin.sym} 520 -490 1 0 {name=l17 sig_type=std_logic lab=vdd}
N 520 -410 520 -390 {lab=tb3}
C {devices/lab_pin.sym} 520 -390 3 0 {name=l18 sig_type=std_logic lab=tb3}
N 480 -440 460 -440 {lab=trim3}
C {devices/lab_pin.sym} 460 -440 0 0 {name=l19 sig_type=std_logic lab=trim3}
N 520 -440 540 -440 {lab=vdd}
C {devices/lab_pin.sym} 540 -440 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {as bit 4} 560 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -320 0 0 {name=MNA3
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
model=nfet_01v8
spiceprefix=X
}
N 520 -350 520 -370 {lab=tb3}
C {devices/lab_pin.sym} 520 -370 1 0 {name=l21 sig_type=std_logic lab=tb3}
N 520 -290 520 -270 {lab=vss}
C {devices/lab_pin.sym} 520 -270 3 0 {name=l22 sig_type=std_logic lab=vss}
N 480 -320 460 -320 {lab=trim3}
C {devices/lab_pin.sym} 460 -320 0 0 {name=l23 sig_type=std_logic lab=trim3}
N 520 -320 540 -320 {lab=vss}
C {devices/lab_pin.sym} 540 -320 0 1 {name=l24 sig_type=std_logic lab=vss}
T {as bit 4} 560 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -160 0 0 {name=MPB3
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 520 -190 520 -210 {lab=vdd}
C {devices/lab_pin.sym} 520 -210 1 0 {name=l25 sig_type=std_logic lab=vdd}
N 520 -130 520 -110 {lab=t3}
C {devices/lab_pin.sym} 520 -110 3 0 {name=l26 sig_type=std_logic lab=t3}
N 480 -160 460 -160 {lab=tb3}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l27 sig_type=std_logic lab=tb3}
N 520 -160 540 -160 {lab=vdd}
C {devices/lab_pin.sym} 540 -160 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {as bit 4} 560 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -40 0 0 {name=MNB3
L=0.15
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
N 520 -70 520 -90 {lab=t3}
C {devices/lab_pin.sym} 520 -90 1 0 {name=l29 sig_type=std_logic lab=t3}
N 520 -10 520 10 {lab=vss}
C {devices/lab_pin.sym} 520 10 3 0 {name=l30 sig_type=std_logic lab=vss}
N 480 -40 460 -40 {lab=tb3}
C {devices/lab_pin.sym} 460 -40 0 0 {name=l31 sig_type=std_logic lab=tb3}
N 520 -40 540 -40 {lab=vss}
C {devices/lab_pin.sym} 540 -40 0 1 {name=l32 sig_type=std_logic lab=vss}
T {as bit 4} 560 -35 0 0 0.2 0.2 {}
T {BIT 2} 960 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -440 0 0 {name=MPA2
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1020 -470 1020 -490 {lab=vdd}
C {devices/lab_pin.sym} 1020 -490 1 0 {name=l33 sig_type=std_logic lab=vdd}
N 1020 -410 1020 -390 {lab=tb2}
C {devices/lab_pin.sym} 1020 -390 3 0 {name=l34 sig_type=std_logic lab=tb2}
N 980 -440 960 -440 {lab=trim2}
C {devices/lab_pin.sym} 960 -440 0 0 {name=l35 sig_type=std_logic lab=trim2}
N 1020 -440 1040 -440 {lab=vdd}
C {devices/lab_pin.sym} 1040 -440 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {as bit 4} 1060 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -320 0 0 {name=MNA2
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
model=nfet_01v8
spiceprefix=X
}
N 1020 -350 1020 -370 {lab=tb2}
C {devices/lab_pin.sym} 1020 -370 1 0 {name=l37 sig_type=std_logic lab=tb2}
N 1020 -290 1020 -270 {lab=vss}
C {devices/lab_pin.sym} 1020 -270 3 0 {name=l38 sig_type=std_logic lab=vss}
N 980 -320 960 -320 {lab=trim2}
C {devices/lab_pin.sym} 960 -320 0 0 {name=l39 sig_type=std_logic lab=trim2}
N 1020 -320 1040 -320 {lab=vss}
C {devices/lab_pin.sym} 1040 -320 0 1 {name=l40 sig_type=std_logic lab=vss}
T {as bit 4} 1060 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -160 0 0 {name=MPB2
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1020 -190 1020 -210 {lab=vdd}
C {devices/lab_pin.sym} 1020 -210 1 0 {name=l41 sig_type=std_logic lab=vdd}
N 1020 -130 1020 -110 {lab=t2}
C {devices/lab_pin.sym} 1020 -110 3 0 {name=l42 sig_type=std_logic lab=t2}
N 980 -160 960 -160 {lab=tb2}
C {devices/lab_pin.sym} 960 -160 0 0 {name=l43 sig_type=std_logic lab=tb2}
N 1020 -160 1040 -160 {lab=vdd}
C {devices/lab_pin.sym} 1040 -160 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {as bit 4} 1060 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -40 0 0 {name=MNB2
L=0.15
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
N 1020 -70 1020 -90 {lab=t2}
C {devices/lab_pin.sym} 1020 -90 1 0 {name=l45 sig_type=std_logic lab=t2}
N 1020 -10 1020 10 {lab=vss}
C {devices/lab_pin.sym} 1020 10 3 0 {name=l46 sig_type=std_logic lab=vss}
N 980 -40 960 -40 {lab=tb2}
C {devices/lab_pin.sym} 960 -40 0 0 {name=l47 sig_type=std_logic lab=tb2}
N 1020 -40 1040 -40 {lab=vss}
C {devices/lab_pin.sym} 1040 -40 0 1 {name=l48 sig_type=std_logic lab=vss}
T {as bit 4} 1060 -35 0 0 0.2 0.2 {}
T {BIT 1} 1460 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -440 0 0 {name=MPA1
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1520 -470 1520 -490 {lab=vdd}
C {devices/lab_pin.sym} 1520 -490 1 0 {name=l49 sig_type=std_logic lab=vdd}
N 1520 -410 1520 -390 {lab=tb1}
C {devices/lab_pin.sym} 1520 -390 3 0 {name=l50 sig_type=std_logic lab=tb1}
N 1480 -440 1460 -440 {lab=trim1}
C {devices/lab_pin.sym} 1460 -440 0 0 {name=l51 sig_type=std_logic lab=trim1}
N 1520 -440 1540 -440 {lab=vdd}
C {devices/lab_pin.sym} 1540 -440 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {as bit 4} 1560 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -320 0 0 {name=MNA1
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
model=nfet_01v8
spiceprefix=X
}
N 1520 -350 1520 -370 {lab=tb1}
C {devices/lab_pin.sym} 1520 -370 1 0 {name=l53 sig_type=std_logic lab=tb1}
N 1520 -290 1520 -270 {lab=vss}
C {devices/lab_pin.sym} 1520 -270 3 0 {name=l54 sig_type=std_logic lab=vss}
N 1480 -320 1460 -320 {lab=trim1}
C {devices/lab_pin.sym} 1460 -320 0 0 {name=l55 sig_type=std_logic lab=trim1}
N 1520 -320 1540 -320 {lab=vss}
C {devices/lab_pin.sym} 1540 -320 0 1 {name=l56 sig_type=std_logic lab=vss}
T {as bit 4} 1560 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -160 0 0 {name=MPB1
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1520 -190 1520 -210 {lab=vdd}
C {devices/lab_pin.sym} 1520 -210 1 0 {name=l57 sig_type=std_logic lab=vdd}
N 1520 -130 1520 -110 {lab=t1}
C {devices/lab_pin.sym} 1520 -110 3 0 {name=l58 sig_type=std_logic lab=t1}
N 1480 -160 1460 -160 {lab=tb1}
C {devices/lab_pin.sym} 1460 -160 0 0 {name=l59 sig_type=std_logic lab=tb1}
N 1520 -160 1540 -160 {lab=vdd}
C {devices/lab_pin.sym} 1540 -160 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {as bit 4} 1560 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -40 0 0 {name=MNB1
L=0.15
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
N 1520 -70 1520 -90 {lab=t1}
C {devices/lab_pin.sym} 1520 -90 1 0 {name=l61 sig_type=std_logic lab=t1}
N 1520 -10 1520 10 {lab=vss}
C {devices/lab_pin.sym} 1520 10 3 0 {name=l62 sig_type=std_logic lab=vss}
N 1480 -40 1460 -40 {lab=tb1}
C {devices/lab_pin.sym} 1460 -40 0 0 {name=l63 sig_type=std_logic lab=tb1}
N 1520 -40 1540 -40 {lab=vss}
C {devices/lab_pin.sym} 1540 -40 0 1 {name=l64 sig_type=std_logic lab=vss}
T {as bit 4} 1560 -35 0 0 0.2 0.2 {}
T {BIT 0} 1960 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -440 0 0 {name=MPA0
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2020 -470 2020 -490 {lab=vdd}
C {devices/lab_pin.sym} 2020 -490 1 0 {name=l65 sig_type=std_logic lab=vdd}
N 2020 -410 2020 -390 {lab=tb0}
C {devices/lab_pin.sym} 2020 -390 3 0 {name=l66 sig_type=std_logic lab=tb0}
N 1980 -440 1960 -440 {lab=trim0}
C {devices/lab_pin.sym} 1960 -440 0 0 {name=l67 sig_type=std_logic lab=trim0}
N 2020 -440 2040 -440 {lab=vdd}
C {devices/lab_pin.sym} 2040 -440 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {as bit 4} 2060 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -320 0 0 {name=MNA0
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
model=nfet_01v8
spiceprefix=X
}
N 2020 -350 2020 -370 {lab=tb0}
C {devices/lab_pin.sym} 2020 -370 1 0 {name=l69 sig_type=std_logic lab=tb0}
N 2020 -290 2020 -270 {lab=vss}
C {devices/lab_pin.sym} 2020 -270 3 0 {name=l70 sig_type=std_logic lab=vss}
N 1980 -320 1960 -320 {lab=trim0}
C {devices/lab_pin.sym} 1960 -320 0 0 {name=l71 sig_type=std_logic lab=trim0}
N 2020 -320 2040 -320 {lab=vss}
C {devices/lab_pin.sym} 2040 -320 0 1 {name=l72 sig_type=std_logic lab=vss}
T {as bit 4} 2060 -315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -160 0 0 {name=MPB0
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2020 -190 2020 -210 {lab=vdd}
C {devices/lab_pin.sym} 2020 -210 1 0 {name=l73 sig_type=std_logic lab=vdd}
N 2020 -130 2020 -110 {lab=t0}
C {devices/lab_pin.sym} 2020 -110 3 0 {name=l74 sig_type=std_logic lab=t0}
N 1980 -160 1960 -160 {lab=tb0}
C {devices/lab_pin.sym} 1960 -160 0 0 {name=l75 sig_type=std_logic lab=tb0}
N 2020 -160 2040 -160 {lab=vdd}
C {devices/lab_pin.sym} 2040 -160 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {as bit 4} 2060 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -40 0 0 {name=MNB0
L=0.15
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
N 2020 -70 2020 -90 {lab=t0}
C {devices/lab_pin.sym} 2020 -90 1 0 {name=l77 sig_type=std_logic lab=t0}
N 2020 -10 2020 10 {lab=vss}
C {devices/lab_pin.sym} 2020 10 3 0 {name=l78 sig_type=std_logic lab=vss}
N 1980 -40 1960 -40 {lab=tb0}
C {devices/lab_pin.sym} 1960 -40 0 0 {name=l79 sig_type=std_logic lab=tb0}
N 2020 -40 2040 -40 {lab=vss}
C {devices/lab_pin.sym} 2040 -40 0 1 {name=l80 sig_type=std_logic lab=vss}
T {as bit 4} 2060 -35 0 0 0.2 0.2 {}
T {BUS WIRE LOADS} -40 100 0 0 0.35 0.35 {}
T {Each line runs past all 14 resistor cells of the filter.} -40 130 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 240 0 0 {name=CWT4
lvs_ignore=open
m=1
value=50f
}
N 0 210 0 190 {lab=t4}
C {devices/lab_pin.sym} 0 190 1 0 {name=l81 sig_type=std_logic lab=t4}
N 0 270 0 290 {lab=vss}
C {devices/lab_pin.sym} 0 290 3 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/capa.sym} 120 240 0 0 {name=CWB4
lvs_ignore=open
m=1
value=50f
}
N 120 210 120 190 {lab=tb4}
C {devices/lab_pin.sym} 120 190 1 0 {name=l83 sig_type=std_logic lab=tb4}
N 120 270 120 290 {lab=vss}
C {devices/lab_pin.sym} 120 290 3 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/capa.sym} 500 240 0 0 {name=CWT3
lvs_ignore=open
m=1
value=50f
}
N 500 210 500 190 {lab=t3}
C {devices/lab_pin.sym} 500 190 1 0 {name=l85 sig_type=std_logic lab=t3}
N 500 270 500 290 {lab=vss}
C {devices/lab_pin.sym} 500 290 3 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/capa.sym} 620 240 0 0 {name=CWB3
lvs_ignore=open
m=1
value=50f
}
N 620 210 620 190 {lab=tb3}
C {devices/lab_pin.sym} 620 190 1 0 {name=l87 sig_type=std_logic lab=tb3}
N 620 270 620 290 {lab=vss}
C {devices/lab_pin.sym} 620 290 3 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 240 0 0 {name=CWT2
lvs_ignore=open
m=1
value=50f
}
N 1000 210 1000 190 {lab=t2}
C {devices/lab_pin.sym} 1000 190 1 0 {name=l89 sig_type=std_logic lab=t2}
N 1000 270 1000 290 {lab=vss}
C {devices/lab_pin.sym} 1000 290 3 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1120 240 0 0 {name=CWB2
lvs_ignore=open
m=1
value=50f
}
N 1120 210 1120 190 {lab=tb2}
C {devices/lab_pin.sym} 1120 190 1 0 {name=l91 sig_type=std_logic lab=tb2}
N 1120 270 1120 290 {lab=vss}
C {devices/lab_pin.sym} 1120 290 3 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 240 0 0 {name=CWT1
lvs_ignore=open
m=1
value=50f
}
N 1500 210 1500 190 {lab=t1}
C {devices/lab_pin.sym} 1500 190 1 0 {name=l93 sig_type=std_logic lab=t1}
N 1500 270 1500 290 {lab=vss}
C {devices/lab_pin.sym} 1500 290 3 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1620 240 0 0 {name=CWB1
lvs_ignore=open
m=1
value=50f
}
N 1620 210 1620 190 {lab=tb1}
C {devices/lab_pin.sym} 1620 190 1 0 {name=l95 sig_type=std_logic lab=tb1}
N 1620 270 1620 290 {lab=vss}
C {devices/lab_pin.sym} 1620 290 3 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2000 240 0 0 {name=CWT0
lvs_ignore=open
m=1
value=50f
}
N 2000 210 2000 190 {lab=t0}
C {devices/lab_pin.sym} 2000 190 1 0 {name=l97 sig_type=std_logic lab=t0}
N 2000 270 2000 290 {lab=vss}
C {devices/lab_pin.sym} 2000 290 3 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2120 240 0 0 {name=CWB0
lvs_ignore=open
m=1
value=50f
}
N 2120 210 2120 190 {lab=tb0}
C {devices/lab_pin.sym} 2120 190 1 0 {name=l99 sig_type=std_logic lab=tb0}
N 2120 270 2120 290 {lab=vss}
C {devices/lab_pin.sym} 2120 290 3 0 {name=l100 sig_type=std_logic lab=vss}
