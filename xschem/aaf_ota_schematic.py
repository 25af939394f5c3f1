#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# aaf_ota_schematic.py  Writes the aaf_ota xschem schematic
# ----------------------------------------------------------------------------

# The op-amp is kept as a device list with the reason for every size, and
# this script places it on a grid of labelled pins in xschem/aaf_ota.sch.
# The CMFB sense chains start at their own ports (senp, senn), which every
# integrator ties to its outputs, so a bench can break the whole common-mode
# loop at the outputs.

import sys
from pathlib import Path

PDK = "sky130_fd_pr/"
SYMBOLS = {
    "n": (PDK + "nfet_01v8.sym",        {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "p": (PDK + "pfet_01v8.sym",        {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}),
    "r": (PDK + "res_high_po_0p35.sym", {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}),
    "c": (PDK + "cap_mim_m3_1.sym",     {"c0": (0, -30), "c1": (0, 30)}),
    "w": ("capa.sym",                   {"p": (0, -30), "m": (0, 30)}),
}
PORTS = [("vdd", "iopin"), ("vss", "iopin"), ("ib", "ipin"), ("pd", "ipin"), ("vcm", "ipin"),
         ("inp", "ipin"), ("inn", "ipin"), ("outp", "opin"), ("outn", "opin"),
         ("senp", "ipin"), ("senn", "ipin")]

devices = []


def mos(kind, name, drain, gate, source, width, length, fingers, note, body=None):
    body = body or ("vss" if kind == "n" else "vdd")
    finger = width / fingers
    drain_area = ((fingers + 1) // 2) * finger * 0.29
    source_area = ((fingers + 2) // 2) * finger * 0.29
    drain_perimeter = 2 * ((fingers + 1) // 2) * (finger + 0.29)
    source_perimeter = 2 * ((fingers + 2) // 2) * (finger + 0.29)
    model = "nfet_01v8" if kind == "n" else "pfet_01v8"
    values = (f"name={name}\nW={width:g}\nL={length:g}\nnf={fingers}\nmult=1\n"
              f"ad={drain_area:.4g}\npd={drain_perimeter:.4g}\nas={source_area:.4g}\nps={source_perimeter:.4g}\n"
              f"nrd={0.29 / width:.4g} nrs={0.29 / width:.4g}\nsa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n")
    devices.append((kind, name, {"D": drain, "G": gate, "S": source, "B": body}, values, note))


def res(name, plus, minus, length, note):
    values = f"name={name}\nL={length:g}\nmodel=res_high_po_0p35\nspiceprefix=X\nmult=1"
    devices.append(("r", name, {"P": plus, "M": minus, "B": "vss"}, values, note))


def mim(name, top, bottom, width, length, note):
    values = f"name={name} model=cap_mim_m3_1 W={width:g} L={length:g} MF=1 spiceprefix=X"
    devices.append(("c", name, {"c0": top, "c1": bottom}, values, note))


def wire(name, node, value, note):
    devices.append(("w", name, {"p": node, "m": "vss"}, f"name={name}\nlvs_ignore=open\nm=1\nvalue={value}", note))


def chain(prefix, start, end, units, length, note):
    nodes = [start] + [f"{prefix}_{index}" for index in range(1, units)] + [end]
    for index in range(units):
        res(f"R{prefix}{index}", nodes[index], nodes[index + 1], length, note if index == 0 else "")


# ---------------------------------------------------------------- sizes
P = dict(
    wu=8,    lu=4,              # NMOS mirror unit
    win=96,  lin=2,   nfin=8,   # input pair
    wl=16,   ll=2,    nfl=2,    # PMOS loads
    wd=4.95, ld=2,    nfd=1,    # CMFB diodes
    wc=12,   lc=1,    nfc=2,    # CMFB pair
    ntail=3, nsink=8,           # mirror units
    w2=60,   l2=0.35, nf2=12,   # second-stage PMOS
    wz=0.84, lz=1,              # tracking nulling NMOS
    rz=13,   cc=30,   cs=12,    # nulling resistor length, Miller and sense MIM sides
    rsu=5,   rdeg=15, wct=4.3,  # sense units of 100 kOhm, degeneration, CMFB tails
)

u = P["wu"]
# ---------------------------------------------------------------- bias
mos("n", "Mbias", "ib", "ib", "vss", u, P["lu"], 1, "bias diode, unit 8/4 at 5 uA")
mos("n", "Mtail", "tail", "ib", "vss", u*P["ntail"], P["lu"], P["ntail"], "tail, 3 units, 15 uA, 0.18 V left at slow_cold")
mos("n", "Mcmtailsense", "cmtailsense", "ib", "vss", P["wct"], P["lu"], 1, "cmfb tail, trimmed to track the main tail at its drain voltage")
mos("n", "Mcmtailref", "cmtailref", "ib", "vss", P["wct"], P["lu"], 1, "cmfb tail, trimmed to track the main tail at its drain voltage")
mos("n", "Msinkp", "outp", "ib", "vss", u*P["nsink"], P["lu"], P["nsink"], "output sink, 8 units, 40 uA, Vdsat 0.16 V")
mos("n", "Msinkn", "outn", "ib", "vss", u*P["nsink"], P["lu"], P["nsink"], "output sink, 8 units, 40 uA, Vdsat 0.16 V")

# ---------------------------------------------------------------- input pair and loads
mos("n", "Minp", "drivep", "inp", "tail", P["win"], P["lin"], P["nfin"], "input pair, 192 um2 in weak inversion for gm, offset and 1/f")
mos("n", "Minn", "driven", "inn", "tail", P["win"], P["lin"], P["nfin"], "input pair, 192 um2 in weak inversion for gm, offset and 1/f")
mos("p", "Mloadp", "drivep", "cmgate", "vdd", P["wl"], P["ll"], P["nfl"], "load, moderate inversion keeps VSG near 1.2 V at slow_cold")
mos("p", "Mloadn", "driven", "cmgate", "vdd", P["wl"], P["ll"], P["nfl"], "load, moderate inversion keeps VSG near 1.2 V at slow_cold")

# ---------------------------------------------------------------- second stage
mos("p", "Moutp", "outp", "drivep", "vdd", P["w2"], P["l2"], P["nf2"], "second stage, wide for gm/Id near 15, 600 uS at 40 uA, short L keeps the drive node light")
mos("p", "Moutn", "outn", "driven", "vdd", P["w2"], P["l2"], P["nf2"], "second stage, wide for gm/Id near 15, 600 uS at 40 uA, short L keeps the drive node light")

# ---------------------------------------------------------------- Miller compensation
res("Rzp", "drivep", "zerop", P["rz"], "poly part of the nulling resistor, 14k, dominates at fast_hot where Mz is weak")
res("Rzn", "driven", "zeron", P["rz"], "poly part of the nulling resistor, 14k, dominates at fast_hot where Mz is weak")
# Mz across each nulling resistor has the second-stage VSG as its VGS, so Rz
# falls where gm1 and gm2 rise. A poly resistor alone rises at slow_cold and
# falls at fast_hot, which moves the zero against the second pole of INT3.
mos("n", "Mzp", "zerop", "vdd", "drivep", P["wz"], P["lz"], 1, "tracking part of the nulling resistor, 13k to 62k, Rz 7.1k to 10.5k from slow_cold to fast_hot")
mos("n", "Mzn", "zeron", "vdd", "driven", P["wz"], P["lz"], 1, "tracking part of the nulling resistor, 13k to 62k, Rz 7.1k to 10.5k from slow_cold to fast_hot")
mim("Ccp", "zerop", "outp", P["cc"], P["cc"], "Miller cap 1.82 pF, sets GBW near 15 MHz with the pair gm")
mim("Ccn", "zeron", "outn", P["cc"], P["cc"], "Miller cap 1.82 pF, sets GBW near 15 MHz with the pair gm")
cbp = 2e-15*(P["cc"]+0.15)**2*0.05
wire("Cbotp", "outp", f"{cbp*1e15:.0f}f", "bottom plate estimate, 5 percent of the Miller cap")
wire("Cbotn", "outn", f"{cbp*1e15:.0f}f", "bottom plate estimate, 5 percent of the Miller cap")

# ---------------------------------------------------------------- common-mode feedback
chain("sensep", "senp", "sense", P["rsu"], 100, "sense chain, 5 x 100k, light DM load")
chain("sensen", "senn", "sense", P["rsu"], 100, "sense chain, 5 x 100k, light DM load")
mim("Csensep", "sense", "senp", P["cs"], P["cs"], "0.3 pF bypass of the sense chain")
mim("Csensen", "sense", "senn", P["cs"], P["cs"], "0.3 pF bypass of the sense chain")
mos("n", "Mcmsense", "cmgate", "sense", "cmtailsense", P["wc"], P["lc"], P["nfc"], "cmfb pair, wide for headroom at slow_cold")
mos("n", "Mcmref", "cmref", "vcm", "cmtailref", P["wc"], P["lc"], P["nfc"], "cmfb pair, wide for headroom at slow_cold")
chain("degen", "cmtailsense", "cmtailref", 1, P["rdeg"], "16k degeneration cuts the CM loop gain with no DC drop")
mos("p", "Mdiodegate", "cmgate", "cmgate", "vdd", P["wd"], P["ld"], P["nfd"], "cmfb diode, one third of a load")
mos("p", "Mdioderef", "cmref", "cmref", "vdd", P["wd"], P["ld"], P["nfd"], "cmfb diode, one third of a load")

# ---------------------------------------------------------------- start-up aid
mos("p", "Mkicksource", "kick", "cmref", "vdd", 2.5, P["ld"], 1, "half copy of the cmref diode current")
mos("n", "Mkicksink", "kick", "ib", "vss", 3.6, P["lu"], 1, "about 1.3 times that copy, so kick stays low until the CMFB pair is fully steered")
mos("n", "Maidp", "drivep", "kick", "vss", 0.42, 4, 1, "weak start-up sink, source at vss so it never conducts in reverse")
mos("n", "Maidn", "driven", "kick", "vss", 0.42, 4, 1, "weak start-up sink, source at vss so it never conducts in reverse")

# ---------------------------------------------------------------- power-down
mos("p", "Mpdinvp", "pdb", "pd", "vdd", 1, 0.15, 1, "minimum pd inverter")
mos("n", "Mpdinvn", "pdb", "pd", "vss", 0.5, 0.15, 1, "minimum pd inverter")
mos("n", "Mpdbias", "ib", "pd", "vss", 1, 0.15, 1, "minimum switch, nmos mirror gates to vss")
mos("p", "Mpdgate", "cmgate", "pdb", "vdd", 1, 0.15, 1, "minimum switch, load gates to vdd")
mos("p", "Mpdref", "cmref", "pdb", "vdd", 1, 0.15, 1, "minimum switch, load gates to vdd")
mos("p", "Mpddrivep", "drivep", "pdb", "vdd", 1, 0.15, 1, "minimum switch, second stage off")
mos("p", "Mpddriven", "driven", "pdb", "vdd", 1, 0.15, 1, "minimum switch, second stage off")
mos("n", "Mpdkick", "kick", "pd", "vss", 1, 0.15, 1, "minimum switch, start-up aid off")

# ---------------------------------------------------------------- wire loads
WIRE_LOADS = [("drivep", "5f"), ("driven", "5f"), ("tail", "5f"), ("cmgate", "5f"), ("cmref", "3f"),
              ("cmtailsense", "3f"), ("cmtailref", "3f"), ("sense", "5f"), ("outp", "10f"), ("outn", "10f"),
              ("zerop", "3f"), ("zeron", "3f"), ("kick", "2f")]
for node, value in WIRE_LOADS:
    wire(f"Cwire{node}", node, value, "wire load estimate")

# ---------------------------------------------------------------- writer
GRID_COLUMNS = 6
PITCH = 300

out = ["v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n",
       "T {aaf_ota.sch   Fully differential two-stage Miller op-amp} -400 -340 0 0 0.4 0.4 {}\n",
       "T {Generated by xschem/aaf_ota_schematic.py. Edit the script and rerun it.} -400 -260 0 0 0.3 0.3 {}\n"]
labels = 0


def label(x, y, net):
    global labels
    labels += 1
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{labels} sig_type=std_logic lab={net}}}\n")


for index, (net, kind) in enumerate(PORTS):
    out.append(f"C {{{kind}.sym}} -400 {100 + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}\n")

for index, (kind, name, pins, values, note) in enumerate(devices):
    x0 = PITCH * (index % GRID_COLUMNS)
    y0 = PITCH * (index // GRID_COLUMNS)
    symbol, offsets = SYMBOLS[kind]
    out.append(f"C {{{symbol}}} {x0} {y0} 0 0 {{{values}}}\n")
    for pin, net in pins.items():
        dx, dy = offsets[pin]
        if pin == "B":
            step = (1, 0)
        elif abs(dy) >= abs(dx):
            step = (0, 1 if dy > 0 else -1)
        else:
            step = (1 if dx > 0 else -1, 0)
        start = (x0 + dx, y0 + dy)
        end = (start[0] + 30 * step[0], start[1] + 30 * step[1])
        out.append(f"N {start[0]} {start[1]} {end[0]} {end[1]} {{lab={net}}}\n")
        label(end[0], end[1], net)
    if note:
        out.append(f"T {{{note}}} {x0 - 120} {y0 + 80} 0 0 0.2 0.2 {{}}\n")

target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent / "aaf_ota.sch"
target.write_text("".join(out))
