"""Types out cells/dinqa_dacdriver.sch: the drivers of one half of the DAC, one per unit group.

python3 cells/dinqa_dacdriver.py > cells/dinqa_dacdriver.sch
"""

# group: units, limiter length
GROUPS = (("3", 8, 3.0), ("2", 4, 4.0), ("1", 2, 4.0), ("0", 1, 4.0), ("X", 1, 4.0))
PINS = [("ipin", f"IN{name}") for name, _, _ in GROUPS] + [("ipin", "FASTB")] + \
       [("opin", f"P{name}") for name, _, _ in GROUPS] + [("iopin", "VDDA"), ("iopin", "VSS")]


def device(kind, name, x, y, length, width, gate, drain, source, body, note):
    symbol = "pfet_01v8" if kind == "p" else "nfet_01v8"
    return [
        f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name} L={length:g} W={width:g} nf=1 mult=1 model={symbol} spiceprefix=X}}",
        f"C {{lab_pin.sym}} {x - 20} {y} 0 0 {{name=l{name}g sig_type=std_logic lab={gate}}}",
        f"C {{lab_pin.sym}} {x + 20} {y - 30} 0 1 {{name=l{name}d sig_type=std_logic lab={drain if kind == 'n' else source}}}",
        f"C {{lab_pin.sym}} {x + 20} {y + 30} 0 1 {{name=l{name}s sig_type=std_logic lab={source if kind == 'n' else drain}}}",
        f"C {{lab_pin.sym}} {x + 20} {y} 0 1 {{name=l{name}b sig_type=std_logic lab={body}}}",
        f"T {{{note}}} {x + 90} {y - 10} 0 0 0.2 0.2 {{}}",
    ]


def main():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, (direction, label) in enumerate(PINS):
        lines.append(f"C {{{direction}.sym}} -600 {-400 + 40 * index} 0 0 {{name=p{index + 1} lab={label}}}")
    lines += [
        "T {one driver per unit group, units 8, 4, 2, 1 and 1} 0 -200 0 0 0.2 0.2 {}",
        "T {PGATE and NGATE are driven apart, so the plate stage never conducts through while NGATE rises slowly.} 0 -160 0 0 0.2 0.2 {}",
        "T {The limiter, gate on VSS, sets the slow NGATE rise at the release in DONE and at RST_N; the 8-unit and 4-unit groups, which move VDAC most, have the slowest.} 0 -120 0 0 0.2 0.2 {}",
        "T {FASTB low bypasses it, so a split group lowered in a conversion falls as fast as a main group rises.} 0 -80 0 0 0.2 0.2 {}",
    ]
    number = 0
    for column, (name, units, limiter) in enumerate(GROUPS):
        x = 1000 * column
        small = 0.42 * max(1, units // 4)
        pin, plate, pgate, ngate, pull = f"IN{name}", f"P{name}", f"PGATE{name}", f"NGATE{name}", f"PULL{name}"
        lines.append(f"T {{{units} unit{'s' if units > 1 else ''}}} {x} 0 0 0 0.3 0.3 {{}}")
        rows = [
            ("p", small, 0.15, pin, pgate, "VDDA", "VDDA", "plate pmos off at once"),
            ("n", small, 0.15, pin, pgate, "VSS", "VSS", "plate pmos on"),
            ("p", small, 0.15, pin, pull, "VDDA", "VDDA", "switch at the supply end"),
            ("p", 0.42, limiter, "VSS", ngate, pull, "VDDA", "limiter, slow release"),
            ("p", small, 0.15, "FASTB", ngate, pull, "VDDA", "bypass in a conversion"),
            ("n", small, 0.15, pin, ngate, "VSS", "VSS", "plate nmos off at once"),
            ("p", 0.6 * units, 0.15, pgate, plate, "VDDA", "VDDA", "0.6 per unit, settles in 3.4 ns at ss against 10 ns to firing"),
            ("n", 0.51 * units, 0.15, ngate, plate, "VSS", "VSS", "0.51 per unit, scaled with the PMOS, a lowered group settles as fast"),
        ]
        for row, (kind, width, length, gate, drain, source, body, note) in enumerate(rows):
            number += 1
            lines += device(kind, f"M{number}", x, 100 + 200 * row, length, width, gate, drain, source, body, note)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
