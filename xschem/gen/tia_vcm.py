import sys
from sch import Schematic

UNIT_W, UNIT_L = 1.41, 216
sch = Schematic()

# ports
for i, (kind, net) in enumerate([
        ("iopin", "VDDA"), ("iopin", "VSSA"), ("opin", "vcm"), ("ipin", "pd"),
        ("ipin", "en_l")]):
    sch.port(kind, -400, -1200 + 40 * i, net)

# supply switch
sch.mos(-100, -1100, "Msw", "nfet_01v8", {"D": "VDDA", "G": "en_l", "S": "top", "B": "VSSA"},
        2, 0.15, note="gate at VDDL, pA off leakage")

# divider: 16 units above vcm, 8 below
sch.text(-200, -960, "16 units of 50 kOhm (W=1.41 L=216) over 8 give VDDA/3 at 0.5 uA and 267k Thevenin")
top_nets = ["top"] + [f"rt{k}" for k in range(1, 16)] + ["vcm"]
for k in range(16):
    sch.res(-100 + 100 * k, -850, f"Rtop{k + 1}",
            {"P": top_nets[k], "M": top_nets[k + 1], "B": "VSSA"}, UNIT_W, UNIT_L)
bottom_nets = ["vcm"] + [f"rb{k}" for k in range(1, 8)] + ["VSSA"]
for k in range(8):
    sch.res(-100 + 100 * k, -650, f"Rbot{k + 1}",
            {"P": bottom_nets[k], "M": bottom_nets[k + 1], "B": "VSSA"}, UNIT_W, UNIT_L)

# decoupling and clamp
sch.text(-200, -520, "Kept at 4 pF because with 3 pF of OTA bulk load vcm takes 13 us to settle to 0.5% at slow_cold")
for k in range(2):
    sch.mim(-100 + 100 * k, -400, f"Cdec{k + 1}", {"c0": "vcm", "c1": "VSSA"}, 31.5, 31.5)
sch.mos(300, -400, "Mclamp", "nfet_01v8_lvt", {"D": "vcm", "G": "pd", "S": "VSSA", "B": "VSSA"},
        1, 0.5, note="holds vcm at VSSA, pA off leakage")

# estimated wire loads
sch.wire_load(600, -400, "vcm", "20f")
sch.wire_load(700, -400, "top", "5f")

sch.write(sys.argv[1])
