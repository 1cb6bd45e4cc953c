"""Types out xschem leaf schematics with a label pin on every device pin."""

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}

MOS_TEMPLATE = (
    'W={W}\nL={L}\nnf={nf}\nmult=1\n'
    'ad="\'int((nf+1)/2) * W/nf * 0.29\'"\n'
    'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
    'as="\'int((nf+2)/2) * W/nf * 0.29\'"\n'
    'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
    'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\n'
    'sa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n'
)


class Schematic:
    def __init__(self):
        self.lines = []
        self.label_count = 0

    def label(self, x, y, net, right=False):
        self.label_count += 1
        flip = 1 if right else 0
        self.lines.append(
            f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
            f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def port(self, kind, x, y, net):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p_{net} lab={net}}}")

    def mos(self, x, y, name, model, pins, W, L, nf=1, note=None):
        kind = "nmos" if model.startswith("nfet") else "pmos"
        attrs = MOS_TEMPLATE.format(W=W, L=L, nf=nf, model=model)
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n{attrs}}}")
        self._pins(kind, x, y, pins)
        if note:
            self.text(x + 40, y - 50, note)

    def res(self, x, y, name, pins, W, L, note=None):
        self.lines.append(
            f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 "
            f"{{name={name}\nW={W}\nL={L}\nmodel=res_high_po\nspiceprefix=X\nmult=1}}")
        self._pins("res", x, y, pins)
        if note:
            self.text(x + 20, y - 50, note)

    def mim(self, x, y, name, pins, W, L, note=None):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
            f"{{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}")
        self._pins("mim", x, y, pins)
        if note:
            self.text(x + 20, y - 50, note)

    def wire_load(self, x, y, net, value, ground="VSSA"):
        self.lines.append(
            f"C {{devices/capa.sym}} {x} {y} 0 0 "
            f"{{name=Cw_{net} m=1 value={value} footprint=1206 device=\"ceramic capacitor\"}}")
        self._pins("capa", x, y, {"p": net, "m": ground})

    def _pins(self, kind, x, y, pins):
        for pin, net in pins.items():
            dx, dy = PINS[kind][pin]
            self.label(x + dx, y + dy, net, right=dx > 0)

    def write(self, path, script=None):
        script = script or "xschem/gen/" + path.split("/")[-1].replace(".sch", ".py")
        self.text(-400, -1500, f"typed out by {script}, so edit the script and run it again")
        with open(path, "w") as handle:
            handle.write(HEADER + "\n".join(self.lines) + "\n")
