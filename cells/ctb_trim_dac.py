"""Types out cells/ctb_trim_dac.spice, whose 63 unit mirrors are too regular to keep by hand."""

from pathlib import Path

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def device(name, drain, gate, source, body, kind, width, length, note=None):
    area, perimeter = number(0.29 * width), number(2 * width + 0.58)
    model = NFET if kind == "n" else PFET
    line = (f"{name} {drain} {gate} {source} {body} {model} w={number(width)} l={number(length)}"
            f" ad={area} as={area} pd={perimeter} ps={perimeter}")
    return line + (f" $ {note}" if note else "")


def netlist():
    lines = [
        "* ctb_trim_dac: 6-bit sign-magnitude trim DAC, written by cells/ctb_trim_dac.py",
        ".subckt ctb_trim_dac VDD VSS VBP VCP INP VSW AL BL AR BR C5 C4 C3 C2 C1 C0",
        "",
        "* code inverters",
    ]
    for bit in range(6):
        lines.append(device(f"xip{bit}", f"c{bit}b", f"C{bit}", "VDD", "VDD", "p", 1, 0.5,
                            "static, drives two switch gates" if bit == 0 else None))
        lines.append(device(f"xin{bit}", f"c{bit}b", f"C{bit}", "VSS", "VSS", "n", 1, 0.5))

    lines += ["", "* reference, I_T/4"]
    lines.append(device("xpr", "nr", "VBP", "VDD", "VDD", "p", 2.2, 8,
                        "one bias unit, as each of the tail's four"))
    lines.append(device("xprc", "ng", "VCP", "nr", "VDD", "p", 4, 1, "keeps the reference off VDD"))

    lines += ["", "* reference diode, 64 units"]
    for unit in range(64):
        lines.append(device(f"xnd{unit}", "ng", "ng", "VSS", "VSS", "n", 2, 12,
                            "7.8 nA, gm/ID 18, 3 % sigma per unit" if unit == 0 else None))

    lines += ["", "* unit mirrors, 2^k units for bit k"]
    for bit in range(5):
        for unit in range(2 ** bit):
            lines.append(device(f"xnu{bit}_{unit}", f"d{bit}", "ng", "VSS", "VSS", "n", 2, 12,
                                "DNL sigma 0.17 LSB at the 15/16 carry" if bit == 0 else None))

    lines += ["", "* side pedestals",
              "* One unit into each side at every code keeps the idle side's mirror and steering pair",
              "* biased. Left floating, those nodes stall DC analyses. Both sides get it, so it is common mode."]
    lines.append(device("xnpl", "xl", "ng", "VSS", "VSS", "n", 2, 12))
    lines.append(device("xnpr", "xr", "ng", "VSS", "VSS", "n", 2, 12))

    lines += ["", "* magnitude switches",
              "* A cleared bit still sinks its current from VDD, so the reference diode never sees a change."]
    for bit in range(5):
        lines.append(device(f"xsm{bit}", "sum", f"C{bit}", f"d{bit}", "VSS", "n", 1, 1))
        lines.append(device(f"xsv{bit}", "VDD", f"c{bit}b", f"d{bit}", "VSS", "n", 1, 1))

    lines += ["", "* sign switches, C5 low steers to the left sum"]
    lines.append(device("xssl", "xl", "c5b", "sum", "VSS", "n", 4, 1, "244 nA at gm/ID 22"))
    lines.append(device("xssr", "xr", "C5", "sum", "VSS", "n", 4, 1))

    for side, pin in (("l", "L"), ("r", "R")):
        first = side == "l"
        lines += ["", f"* {'left' if first else 'right'} side mirror and steering pair"]
        if first:
            lines.append("* The steering pair is kept small so that its common node follows INP within 1 us.")
        lines.append(device(f"xp1{side}", f"y{side}", f"x{side}", "VDD", "VDD", "p", 5, 10,
                            "gm/ID 11 to 19 over the code range" if first else None))
        lines.append(device(f"xp1c{side}", f"x{side}", "VCP", f"y{side}", "VDD", "p", 5, 1))
        lines.append(device(f"xp2{side}", f"z{side}", f"x{side}", "VDD", "VDD", "p", 5, 10))
        lines.append(device(f"xp2c{side}", f"s{side}", "VCP", f"z{side}", "VDD", "p", 5, 1,
                            "side current moves under 0.06 % over the input range" if first else None))
        lines.append(device(f"xpa{side}", f"A{pin}", "INP", f"s{side}", f"s{side}", "p", 6, 3,
                            "same current per square as the p pair at full code" if first else None))
        lines.append(device(f"xpb{side}", f"B{pin}", "VSW", f"s{side}", f"s{side}", "p", 6, 3))
    lines.append(".ends ctb_trim_dac")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".spice").write_text(netlist())
