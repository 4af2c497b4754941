#!/usr/bin/env python3
"""Write lofilter_rcore.sch: the complementary resistor arrays, their replica and dummies."""
from pathlib import Path

PORTS = (
    "rin_p1 rin_p2 rq_p1 rq_p2 rfb_p1 rfb_p2 r2_p1 r2_p2 "
    "rin_n1 rin_n2 rq_n1 rq_n2 rfb_n1 rfb_n2 r2_n1 r2_n2 "
    "vcn_0 vcn_1 vcn_2 vcn_3 vcp_0 vcp_1 vcp_2 vcp_3 vcn vcp "
    "rep_top rep_mid rep_bot vwell_p vwell_n vdd vss"
).split()

# unit geometry in um
# the narrowest unit that keeps vcn 0.25 V below vdd at the slow corner, for the most overdrive at fast
NMOS_W, NMOS_L = 0.94, 11.8
PMOS_W, PMOS_L = 2.95, 11.8

ARRAYS = ("rin", "rq", "rfb", "r2")
COLUMNS = 4
STRINGS = 4
DUMMIES = 8

PITCH_X, PITCH_Y = 560, 220


JUNCTIONS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
             "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
             "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n")


def fet_attrs(name, kind, width, length):
    model = f"{kind}fet_g5v0d10v5"
    return f"name={name}\nL={length:g}\nW={width:g}\nnf=1\nmult=1\n" + JUNCTIONS + f"model={model}\nspiceprefix=X\n"


def label(x, y, net, left=False):
    flip = 0 if left else 1
    label.count += 1
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label.count} sig_type=std_logic lab={net}}}"


label.count = 0


def mosfet(kind, name, x, y, drain, gate, source, body, width, length):
    # pin offsets of the kit symbols: the pfet has drain and source swapped
    top, bottom = (drain, source) if kind == "n" else (source, drain)
    return [
        f"C {{sky130_fd_pr/{kind}fet_g5v0d10v5.sym}} {x} {y} 0 0 {{{fet_attrs(name, kind, width, length)}}}",
        label(x + 20, y - 30, top),
        label(x - 20, y, gate, left=True),
        label(x + 20, y + 30, bottom),
        label(x + 20, y, body),
    ]


def unit(tag, x, y, end_a, end_b, gate_n, gate_p):
    assert max(NMOS_L, PMOS_L) <= 20, "models end at L = 20 um, split into segments"
    return (mosfet("n", f"MN_{tag}", x, y, end_a, gate_n, end_b, "vwell_n", NMOS_W, NMOS_L)
            + mosfet("p", f"MP_{tag}", x + PITCH_X // 2, y, end_a, gate_p, end_b, "vwell_p", PMOS_W, PMOS_L))


def text(body, x, y, size=0.3):
    return f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}"


def schematic():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             text("typed out by lofilter_rcore.py beside it, edit the script and rerun it", 0, -400, 0.4)]

    for index, port in enumerate(PORTS):
        lines.append(f"C {{devices/iopin.sym}} -300 {index * 20} 0 0 {{name=p{index} lab={port}}}")

    # signal arrays, one row per array and one gate pair per column
    row = 0
    for side in ("p", "n"):
        for array in ARRAYS:
            y = row * PITCH_Y
            for column in range(COLUMNS):
                lines += unit(f"{array}_{side}{column}", column * PITCH_X, y,
                              f"{array}_{side}1", f"{array}_{side}2", f"vcn_{column}", f"vcp_{column}")
            row += 1
    lines.append(text("nmos 0.94/11.8: slow corner vcn at vdd - 0.25 v", -20, -120, 0.2))
    lines.append(text("pmos 2.95/11.8: kp ratio 3.14 at unit bias", PITCH_X // 2 - 20, -90, 0.2))

    # replica strings of four, midpoints joined
    for string in range(STRINGS):
        y = row * PITCH_Y
        nodes = ["rep_top", f"rep_{string}_upper", "rep_mid", f"rep_{string}_lower", "rep_bot"]
        for position in range(4):
            lines += unit(f"rep_{string}{position}", position * PITCH_X, y,
                          nodes[position], nodes[position + 1], "vcn", "vcp")
        row += 1

    # dummies, each device off with its terminals on its own well
    for index in range(DUMMIES):
        x = (index % COLUMNS) * PITCH_X
        y = (row + index // COLUMNS) * PITCH_Y
        lines += mosfet("n", f"MN_dummy{index}", x, y, "vwell_n", "vss", "vwell_n", "vwell_n", NMOS_W, NMOS_L)
        lines += mosfet("p", f"MP_dummy{index}", x + PITCH_X // 2, y, "vwell_p", "vdd", "vwell_p", "vwell_p",
                        PMOS_W, PMOS_L)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".sch").write_text(schematic())
