v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------
* aaf_ota.sch   fully differential two-stage Miller op-amp
* ---------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -1620 -560 0 0 0.35 0.35 {}
C {devices/iopin.sym} -1550 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1550 -460 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1550 -420 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -1550 -380 0 0 {name=p4 lab=pd}
C {devices/ipin.sym} -1550 -340 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -1550 -300 0 0 {name=p6 lab=inp}
C {devices/ipin.sym} -1550 -260 0 0 {name=p7 lab=inn}
C {devices/opin.sym} -1550 -220 0 0 {name=p8 lab=outp}
C {devices/opin.sym} -1550 -180 0 0 {name=p9 lab=outn}
C {devices/ipin.sym} -1550 -140 0 0 {name=p10 lab=senp}
C {devices/ipin.sym} -1550 -100 0 0 {name=p11 lab=senn}
T {senp and senn sense the outputs for the CMFB.
Every integrator ties them to its outputs, so a
bench can break the common-mode loop there.} -1620 -60 0 0 0.2 0.2 {}
T {Units: NMOS 24/1.5 and PMOS 20/2.5 (nf=2) at 5 uA.
Every tail, load and CMFB device is built from them.} -1620 20 0 0 0.2 0.2 {}
T {INPUT PAIR AND LOADS} -170 -320 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=Minp
L=1
W=192
nf=8
mult=1
ad=27.84
pd=194.3
as=34.8
ps=242.9
nrd=0.00151 nrs=0.00151
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 1 {name=Minn
L=1
W=192
nf=8
mult=1
ad=27.84
pd=194.3
as=34.8
ps=242.9
nrd=0.00151 nrs=0.00151
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {wide, short pair in weak inversion keeps the
tail 120 mV above Vdsat at slow_cold with vcm
50 mV low, 192 um2 for offset} -250 250 0 0 0.2 0.2 {}
N -120 0 -160 0 {lab=inp}
C {devices/lab_pin.sym} -160 0 0 0 {name=l1 sig_type=std_logic lab=inp}
N 120 0 160 0 {lab=inn}
C {devices/lab_pin.sym} 160 0 0 1 {name=l2 sig_type=std_logic lab=inn}
N -80 0 -50 0 {lab=vss}
C {devices/lab_pin.sym} -50 0 0 1 {name=l3 sig_type=std_logic lab=vss}
N 80 0 50 0 {lab=vss}
C {devices/lab_pin.sym} 50 0 0 0 {name=l4 sig_type=std_logic lab=vss}
N -80 30 -80 80 {lab=tail}
N -80 80 0 80 {lab=tail}
N 0 80 80 80 {lab=tail}
N 80 30 80 80 {lab=tail}
N 0 80 0 110 {lab=tail}
C {devices/lab_pin.sym} -80 80 0 0 {name=l5 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} -20 140 0 0 {name=Mtail
L=1.5
W=48
nf=2
mult=1
ad=6.96
pd=48.58
as=13.92
ps=97.16
nrd=0.006042 nrs=0.006042
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {tail, two units, 10 uA} 40 160 0 0 0.2 0.2 {}
N -40 140 -70 140 {lab=ib}
C {devices/lab_pin.sym} -70 140 0 0 {name=l6 sig_type=std_logic lab=ib}
N 0 170 0 200 {lab=vss}
C {devices/lab_pin.sym} 0 200 3 0 {name=l7 sig_type=std_logic lab=vss}
N 0 140 30 140 {lab=vss}
C {devices/lab_pin.sym} 30 140 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 -160 0 0 {name=Mloadp
L=2.5
W=20
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 100 -160 0 1 {name=Mloadn
L=2.5
W=20
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {loads, one PMOS unit each,
steered by the CMFB} 140 -230 0 0 0.2 0.2 {}
N -120 -160 -120 -250 {lab=cmgate}
N -120 -250 0 -250 {lab=cmgate}
N 0 -250 120 -250 {lab=cmgate}
N 120 -250 120 -160 {lab=cmgate}
C {devices/lab_pin.sym} 0 -250 1 0 {name=l9 sig_type=std_logic lab=cmgate}
N -80 -190 -80 -220 {lab=vdd}
C {devices/lab_pin.sym} -80 -220 1 0 {name=l10 sig_type=std_logic lab=vdd}
N 80 -190 80 -220 {lab=vdd}
C {devices/lab_pin.sym} 80 -220 1 0 {name=l11 sig_type=std_logic lab=vdd}
N -80 -160 -50 -160 {lab=vdd}
C {devices/lab_pin.sym} -50 -160 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 80 -160 50 -160 {lab=vdd}
C {devices/lab_pin.sym} 50 -160 0 0 {name=l13 sig_type=std_logic lab=vdd}
N -80 -130 -80 -80 {lab=drivep}
N -80 -80 -80 -30 {lab=drivep}
N 80 -130 80 -80 {lab=driven}
N 80 -80 80 -30 {lab=driven}
C {devices/lab_pin.sym} -80 -80 0 1 {name=l14 sig_type=std_logic lab=drivep}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l15 sig_type=std_logic lab=driven}
T {SECOND STAGE} -640 -320 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -160 0 1 {name=Moutp
L=0.35
W=60
nf=8
mult=1
ad=8.7
pd=62.32
as=10.88
ps=77.9
nrd=0.004833 nrs=0.004833
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {gm/Id near 15 at 40 uA,
short L keeps the drive node light} -700 -280 0 0 0.2 0.2 {}
N -480 -160 -440 -160 {lab=drivep}
N -440 -160 -440 -80 {lab=drivep}
N -440 -80 -240 -80 {lab=drivep}
N -240 -80 -80 -80 {lab=drivep}
N -520 -190 -520 -220 {lab=vdd}
C {devices/lab_pin.sym} -520 -220 1 0 {name=l16 sig_type=std_logic lab=vdd}
N -520 -160 -550 -160 {lab=vdd}
C {devices/lab_pin.sym} -550 -160 0 0 {name=l17 sig_type=std_logic lab=vdd}
N -520 -130 -520 0 {lab=outp}
N -520 0 -520 110 {lab=outp}
N -520 0 -600 0 {lab=outp}
C {devices/lab_pin.sym} -600 0 0 0 {name=l18 sig_type=std_logic lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} -500 140 0 1 {name=Msinkp
L=1.5
W=192
nf=8
mult=1
ad=27.84
pd=194.3
as=34.8
ps=242.9
nrd=0.00151 nrs=0.00151
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {sink, eight units, 40 uA} -700 220 0 0 0.2 0.2 {}
N -480 140 -450 140 {lab=ib}
C {devices/lab_pin.sym} -450 140 0 1 {name=l19 sig_type=std_logic lab=ib}
N -520 170 -520 200 {lab=vss}
C {devices/lab_pin.sym} -520 200 3 0 {name=l20 sig_type=std_logic lab=vss}
N -520 140 -550 140 {lab=vss}
C {devices/lab_pin.sym} -550 140 0 0 {name=l21 sig_type=std_logic lab=vss}
T {SECOND STAGE} 420 -320 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -160 0 0 {name=Moutn
L=0.35
W=60
nf=8
mult=1
ad=8.7
pd=62.32
as=10.88
ps=77.9
nrd=0.004833 nrs=0.004833
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {as Moutp} 560 -200 0 0 0.2 0.2 {}
N 480 -160 440 -160 {lab=driven}
N 440 -160 440 -80 {lab=driven}
N 440 -80 240 -80 {lab=driven}
N 240 -80 80 -80 {lab=driven}
N 520 -190 520 -220 {lab=vdd}
C {devices/lab_pin.sym} 520 -220 1 0 {name=l22 sig_type=std_logic lab=vdd}
N 520 -160 550 -160 {lab=vdd}
C {devices/lab_pin.sym} 550 -160 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 520 -130 520 0 {lab=outn}
N 520 0 520 110 {lab=outn}
N 520 0 600 0 {lab=outn}
C {devices/lab_pin.sym} 600 0 0 1 {name=l24 sig_type=std_logic lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 500 140 0 0 {name=Msinkn
L=1.5
W=192
nf=8
mult=1
ad=27.84
pd=194.3
as=34.8
ps=242.9
nrd=0.00151 nrs=0.00151
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {as Msinkp} 560 180 0 0 0.2 0.2 {}
N 480 140 450 140 {lab=ib}
C {devices/lab_pin.sym} 450 140 0 0 {name=l25 sig_type=std_logic lab=ib}
N 520 170 520 200 {lab=vss}
C {devices/lab_pin.sym} 520 200 3 0 {name=l26 sig_type=std_logic lab=vss}
N 520 140 550 140 {lab=vss}
C {devices/lab_pin.sym} 550 140 0 1 {name=l27 sig_type=std_logic lab=vss}
T {MILLER COMPENSATION} -400 -130 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} -260 -10 0 0 {name=Mzp
L=0.5
W=20
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {nulling transistor in triode,
Rz 2.4 to 3.7 times 1/gm2 over the corners} -400 140 0 0 0.2 0.2 {}
N -240 -80 -240 -40 {lab=drivep}
N -280 -10 -310 -10 {lab=zgate}
C {devices/lab_pin.sym} -310 -10 0 0 {name=l28 sig_type=std_logic lab=zgate}
N -240 -10 -210 -10 {lab=vss}
C {devices/lab_pin.sym} -210 -10 0 1 {name=l29 sig_type=std_logic lab=vss}
N -240 20 -240 50 {lab=zerop}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 80 0 0 {name=Ccp0 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -330 80 0 0 {name=Ccp1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
T {Miller cap, two 26 um units,
2.7 pF, bottom plate on outp} -400 190 0 0 0.2 0.2 {}
N -330 50 -240 50 {lab=zerop}
N -330 50 -360 50 {lab=zerop}
C {devices/lab_pin.sym} -360 50 0 0 {name=l30 sig_type=std_logic lab=zerop}
N -520 110 -330 110 {lab=outp}
N -330 110 -240 110 {lab=outp}
T {MILLER COMPENSATION} 200 -130 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 -10 0 1 {name=Mzn
L=0.5
W=20
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {as Mzp, Ccp0 and Ccp1} 200 140 0 0 0.2 0.2 {}
N 240 -80 240 -40 {lab=driven}
N 280 -10 310 -10 {lab=zgate}
C {devices/lab_pin.sym} 310 -10 0 1 {name=l31 sig_type=std_logic lab=zgate}
N 240 -10 210 -10 {lab=vss}
C {devices/lab_pin.sym} 210 -10 0 0 {name=l32 sig_type=std_logic lab=vss}
N 240 20 240 50 {lab=zeron}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 80 0 0 {name=Ccn0 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 330 80 0 0 {name=Ccn1 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
N 330 50 240 50 {lab=zeron}
N 330 50 360 50 {lab=zeron}
C {devices/lab_pin.sym} 360 50 0 1 {name=l33 sig_type=std_logic lab=zeron}
N 520 110 330 110 {lab=outn}
N 330 110 240 110 {lab=outn}
T {NULLING BIAS} -1150 -560 0 0 0.35 0.35 {}
T {The nulling gate sits one diode VGS above a replica
of the drive level, so each nulling transistor conducts
like the replica's current over Ut and Rz follows 1/gm2.
No poly corner enters the zero.} -1150 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -440 0 0 {name=Mzsource
L=2.5
W=20
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {one PMOS unit from cmref, 5 uA} -840 -450 0 0 0.2 0.2 {}
N -880 -470 -880 -500 {lab=vdd}
C {devices/lab_pin.sym} -880 -500 1 0 {name=l34 sig_type=std_logic lab=vdd}
N -920 -440 -950 -440 {lab=cmref}
C {devices/lab_pin.sym} -950 -440 0 0 {name=l35 sig_type=std_logic lab=cmref}
N -880 -440 -850 -440 {lab=vdd}
C {devices/lab_pin.sym} -850 -440 0 1 {name=l36 sig_type=std_logic lab=vdd}
N -880 -410 -880 -380 {lab=zgate}
N -880 -380 -880 -350 {lab=zgate}
C {sky130_fd_pr/nfet_01v8.sym} -900 -320 0 0 {name=Mzdiode
L=0.5
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {diode with its source on the replica,
W/L 16 against 40 of a nulling transistor} -840 -340 0 0 0.2 0.2 {}
N -880 -380 -940 -380 {lab=zgate}
N -940 -380 -940 -320 {lab=zgate}
N -940 -320 -920 -320 {lab=zgate}
N -940 -380 -980 -380 {lab=zgate}
C {devices/lab_pin.sym} -980 -380 0 0 {name=l37 sig_type=std_logic lab=zgate}
N -880 -320 -850 -320 {lab=vss}
C {devices/lab_pin.sym} -850 -320 0 1 {name=l38 sig_type=std_logic lab=vss}
N -880 -290 -880 -260 {lab=rep}
N -880 -260 -880 -230 {lab=rep}
C {sky130_fd_pr/pfet_01v8.sym} -1060 -300 0 0 {name=Mrep
L=0.35
W=7.5
nf=1
mult=1
ad=2.175
pd=15.58
as=2.175
ps=15.58
nrd=0.03867 nrs=0.03867
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {one finger of the second stage at
its current density, 5 uA} -1150 -230 0 0 0.2 0.2 {}
N -1040 -330 -1040 -360 {lab=vdd}
C {devices/lab_pin.sym} -1040 -360 1 0 {name=l39 sig_type=std_logic lab=vdd}
N -1040 -300 -1010 -300 {lab=vdd}
C {devices/lab_pin.sym} -1010 -300 0 1 {name=l40 sig_type=std_logic lab=vdd}
N -1040 -270 -1040 -260 {lab=rep}
N -1080 -300 -1080 -260 {lab=rep}
N -1080 -260 -1040 -260 {lab=rep}
N -1040 -260 -960 -260 {lab=rep}
N -960 -260 -880 -260 {lab=rep}
N -960 -260 -960 -240 {lab=rep}
C {devices/lab_pin.sym} -960 -240 3 0 {name=l41 sig_type=std_logic lab=rep}
C {sky130_fd_pr/nfet_01v8.sym} -900 -200 0 0 {name=Mzsink
L=1.5
W=48
nf=2
mult=1
ad=6.96
pd=48.58
as=13.92
ps=97.16
nrd=0.006042 nrs=0.006042
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {two units: 5 uA of diode and 5 uA of replica} -840 -190 0 0 0.2 0.2 {}
N -920 -200 -950 -200 {lab=ib}
C {devices/lab_pin.sym} -950 -200 0 0 {name=l42 sig_type=std_logic lab=ib}
N -880 -170 -880 -140 {lab=vss}
C {devices/lab_pin.sym} -880 -140 3 0 {name=l43 sig_type=std_logic lab=vss}
N -880 -200 -850 -200 {lab=vss}
C {devices/lab_pin.sym} -850 -200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {BIAS} -820 200 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} -760 330 0 0 {name=Mbias
L=1.5
W=24
nf=1
mult=1
ad=6.96
pd=48.58
as=6.96
ps=48.58
nrd=0.01208 nrs=0.01208
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {NMOS unit diode, 5 uA from the bias tree,
W/L 16 keeps Vdsat near 50 mV} -700 320 0 0 0.2 0.2 {}
N -740 300 -740 270 {lab=ib}
N -740 270 -800 270 {lab=ib}
N -800 270 -800 330 {lab=ib}
N -800 330 -780 330 {lab=ib}
N -740 270 -740 240 {lab=ib}
C {devices/lab_pin.sym} -740 240 1 0 {name=l45 sig_type=std_logic lab=ib}
N -740 360 -740 390 {lab=vss}
C {devices/lab_pin.sym} -740 390 3 0 {name=l46 sig_type=std_logic lab=vss}
N -740 330 -710 330 {lab=vss}
C {devices/lab_pin.sym} -710 330 0 1 {name=l47 sig_type=std_logic lab=vss}
T {START-UP AID} -1300 60 0 0 0.35 0.35 {}
T {kick rises only when the CMFB is steered
past 3 to 1 towards cmref, as it is with
every output near vss} -1300 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 150 0 0 {name=Mkicksource
L=2.5
W=20
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {one unit, copies the cmref diode,
5 uA balanced and 10 uA fully steered} -1420 100 0 0 0.2 0.2 {}
N -1180 120 -1180 90 {lab=vdd}
C {devices/lab_pin.sym} -1180 90 1 0 {name=l48 sig_type=std_logic lab=vdd}
N -1220 150 -1250 150 {lab=cmref}
C {devices/lab_pin.sym} -1250 150 0 0 {name=l49 sig_type=std_logic lab=cmref}
N -1180 150 -1150 150 {lab=vdd}
C {devices/lab_pin.sym} -1150 150 0 1 {name=l50 sig_type=std_logic lab=vdd}
N -1180 180 -1180 210 {lab=kick}
N -1180 210 -1180 240 {lab=kick}
C {devices/lab_pin.sym} -1180 210 0 0 {name=l51 sig_type=std_logic lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} -1200 270 0 0 {name=Mkicksink
L=1.5
W=36
nf=1
mult=1
ad=10.44
pd=72.58
as=10.44
ps=72.58
nrd=0.008056 nrs=0.008056
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {1.5 units, 7.5 uA} -1420 300 0 0 0.2 0.2 {}
N -1220 270 -1250 270 {lab=ib}
C {devices/lab_pin.sym} -1250 270 0 0 {name=l52 sig_type=std_logic lab=ib}
N -1180 300 -1180 330 {lab=vss}
C {devices/lab_pin.sym} -1180 330 3 0 {name=l53 sig_type=std_logic lab=vss}
N -1180 270 -1150 270 {lab=vss}
C {devices/lab_pin.sym} -1150 270 0 1 {name=l54 sig_type=std_logic lab=vss}
N -1180 210 -1100 210 {lab=kick}
N -1100 210 -1000 210 {lab=kick}
N -1100 210 -1100 270 {lab=kick}
N -1100 270 -1080 270 {lab=kick}
N -1000 210 -1000 270 {lab=kick}
N -1000 270 -980 270 {lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} -1060 270 0 0 {name=Maidp
L=4
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -960 270 0 0 {name=Maidn
L=4
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {weak sinks on the drive nodes,
source at vss so they never conduct
in reverse} -1060 130 0 0 0.2 0.2 {}
N -1040 240 -1020 240 {lab=drivep}
C {devices/lab_pin.sym} -1020 240 0 1 {name=l55 sig_type=std_logic lab=drivep}
N -1040 300 -1040 330 {lab=vss}
C {devices/lab_pin.sym} -1040 330 3 0 {name=l56 sig_type=std_logic lab=vss}
N -1040 270 -1010 270 {lab=vss}
C {devices/lab_pin.sym} -1010 270 0 1 {name=l57 sig_type=std_logic lab=vss}
N -940 240 -920 240 {lab=driven}
C {devices/lab_pin.sym} -920 240 0 1 {name=l58 sig_type=std_logic lab=driven}
N -940 300 -940 330 {lab=vss}
C {devices/lab_pin.sym} -940 330 3 0 {name=l59 sig_type=std_logic lab=vss}
N -940 270 -910 270 {lab=vss}
C {devices/lab_pin.sym} -910 270 0 1 {name=l60 sig_type=std_logic lab=vss}
T {COMMON-MODE FEEDBACK} 880 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -400 0 0 {name=Rsensep0
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -320 0 0 {name=Rsensep1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -240 0 0 {name=Rsensep2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -160 0 0 {name=Rsensep3
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -80 0 0 {name=Rsensep4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
T {sense chains, 5 x 100 kOhm units,
a light differential load} 700 -500 0 0 0.2 0.2 {}
N 920 -430 920 -460 {lab=senp}
N 1000 -460 920 -460 {lab=senp}
C {devices/lab_pin.sym} 920 -460 0 0 {name=l61 sig_type=std_logic lab=senp}
N 920 -370 920 -350 {}
N 920 -290 920 -270 {}
N 920 -210 920 -190 {}
N 920 -130 920 -110 {}
N 920 -50 920 -20 {lab=sense}
N 900 -400 870 -400 {lab=vss}
C {devices/lab_pin.sym} 870 -400 0 0 {name=l62 sig_type=std_logic lab=vss}
N 900 -320 870 -320 {lab=vss}
C {devices/lab_pin.sym} 870 -320 0 0 {name=l63 sig_type=std_logic lab=vss}
N 900 -240 870 -240 {lab=vss}
C {devices/lab_pin.sym} 870 -240 0 0 {name=l64 sig_type=std_logic lab=vss}
N 900 -160 870 -160 {lab=vss}
C {devices/lab_pin.sym} 870 -160 0 0 {name=l65 sig_type=std_logic lab=vss}
N 900 -80 870 -80 {lab=vss}
C {devices/lab_pin.sym} 870 -80 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -240 2 0 {name=Csensep model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -240 2 0 {name=Csensen model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF bypasses, so the sense
zero sits below the CM crossover} 1000 -560 0 0 0.2 0.2 {}
N 1000 -270 1000 -460 {lab=senp}
N 1000 -210 1000 -20 {lab=sense}
N 1120 -270 1120 -460 {lab=senn}
N 1120 -210 1120 -20 {lab=sense}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -400 0 1 {name=Rsensen0
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -320 0 1 {name=Rsensen1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -240 0 1 {name=Rsensen2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -160 0 1 {name=Rsensen3
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -80 0 1 {name=Rsensen4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1200 -430 1200 -460 {lab=senn}
N 1120 -460 1200 -460 {lab=senn}
C {devices/lab_pin.sym} 1200 -460 0 1 {name=l67 sig_type=std_logic lab=senn}
N 1200 -370 1200 -350 {}
N 1200 -290 1200 -270 {}
N 1200 -210 1200 -190 {}
N 1200 -130 1200 -110 {}
N 1200 -50 1200 -20 {lab=sense}
N 1220 -400 1250 -400 {lab=vss}
C {devices/lab_pin.sym} 1250 -400 0 1 {name=l68 sig_type=std_logic lab=vss}
N 1220 -320 1250 -320 {lab=vss}
C {devices/lab_pin.sym} 1250 -320 0 1 {name=l69 sig_type=std_logic lab=vss}
N 1220 -240 1250 -240 {lab=vss}
C {devices/lab_pin.sym} 1250 -240 0 1 {name=l70 sig_type=std_logic lab=vss}
N 1220 -160 1250 -160 {lab=vss}
C {devices/lab_pin.sym} 1250 -160 0 1 {name=l71 sig_type=std_logic lab=vss}
N 1220 -80 1250 -80 {lab=vss}
C {devices/lab_pin.sym} 1250 -80 0 1 {name=l72 sig_type=std_logic lab=vss}
N 920 -20 1000 -20 {lab=sense}
N 1000 -20 1120 -20 {lab=sense}
N 1120 -20 1200 -20 {lab=sense}
N 1200 -20 1340 -20 {lab=sense}
C {devices/lab_pin.sym} 1000 -20 3 0 {name=l73 sig_type=std_logic lab=sense}
N 1340 -20 1340 120 {lab=sense}
N 1340 120 1380 120 {lab=sense}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -160 0 0 {name=Mdiodegate
L=2.5
W=20
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -160 0 1 {name=Mdioderef
L=2.5
W=20
nf=2
mult=1
ad=2.9
pd=20.58
as=5.8
ps=41.16
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {diodes, one PMOS unit each,
so a load carries what its diode does} 1660 -200 0 0 0.2 0.2 {}
N 1420 -190 1420 -220 {lab=vdd}
C {devices/lab_pin.sym} 1420 -220 1 0 {name=l74 sig_type=std_logic lab=vdd}
N 1420 -160 1450 -160 {lab=vdd}
C {devices/lab_pin.sym} 1450 -160 0 1 {name=l75 sig_type=std_logic lab=vdd}
N 1420 -130 1420 -100 {lab=cmgate}
N 1380 -160 1380 -100 {lab=cmgate}
N 1380 -100 1420 -100 {lab=cmgate}
N 1420 -100 1420 90 {lab=cmgate}
N 1380 -100 1340 -100 {lab=cmgate}
C {devices/lab_pin.sym} 1340 -100 0 0 {name=l76 sig_type=std_logic lab=cmgate}
N 1580 -190 1580 -220 {lab=vdd}
C {devices/lab_pin.sym} 1580 -220 1 0 {name=l77 sig_type=std_logic lab=vdd}
N 1580 -160 1550 -160 {lab=vdd}
C {devices/lab_pin.sym} 1550 -160 0 0 {name=l78 sig_type=std_logic lab=vdd}
N 1580 -130 1580 -100 {lab=cmref}
N 1620 -160 1620 -100 {lab=cmref}
N 1620 -100 1580 -100 {lab=cmref}
N 1580 -100 1580 90 {lab=cmref}
N 1620 -100 1660 -100 {lab=cmref}
C {devices/lab_pin.sym} 1660 -100 0 1 {name=l79 sig_type=std_logic lab=cmref}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=Mcmsense
L=1
W=192
nf=8
mult=1
ad=27.84
pd=194.3
as=34.8
ps=242.9
nrd=0.00151 nrs=0.00151
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 120 0 1 {name=Mcmref
L=1
W=192
nf=8
mult=1
ad=27.84
pd=194.3
as=34.8
ps=242.9
nrd=0.00151 nrs=0.00151
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {wide, short pair for tail headroom,
192 um2 against CM offset, no degeneration} 1660 100 0 0 0.2 0.2 {}
N 1420 120 1450 120 {lab=vss}
C {devices/lab_pin.sym} 1450 120 0 1 {name=l80 sig_type=std_logic lab=vss}
N 1580 120 1550 120 {lab=vss}
C {devices/lab_pin.sym} 1550 120 0 0 {name=l81 sig_type=std_logic lab=vss}
N 1620 120 1660 120 {lab=vcm}
C {devices/lab_pin.sym} 1660 120 0 1 {name=l82 sig_type=std_logic lab=vcm}
N 1420 150 1420 180 {lab=cmtail}
N 1420 180 1500 180 {lab=cmtail}
N 1500 180 1580 180 {lab=cmtail}
N 1580 150 1580 180 {lab=cmtail}
N 1500 180 1500 210 {lab=cmtail}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l83 sig_type=std_logic lab=cmtail}
C {sky130_fd_pr/nfet_01v8.sym} 1480 240 0 0 {name=Mcmtail
L=1.5
W=48
nf=2
mult=1
ad=6.96
pd=48.58
as=13.92
ps=97.16
nrd=0.006042 nrs=0.006042
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {CMFB tail, two units, 10 uA} 1560 260 0 0 0.2 0.2 {}
N 1460 240 1430 240 {lab=ib}
C {devices/lab_pin.sym} 1430 240 0 0 {name=l84 sig_type=std_logic lab=ib}
N 1500 270 1500 300 {lab=vss}
C {devices/lab_pin.sym} 1500 300 3 0 {name=l85 sig_type=std_logic lab=vss}
N 1500 240 1530 240 {lab=vss}
C {devices/lab_pin.sym} 1530 240 0 1 {name=l86 sig_type=std_logic lab=vss}
T {POWER-DOWN} 700 360 0 0 0.35 0.35 {}
T {minimum switches: bias gates to vss, PMOS gates
and drive nodes to vdd, start-up and nulling gates off} 700 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=Mpdinvp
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
C {sky130_fd_pr/nfet_01v8.sym} 800 570 0 0 {name=Mpdinvn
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
N 820 420 820 390 {lab=vdd}
C {devices/lab_pin.sym} 820 390 1 0 {name=l87 sig_type=std_logic lab=vdd}
N 820 450 850 450 {lab=vdd}
C {devices/lab_pin.sym} 850 450 0 1 {name=l88 sig_type=std_logic lab=vdd}
N 820 600 820 630 {lab=vss}
C {devices/lab_pin.sym} 820 630 3 0 {name=l89 sig_type=std_logic lab=vss}
N 820 570 850 570 {lab=vss}
C {devices/lab_pin.sym} 850 570 0 1 {name=l90 sig_type=std_logic lab=vss}
N 820 480 820 510 {lab=pdb}
N 820 510 820 540 {lab=pdb}
N 820 510 870 510 {lab=pdb}
C {devices/lab_pin.sym} 870 510 0 1 {name=l91 sig_type=std_logic lab=pdb}
N 780 450 760 450 {lab=pd}
N 760 450 760 510 {lab=pd}
N 760 510 760 570 {lab=pd}
N 760 570 780 570 {lab=pd}
N 760 510 720 510 {lab=pd}
C {devices/lab_pin.sym} 720 510 0 0 {name=l92 sig_type=std_logic lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 980 450 0 0 {name=Mpdgate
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
N 1000 420 1000 390 {lab=vdd}
C {devices/lab_pin.sym} 1000 390 1 0 {name=l93 sig_type=std_logic lab=vdd}
N 960 450 940 450 {lab=pdb}
C {devices/lab_pin.sym} 940 450 0 0 {name=l94 sig_type=std_logic lab=pdb}
N 1000 450 1030 450 {lab=vdd}
C {devices/lab_pin.sym} 1030 450 0 1 {name=l95 sig_type=std_logic lab=vdd}
N 1000 480 1000 510 {lab=cmgate}
C {devices/lab_pin.sym} 1000 510 3 0 {name=l96 sig_type=std_logic lab=cmgate}
C {sky130_fd_pr/pfet_01v8.sym} 1100 450 0 0 {name=Mpdref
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
N 1120 420 1120 390 {lab=vdd}
C {devices/lab_pin.sym} 1120 390 1 0 {name=l97 sig_type=std_logic lab=vdd}
N 1080 450 1060 450 {lab=pdb}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l98 sig_type=std_logic lab=pdb}
N 1120 450 1150 450 {lab=vdd}
C {devices/lab_pin.sym} 1150 450 0 1 {name=l99 sig_type=std_logic lab=vdd}
N 1120 480 1120 510 {lab=cmref}
C {devices/lab_pin.sym} 1120 510 3 0 {name=l100 sig_type=std_logic lab=cmref}
C {sky130_fd_pr/pfet_01v8.sym} 1220 450 0 0 {name=Mpddrivep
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
N 1240 420 1240 390 {lab=vdd}
C {devices/lab_pin.sym} 1240 390 1 0 {name=l101 sig_type=std_logic lab=vdd}
N 1200 450 1180 450 {lab=pdb}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l102 sig_type=std_logic lab=pdb}
N 1240 450 1270 450 {lab=vdd}
C {devices/lab_pin.sym} 1270 450 0 1 {name=l103 sig_type=std_logic lab=vdd}
N 1240 480 1240 510 {lab=drivep}
C {devices/lab_pin.sym} 1240 510 3 0 {name=l104 sig_type=std_logic lab=drivep}
C {sky130_fd_pr/pfet_01v8.sym} 1340 450 0 0 {name=Mpddriven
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
N 1360 420 1360 390 {lab=vdd}
C {devices/lab_pin.sym} 1360 390 1 0 {name=l105 sig_type=std_logic lab=vdd}
N 1320 450 1300 450 {lab=pdb}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l106 sig_type=std_logic lab=pdb}
N 1360 450 1390 450 {lab=vdd}
C {devices/lab_pin.sym} 1390 450 0 1 {name=l107 sig_type=std_logic lab=vdd}
N 1360 480 1360 510 {lab=driven}
C {devices/lab_pin.sym} 1360 510 3 0 {name=l108 sig_type=std_logic lab=driven}
C {sky130_fd_pr/nfet_01v8.sym} 980 630 0 0 {name=Mpdbias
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
N 1000 600 1000 580 {lab=ib}
C {devices/lab_pin.sym} 1000 580 1 0 {name=l109 sig_type=std_logic lab=ib}
N 960 630 940 630 {lab=pd}
C {devices/lab_pin.sym} 940 630 0 0 {name=l110 sig_type=std_logic lab=pd}
N 1000 660 1000 690 {lab=vss}
C {devices/lab_pin.sym} 1000 690 3 0 {name=l111 sig_type=std_logic lab=vss}
N 1000 630 1030 630 {lab=vss}
C {devices/lab_pin.sym} 1030 630 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 630 0 0 {name=Mpdkick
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
N 1120 600 1120 580 {lab=kick}
C {devices/lab_pin.sym} 1120 580 1 0 {name=l113 sig_type=std_logic lab=kick}
N 1080 630 1060 630 {lab=pd}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l114 sig_type=std_logic lab=pd}
N 1120 660 1120 690 {lab=vss}
C {devices/lab_pin.sym} 1120 690 3 0 {name=l115 sig_type=std_logic lab=vss}
N 1120 630 1150 630 {lab=vss}
C {devices/lab_pin.sym} 1150 630 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1220 630 0 0 {name=Mpdzgate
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
N 1240 600 1240 580 {lab=zgate}
C {devices/lab_pin.sym} 1240 580 1 0 {name=l117 sig_type=std_logic lab=zgate}
N 1200 630 1180 630 {lab=pd}
C {devices/lab_pin.sym} 1180 630 0 0 {name=l118 sig_type=std_logic lab=pd}
N 1240 660 1240 690 {lab=vss}
C {devices/lab_pin.sym} 1240 690 3 0 {name=l119 sig_type=std_logic lab=vss}
N 1240 630 1270 630 {lab=vss}
C {devices/lab_pin.sym} 1270 630 0 1 {name=l120 sig_type=std_logic lab=vss}
T {WIRE LOAD ESTIMATES} -1600 420 0 0 0.35 0.35 {}
T {Estimated wire loads, left out of the LVS netlist by lvs_ignore=open.
Cbotp and Cbotn are the Miller caps' bottom plates to substrate, 25 aF/um2.} -1600 780 0 0 0.2 0.2 {}
C {devices/capa.sym} -1500 520 0 0 {name=Cwiredrivep
lvs_ignore=open
m=1
value=5f}
N -1500 490 -1500 470 {lab=drivep}
C {devices/lab_pin.sym} -1500 470 1 0 {name=l121 sig_type=std_logic lab=drivep}
N -1500 550 -1500 570 {lab=vss}
C {devices/lab_pin.sym} -1500 570 3 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1400 520 0 0 {name=Cwiredriven
lvs_ignore=open
m=1
value=5f}
N -1400 490 -1400 470 {lab=driven}
C {devices/lab_pin.sym} -1400 470 1 0 {name=l123 sig_type=std_logic lab=driven}
N -1400 550 -1400 570 {lab=vss}
C {devices/lab_pin.sym} -1400 570 3 0 {name=l124 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1300 520 0 0 {name=Cwiretail
lvs_ignore=open
m=1
value=5f}
N -1300 490 -1300 470 {lab=tail}
C {devices/lab_pin.sym} -1300 470 1 0 {name=l125 sig_type=std_logic lab=tail}
N -1300 550 -1300 570 {lab=vss}
C {devices/lab_pin.sym} -1300 570 3 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1200 520 0 0 {name=Cwirecmgate
lvs_ignore=open
m=1
value=5f}
N -1200 490 -1200 470 {lab=cmgate}
C {devices/lab_pin.sym} -1200 470 1 0 {name=l127 sig_type=std_logic lab=cmgate}
N -1200 550 -1200 570 {lab=vss}
C {devices/lab_pin.sym} -1200 570 3 0 {name=l128 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1100 520 0 0 {name=Cwirecmref
lvs_ignore=open
m=1
value=3f}
N -1100 490 -1100 470 {lab=cmref}
C {devices/lab_pin.sym} -1100 470 1 0 {name=l129 sig_type=std_logic lab=cmref}
N -1100 550 -1100 570 {lab=vss}
C {devices/lab_pin.sym} -1100 570 3 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1000 520 0 0 {name=Cwirecmtail
lvs_ignore=open
m=1
value=3f}
N -1000 490 -1000 470 {lab=cmtail}
C {devices/lab_pin.sym} -1000 470 1 0 {name=l131 sig_type=std_logic lab=cmtail}
N -1000 550 -1000 570 {lab=vss}
C {devices/lab_pin.sym} -1000 570 3 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/capa.sym} -900 520 0 0 {name=Cwiresense
lvs_ignore=open
m=1
value=5f}
N -900 490 -900 470 {lab=sense}
C {devices/lab_pin.sym} -900 470 1 0 {name=l133 sig_type=std_logic lab=sense}
N -900 550 -900 570 {lab=vss}
C {devices/lab_pin.sym} -900 570 3 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/capa.sym} -800 520 0 0 {name=Cwirekick
lvs_ignore=open
m=1
value=2f}
N -800 490 -800 470 {lab=kick}
C {devices/lab_pin.sym} -800 470 1 0 {name=l135 sig_type=std_logic lab=kick}
N -800 550 -800 570 {lab=vss}
C {devices/lab_pin.sym} -800 570 3 0 {name=l136 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1500 690 0 0 {name=Cwireoutp
lvs_ignore=open
m=1
value=10f}
N -1500 660 -1500 640 {lab=outp}
C {devices/lab_pin.sym} -1500 640 1 0 {name=l137 sig_type=std_logic lab=outp}
N -1500 720 -1500 740 {lab=vss}
C {devices/lab_pin.sym} -1500 740 3 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1400 690 0 0 {name=Cwireoutn
lvs_ignore=open
m=1
value=10f}
N -1400 660 -1400 640 {lab=outn}
C {devices/lab_pin.sym} -1400 640 1 0 {name=l139 sig_type=std_logic lab=outn}
N -1400 720 -1400 740 {lab=vss}
C {devices/lab_pin.sym} -1400 740 3 0 {name=l140 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1300 690 0 0 {name=Cwirezerop
lvs_ignore=open
m=1
value=3f}
N -1300 660 -1300 640 {lab=zerop}
C {devices/lab_pin.sym} -1300 640 1 0 {name=l141 sig_type=std_logic lab=zerop}
N -1300 720 -1300 740 {lab=vss}
C {devices/lab_pin.sym} -1300 740 3 0 {name=l142 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1200 690 0 0 {name=Cwirezeron
lvs_ignore=open
m=1
value=3f}
N -1200 660 -1200 640 {lab=zeron}
C {devices/lab_pin.sym} -1200 640 1 0 {name=l143 sig_type=std_logic lab=zeron}
N -1200 720 -1200 740 {lab=vss}
C {devices/lab_pin.sym} -1200 740 3 0 {name=l144 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1100 690 0 0 {name=Cwirezgate
lvs_ignore=open
m=1
value=3f}
N -1100 660 -1100 640 {lab=zgate}
C {devices/lab_pin.sym} -1100 640 1 0 {name=l145 sig_type=std_logic lab=zgate}
N -1100 720 -1100 740 {lab=vss}
C {devices/lab_pin.sym} -1100 740 3 0 {name=l146 sig_type=std_logic lab=vss}
C {devices/capa.sym} -1000 690 0 0 {name=Cwirerep
lvs_ignore=open
m=1
value=3f}
N -1000 660 -1000 640 {lab=rep}
C {devices/lab_pin.sym} -1000 640 1 0 {name=l147 sig_type=std_logic lab=rep}
N -1000 720 -1000 740 {lab=vss}
C {devices/lab_pin.sym} -1000 740 3 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/capa.sym} -900 690 0 0 {name=Cbotp
lvs_ignore=open
m=1
value=28f}
N -900 660 -900 640 {lab=outp}
C {devices/lab_pin.sym} -900 640 1 0 {name=l149 sig_type=std_logic lab=outp}
N -900 720 -900 740 {lab=vss}
C {devices/lab_pin.sym} -900 740 3 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/capa.sym} -800 690 0 0 {name=Cbotn
lvs_ignore=open
m=1
value=28f}
N -800 660 -800 640 {lab=outn}
C {devices/lab_pin.sym} -800 640 1 0 {name=l151 sig_type=std_logic lab=outn}
N -800 720 -800 740 {lab=vss}
C {devices/lab_pin.sym} -800 740 3 0 {name=l152 sig_type=std_logic lab=vss}
