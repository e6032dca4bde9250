# --------------------------------------------------------------------------------------
# typeout.py                 Device and header text for typed-out schematics
# --------------------------------------------------------------------------------------
JUNCTIONS = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""


# ---- title and ports ------------------------------------------------------------------
def header(title, ports):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{title}}} -200 -260 0 0 0.5 0.5 {{}}"]
    for number, port in enumerate(ports, 1):
        lines.append(f"C {{iopin.sym}} -160 {-220 + 20 * number} 0 0 {{name=p{number} lab={port}}}")
    return lines


# ---- one MOS device with a label on each pin ------------------------------------------
def device(x, y, name, model, width, length, drain, gate, source, bulk, note=None):
    # xschem's PMOS symbol has its source on top, the NMOS symbol its drain
    top, bottom = (source, drain) if model.startswith("pfet") else (drain, source)
    top_pin, bottom_pin = ("S", "D") if model.startswith("pfet") else ("D", "S")
    lines = [
        f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}",
        f"L={length}", f"W={width}", "nf=1", "mult=1", JUNCTIONS,
        f"model={model}", "spiceprefix=X", "}",
        f"N {x + 20} {y - 30} {x + 20} {y - 60} {{lab={top}}}",
        f"C {{lab_pin.sym}} {x + 20} {y - 60} 1 0 {{name=l{name}_{top_pin} sig_type=std_logic lab={top}}}",
        f"N {x - 20} {y} {x - 60} {y} {{lab={gate}}}",
        f"C {{lab_pin.sym}} {x - 60} {y} 0 0 {{name=l{name}_G sig_type=std_logic lab={gate}}}",
        f"N {x + 20} {y + 30} {x + 20} {y + 60} {{lab={bottom}}}",
        f"C {{lab_pin.sym}} {x + 20} {y + 60} 3 0 {{name=l{name}_{bottom_pin} sig_type=std_logic lab={bottom}}}",
        f"N {x + 20} {y} {x + 60} {y} {{lab={bulk}}}",
        f"C {{lab_pin.sym}} {x + 60} {y} 0 1 {{name=l{name}_B sig_type=std_logic lab={bulk}}}",
    ]
    if note:
        lines.append(f"T {{{note}}} {x + 60} {y + 45} 0 0 0.2 0.2 {{}}")
    return lines
