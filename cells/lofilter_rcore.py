#!/usr/bin/env python3
"""Write lofilter_rcore.sch: the complementary resistor arrays, their replica and dummies."""
from pathlib import Path

PORTS = (
    "rin_p1 rin_p2 rq_p1 rq_p2 rfb_p1 rfb_p2 r2_p1 r2_p2 "
    "rin_n1 rin_n2 rq_n1 rq_n2 rfb_n1 rfb_n2 r2_n1 r2_n2 "
    "vcn_0a vcn_1a vcn_2a vcn_3a vcp_0a vcp_1a vcp_2a vcp_3a "
    "vcn_0b vcn_1b vcn_2b vcn_3b vcp_0b vcp_1b vcp_2b vcp_3b "
    "vcn_0c vcn_1c vcn_2c vcn_3c vcp_0c vcp_1c vcp_2c vcp_3c "
    "vcn_ra vcp_ra vcn_rb vcp_rb vcn_rc vcp_rc rep_top rep_mid rep_bot vwell_p vwell_n vdd vss"
).split()

# finger geometry in um, pmos widths by the kp ratio 3.14
# finger b is the narrowest 5 v nfet, and a sets the range ratio (a + b) / a = 1.59 from the unit sweeps
# finger c conducts alone in the narrowest range, a / c = 1.25
LENGTH = 11.8
FINGERS = {"a": (0.71, 2.23), "b": (0.42, 1.32), "c": (0.57, 1.79)}

ARRAYS = ("rin", "rq", "rfb", "r2")
COLUMNS = 4
STRINGS = 4
# dummies of the drawn core, per device type: a row of fourteen below finger a's first row and
# above finger c's last one, and one at each end of every finger row
DUMMIES = {"a": 22, "b": 8, "c": 22}

PITCH_X, PITCH_Y = 1120, 220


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


def unit(tag, x, y, end_a, end_b, gates):
    assert LENGTH <= 20, "models end at L = 20 um, split into segments"
    lines = []
    for offset, (finger, (nmos_w, pmos_w)) in enumerate(FINGERS.items()):
        gate_n, gate_p = gates[finger]
        left = x + offset * PITCH_X // 3
        lines += mosfet("n", f"MN_{tag}{finger}", left, y, end_a, gate_n, end_b, "vwell_n", nmos_w, LENGTH)
        lines += mosfet("p", f"MP_{tag}{finger}", left + PITCH_X // 6, y, end_a, gate_p, end_b, "vwell_p", pmos_w,
                        LENGTH)
    return lines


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
                gates = {finger: (f"vcn_{column}{finger}", f"vcp_{column}{finger}") for finger in FINGERS}
                lines += unit(f"{array}_{side}{column}", column * PITCH_X, y,
                              f"{array}_{side}1", f"{array}_{side}2", gates)
            row += 1
    lines.append(text("finger a: nmos 0.71/11.8, pmos 2.23/11.8, the narrow range", -20, -180, 0.2))
    lines.append(text("finger b: nmos 0.42/11.8, pmos 1.32/11.8, on in the wide range only", -20, -120, 0.2))
    lines.append(text("finger c: nmos 0.57/11.8, pmos 1.79/11.8, alone in the narrowest range", -20, -90, 0.2))
    lines.append(text("wide unit: vcn 0.38 v under vdd at the slow corner", -20, -60, 0.2))

    # replica strings of four, midpoints joined
    for string in range(STRINGS):
        y = row * PITCH_Y
        nodes = ["rep_top", f"rep_{string}_upper", "rep_mid", f"rep_{string}_lower", "rep_bot"]
        for position in range(4):
            lines += unit(f"rep_{string}{position}", position * PITCH_X, y,
                          nodes[position], nodes[position + 1], {finger: (f"vcn_r{finger}", f"vcp_r{finger}") for finger in FINGERS})
        row += 1

    # dummies, gate and ends on their own well, so each device is off
    index = 0
    for finger, count in DUMMIES.items():
        nmos_w, pmos_w = FINGERS[finger]
        for copy in range(count):
            x = (index % 12) * PITCH_X // 3
            y = (row + index // 12) * PITCH_Y
            lines += mosfet("n", f"MN_dummy{finger}{copy}", x, y, "vwell_n", "vwell_n", "vwell_n", "vwell_n",
                            nmos_w, LENGTH)
            lines += mosfet("p", f"MP_dummy{finger}{copy}", x + PITCH_X // 6, y, "vwell_p", "vwell_p", "vwell_p",
                            "vwell_p", pmos_w, LENGTH)
            index += 1
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".sch").write_text(schematic())
