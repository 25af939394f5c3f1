v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------
* aaf_rtrim.sch   trimmed res_high_po resistor with bypass gates
* ---------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -760 -560 0 0 0.35 0.35 {}
C {devices/iopin.sym} -700 -480 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -700 -440 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -700 -400 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -700 -360 0 0 {name=p4 lab=vss}
C {devices/ipin.sym} -700 -320 0 0 {name=p5 lab=t4}
C {devices/ipin.sym} -700 -280 0 0 {name=p6 lab=t3}
C {devices/ipin.sym} -700 -240 0 0 {name=p7 lab=t2}
C {devices/ipin.sym} -700 -200 0 0 {name=p8 lab=t1}
C {devices/ipin.sym} -700 -160 0 0 {name=p9 lab=t0}
C {devices/ipin.sym} -700 -120 0 0 {name=p10 lab=tb4}
C {devices/ipin.sym} -700 -80 0 0 {name=p11 lab=tb3}
C {devices/ipin.sym} -700 -40 0 0 {name=p12 lab=tb2}
C {devices/ipin.sym} -700 0 0 0 {name=p13 lab=tb1}
C {devices/ipin.sym} -700 40 0 0 {name=p14 lab=tb0}
C {devices/code_shown.sym} -760 120 0 0 {name=HEADER only_toplevel=true place=header value=".subckt aaf_rtrim a b vdd vss t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 l=10 wn=1 wp=2 wc=5 lc=5"}
C {devices/code_shown.sym} -760 200 0 0 {name=TRAILER only_toplevel=true place=end value=".ends aaf_rtrim"}
T {The header and trailer write the .subckt line with its parameters,
since xschem comments out the line of a top-level cell.
A parent netlisting this cell skips them.} -760 280 0 0 0.2 0.2 {}
T {a is the far end, b the virtual-ground end. Bit k = 1 puts segment k
in series, bit k = 0 bypasses it, so the cell holds 28 + code units.
l, wn, wp, wc and lc come from the derivation for each resistor.} -760 360 0 0 0.2 0.2 {}
T {FIXED PART} -40 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=RF[27:0]
W=0.35
L=\{l\}
model=res_high_po
spiceprefix=X
mult=1}
N 0 -430 0 -460 {lab=x4,f[27:1]}
C {devices/lab_pin.sym} 0 -460 1 0 {name=l1 sig_type=std_logic lab=x4,f[27:1]}
N 0 -370 0 -340 {lab=f[27:1],a}
C {devices/lab_pin.sym} 0 -340 3 0 {name=l2 sig_type=std_logic lab=f[27:1],a}
N -20 -400 -40 -400 {lab=vss}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l3 sig_type=std_logic lab=vss}
T {28 units from a, each its own instance
so that each draws its own mismatch} 30 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=CL model=cap_mim_m3_1 W=\{wc\} L=\{lc\} MF=1 spiceprefix=X}
N 0 -230 0 -250 {lab=x4}
C {devices/lab_pin.sym} 0 -250 1 0 {name=l69 sig_type=std_logic lab=x4}
N 0 -170 0 -150 {lab=a}
C {devices/lab_pin.sym} 0 -150 3 0 {name=l70 sig_type=std_logic lab=a}
T {phase advance across the fixed part, bottom plate on a.
It cancels three quarters of the gates' lag at code 13,
which would otherwise raise the filter's Q.} 30 -215 0 0 0.2 0.2 {}
T {SEGMENT 4} 360 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 400 -400 0 0 {name=RS4[15:0]
W=0.35
L=\{l\}
model=res_high_po
spiceprefix=X
mult=1}
N 400 -430 400 -460 {lab=x3,s4[15:1]}
C {devices/lab_pin.sym} 400 -460 1 0 {name=l4 sig_type=std_logic lab=x3,s4[15:1]}
N 400 -370 400 -340 {lab=s4[15:1],x4}
C {devices/lab_pin.sym} 400 -340 3 0 {name=l5 sig_type=std_logic lab=s4[15:1],x4}
N 380 -400 360 -400 {lab=vss}
C {devices/lab_pin.sym} 360 -400 0 0 {name=l6 sig_type=std_logic lab=vss}
T {16 units, next to the fixed part} 430 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 -200 0 0 {name=MN4
L=0.15
W=\{wn\}
nf=1
mult=1
ad=\{0.29*wn\}
pd=\{2*wn+0.58\}
as=\{0.29*wn\}
ps=\{2*wn+0.58\}
nrd=\{0.29/wn\} nrs=\{0.29/wn\}
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 400 -230 400 -250 {lab=x4}
C {devices/lab_pin.sym} 400 -250 1 0 {name=l7 sig_type=std_logic lab=x4}
N 400 -170 400 -150 {lab=x3}
C {devices/lab_pin.sym} 400 -150 3 0 {name=l8 sig_type=std_logic lab=x3}
N 360 -200 340 -200 {lab=tb4}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l9 sig_type=std_logic lab=tb4}
N 400 -200 420 -200 {lab=vss}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l10 sig_type=std_logic lab=vss}
T {bypass gate wn/0.15 with MP4, on while t4 = 0.
wn from the derivation: all five gates on add
at most 0.5% of the code 0 value at slow_cold} 440 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -60 0 0 {name=MP4
L=0.35
W=\{wp\}
nf=1
mult=1
ad=\{0.29*wp\}
pd=\{2*wp+0.58\}
as=\{0.29*wp\}
ps=\{2*wp+0.58\}
nrd=\{0.29/wp\} nrs=\{0.29/wp\}
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 400 -90 400 -110 {lab=x4}
C {devices/lab_pin.sym} 400 -110 1 0 {name=l11 sig_type=std_logic lab=x4}
N 400 -30 400 -10 {lab=x3}
C {devices/lab_pin.sym} 400 -10 3 0 {name=l12 sig_type=std_logic lab=x3}
N 360 -60 340 -60 {lab=t4}
C {devices/lab_pin.sym} 340 -60 0 0 {name=l13 sig_type=std_logic lab=t4}
N 400 -60 420 -60 {lab=vdd}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {wp/0.35, lvt so that both halves conduct
near vcm at slow_cold} 440 -55 0 0 0.2 0.2 {}
T {SEGMENT 3} 960 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -400 0 0 {name=RS3[7:0]
W=0.35
L=\{l\}
model=res_high_po
spiceprefix=X
mult=1}
N 1000 -430 1000 -460 {lab=x2,s3[7:1]}
C {devices/lab_pin.sym} 1000 -460 1 0 {name=l15 sig_type=std_logic lab=x2,s3[7:1]}
N 1000 -370 1000 -340 {lab=s3[7:1],x3}
C {devices/lab_pin.sym} 1000 -340 3 0 {name=l16 sig_type=std_logic lab=s3[7:1],x3}
N 980 -400 960 -400 {lab=vss}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l17 sig_type=std_logic lab=vss}
T {8 units} 1030 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 -200 0 0 {name=MN3
L=0.15
W=\{wn\}
nf=1
mult=1
ad=\{0.29*wn\}
pd=\{2*wn+0.58\}
as=\{0.29*wn\}
ps=\{2*wn+0.58\}
nrd=\{0.29/wn\} nrs=\{0.29/wn\}
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1000 -230 1000 -250 {lab=x3}
C {devices/lab_pin.sym} 1000 -250 1 0 {name=l18 sig_type=std_logic lab=x3}
N 1000 -170 1000 -150 {lab=x2}
C {devices/lab_pin.sym} 1000 -150 3 0 {name=l19 sig_type=std_logic lab=x2}
N 960 -200 940 -200 {lab=tb3}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l20 sig_type=std_logic lab=tb3}
N 1000 -200 1020 -200 {lab=vss}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l21 sig_type=std_logic lab=vss}
T {as MN4} 1040 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -60 0 0 {name=MP3
L=0.35
W=\{wp\}
nf=1
mult=1
ad=\{0.29*wp\}
pd=\{2*wp+0.58\}
as=\{0.29*wp\}
ps=\{2*wp+0.58\}
nrd=\{0.29/wp\} nrs=\{0.29/wp\}
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1000 -90 1000 -110 {lab=x3}
C {devices/lab_pin.sym} 1000 -110 1 0 {name=l22 sig_type=std_logic lab=x3}
N 1000 -30 1000 -10 {lab=x2}
C {devices/lab_pin.sym} 1000 -10 3 0 {name=l23 sig_type=std_logic lab=x2}
N 960 -60 940 -60 {lab=t3}
C {devices/lab_pin.sym} 940 -60 0 0 {name=l24 sig_type=std_logic lab=t3}
N 1000 -60 1020 -60 {lab=vdd}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {as MP4} 1040 -55 0 0 0.2 0.2 {}
T {SEGMENT 2} 1360 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -400 0 0 {name=RS2[3:0]
W=0.35
L=\{l\}
model=res_high_po
spiceprefix=X
mult=1}
N 1400 -430 1400 -460 {lab=x1,s2[3:1]}
C {devices/lab_pin.sym} 1400 -460 1 0 {name=l26 sig_type=std_logic lab=x1,s2[3:1]}
N 1400 -370 1400 -340 {lab=s2[3:1],x2}
C {devices/lab_pin.sym} 1400 -340 3 0 {name=l27 sig_type=std_logic lab=s2[3:1],x2}
N 1380 -400 1360 -400 {lab=vss}
C {devices/lab_pin.sym} 1360 -400 0 0 {name=l28 sig_type=std_logic lab=vss}
T {4 units} 1430 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 -200 0 0 {name=MN2
L=0.15
W=\{wn\}
nf=1
mult=1
ad=\{0.29*wn\}
pd=\{2*wn+0.58\}
as=\{0.29*wn\}
ps=\{2*wn+0.58\}
nrd=\{0.29/wn\} nrs=\{0.29/wn\}
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1400 -230 1400 -250 {lab=x2}
C {devices/lab_pin.sym} 1400 -250 1 0 {name=l29 sig_type=std_logic lab=x2}
N 1400 -170 1400 -150 {lab=x1}
C {devices/lab_pin.sym} 1400 -150 3 0 {name=l30 sig_type=std_logic lab=x1}
N 1360 -200 1340 -200 {lab=tb2}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l31 sig_type=std_logic lab=tb2}
N 1400 -200 1420 -200 {lab=vss}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {as MN4} 1440 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -60 0 0 {name=MP2
L=0.35
W=\{wp\}
nf=1
mult=1
ad=\{0.29*wp\}
pd=\{2*wp+0.58\}
as=\{0.29*wp\}
ps=\{2*wp+0.58\}
nrd=\{0.29/wp\} nrs=\{0.29/wp\}
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1400 -90 1400 -110 {lab=x2}
C {devices/lab_pin.sym} 1400 -110 1 0 {name=l33 sig_type=std_logic lab=x2}
N 1400 -30 1400 -10 {lab=x1}
C {devices/lab_pin.sym} 1400 -10 3 0 {name=l34 sig_type=std_logic lab=x1}
N 1360 -60 1340 -60 {lab=t2}
C {devices/lab_pin.sym} 1340 -60 0 0 {name=l35 sig_type=std_logic lab=t2}
N 1400 -60 1420 -60 {lab=vdd}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {as MP4} 1440 -55 0 0 0.2 0.2 {}
T {SEGMENT 1} 1760 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -400 0 0 {name=RS1[1:0]
W=0.35
L=\{l\}
model=res_high_po
spiceprefix=X
mult=1}
N 1800 -430 1800 -460 {lab=x0,s1}
C {devices/lab_pin.sym} 1800 -460 1 0 {name=l37 sig_type=std_logic lab=x0,s1}
N 1800 -370 1800 -340 {lab=s1,x1}
C {devices/lab_pin.sym} 1800 -340 3 0 {name=l38 sig_type=std_logic lab=s1,x1}
N 1780 -400 1760 -400 {lab=vss}
C {devices/lab_pin.sym} 1760 -400 0 0 {name=l39 sig_type=std_logic lab=vss}
T {2 units} 1830 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 -200 0 0 {name=MN1
L=0.15
W=\{wn\}
nf=1
mult=1
ad=\{0.29*wn\}
pd=\{2*wn+0.58\}
as=\{0.29*wn\}
ps=\{2*wn+0.58\}
nrd=\{0.29/wn\} nrs=\{0.29/wn\}
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1800 -230 1800 -250 {lab=x1}
C {devices/lab_pin.sym} 1800 -250 1 0 {name=l40 sig_type=std_logic lab=x1}
N 1800 -170 1800 -150 {lab=x0}
C {devices/lab_pin.sym} 1800 -150 3 0 {name=l41 sig_type=std_logic lab=x0}
N 1760 -200 1740 -200 {lab=tb1}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l42 sig_type=std_logic lab=tb1}
N 1800 -200 1820 -200 {lab=vss}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l43 sig_type=std_logic lab=vss}
T {as MN4} 1840 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 -60 0 0 {name=MP1
L=0.35
W=\{wp\}
nf=1
mult=1
ad=\{0.29*wp\}
pd=\{2*wp+0.58\}
as=\{0.29*wp\}
ps=\{2*wp+0.58\}
nrd=\{0.29/wp\} nrs=\{0.29/wp\}
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1800 -90 1800 -110 {lab=x1}
C {devices/lab_pin.sym} 1800 -110 1 0 {name=l44 sig_type=std_logic lab=x1}
N 1800 -30 1800 -10 {lab=x0}
C {devices/lab_pin.sym} 1800 -10 3 0 {name=l45 sig_type=std_logic lab=x0}
N 1760 -60 1740 -60 {lab=t1}
C {devices/lab_pin.sym} 1740 -60 0 0 {name=l46 sig_type=std_logic lab=t1}
N 1800 -60 1820 -60 {lab=vdd}
C {devices/lab_pin.sym} 1820 -60 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {as MP4} 1840 -55 0 0 0.2 0.2 {}
T {SEGMENT 0} 2160 -560 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -400 0 0 {name=RS0
W=0.35
L=\{l\}
model=res_high_po
spiceprefix=X
mult=1}
N 2200 -430 2200 -460 {lab=b}
C {devices/lab_pin.sym} 2200 -460 1 0 {name=l48 sig_type=std_logic lab=b}
N 2200 -370 2200 -340 {lab=x0}
C {devices/lab_pin.sym} 2200 -340 3 0 {name=l49 sig_type=std_logic lab=x0}
N 2180 -400 2160 -400 {lab=vss}
C {devices/lab_pin.sym} 2160 -400 0 0 {name=l50 sig_type=std_logic lab=vss}
T {1 unit, at the virtual ground} 2230 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 -200 0 0 {name=MN0
L=0.15
W=\{wn\}
nf=1
mult=1
ad=\{0.29*wn\}
pd=\{2*wn+0.58\}
as=\{0.29*wn\}
ps=\{2*wn+0.58\}
nrd=\{0.29/wn\} nrs=\{0.29/wn\}
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 2200 -230 2200 -250 {lab=x0}
C {devices/lab_pin.sym} 2200 -250 1 0 {name=l51 sig_type=std_logic lab=x0}
N 2200 -170 2200 -150 {lab=b}
C {devices/lab_pin.sym} 2200 -150 3 0 {name=l52 sig_type=std_logic lab=b}
N 2160 -200 2140 -200 {lab=tb0}
C {devices/lab_pin.sym} 2140 -200 0 0 {name=l53 sig_type=std_logic lab=tb0}
N 2200 -200 2220 -200 {lab=vss}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l54 sig_type=std_logic lab=vss}
T {as MN4} 2240 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 -60 0 0 {name=MP0
L=0.35
W=\{wp\}
nf=1
mult=1
ad=\{0.29*wp\}
pd=\{2*wp+0.58\}
as=\{0.29*wp\}
ps=\{2*wp+0.58\}
nrd=\{0.29/wp\} nrs=\{0.29/wp\}
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 2200 -90 2200 -110 {lab=x0}
C {devices/lab_pin.sym} 2200 -110 1 0 {name=l55 sig_type=std_logic lab=x0}
N 2200 -30 2200 -10 {lab=b}
C {devices/lab_pin.sym} 2200 -10 3 0 {name=l56 sig_type=std_logic lab=b}
N 2160 -60 2140 -60 {lab=t0}
C {devices/lab_pin.sym} 2140 -60 0 0 {name=l57 sig_type=std_logic lab=t0}
N 2200 -60 2220 -60 {lab=vdd}
C {devices/lab_pin.sym} 2220 -60 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {as MP4} 2240 -55 0 0 0.2 0.2 {}
T {WIRE LOADS} -40 60 0 0 0.35 0.35 {}
C {devices/capa.sym} 400 160 0 0 {name=CW4
lvs_ignore=open
m=1
value=2f
}
N 400 130 400 110 {lab=x4}
C {devices/lab_pin.sym} 400 110 1 0 {name=l59 sig_type=std_logic lab=x4}
N 400 190 400 210 {lab=vss}
C {devices/lab_pin.sym} 400 210 3 0 {name=l60 sig_type=std_logic lab=vss}
T {segment node to its gates} 420 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 160 0 0 {name=CBL
lvs_ignore=open
m=1
value=\{0.025e-15*(wc+0.15)*(lc+0.15)\}
}
N 0 130 0 110 {lab=a}
C {devices/lab_pin.sym} 0 110 1 0 {name=l71 sig_type=std_logic lab=a}
N 0 190 0 210 {lab=vss}
C {devices/lab_pin.sym} 0 210 3 0 {name=l72 sig_type=std_logic lab=vss}
T {CL bottom plate to substrate, 25 aF/um2} 20 150 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 160 0 0 {name=CW3
lvs_ignore=open
m=1
value=2f
}
N 1000 130 1000 110 {lab=x3}
C {devices/lab_pin.sym} 1000 110 1 0 {name=l61 sig_type=std_logic lab=x3}
N 1000 190 1000 210 {lab=vss}
C {devices/lab_pin.sym} 1000 210 3 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 160 0 0 {name=CW2
lvs_ignore=open
m=1
value=2f
}
N 1400 130 1400 110 {lab=x2}
C {devices/lab_pin.sym} 1400 110 1 0 {name=l63 sig_type=std_logic lab=x2}
N 1400 190 1400 210 {lab=vss}
C {devices/lab_pin.sym} 1400 210 3 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1800 160 0 0 {name=CW1
lvs_ignore=open
m=1
value=2f
}
N 1800 130 1800 110 {lab=x1}
C {devices/lab_pin.sym} 1800 110 1 0 {name=l65 sig_type=std_logic lab=x1}
N 1800 190 1800 210 {lab=vss}
C {devices/lab_pin.sym} 1800 210 3 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2200 160 0 0 {name=CW0
lvs_ignore=open
m=1
value=2f
}
N 2200 130 2200 110 {lab=x0}
C {devices/lab_pin.sym} 2200 110 1 0 {name=l67 sig_type=std_logic lab=x0}
N 2200 190 2200 210 {lab=vss}
C {devices/lab_pin.sym} 2200 210 3 0 {name=l68 sig_type=std_logic lab=vss}
