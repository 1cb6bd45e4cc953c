import sys
from sch import Schematic

sch = Schematic()

# ports
ports = [("iopin", "VDDA"), ("iopin", "VSSA"), ("iopin", "VDDL"), ("ipin", "ana_en"),
         ("ipin", "fb_rst"), ("ipin", "rng_hi")]
ports += [("opin", net) for net in
          ["pd", "pd_b", "rst", "rst_b", "en_l", "pd_l", "hi", "hi_b", "lo", "lo_b", "rst_l"]]
for i, (kind, net) in enumerate(ports):
    sch.port(kind, -400, -1200 + 40 * i, net)


def inverter(x, y, name, rail, source, drain, pfet, nfet, note, nfet_note):
    pmodel, pw, pl = pfet
    nmodel, nw, nl = nfet
    sch.mos(x, y, f"Mp_{name}", pmodel, {"S": rail, "G": source, "D": drain, "B": rail}, pw, pl,
            note=note)
    sch.mos(x, y + 100, f"Mn_{name}", nmodel, {"D": drain, "G": source, "S": "VSSA", "B": "VSSA"},
            nw, nl, note=nfet_note)


# VDDL drivers
logic_p = ("pfet_01v8", 2, 0.35)
logic_n = ("nfet_01v8", 1, 0.15)
sch.text(-200, -1330, "VDDL and VDDA PMOS sit in separate n-wells")
sch.text(-200, -1300, "VDDL inverter PMOS use L=0.35 because L=0.15 leaks 30 nA/um at 1.95 V and 70 C")
for k, (name, source, drain) in enumerate([
        ("pd_l", "ana_en", "pd_l"), ("en_l", "pd_l", "en_l"), ("rst_l_b", "fb_rst", "rst_l_b"),
        ("rst_l", "rst_l_b", "rst_l"), ("hi_b", "rng_hi", "hi_b"), ("hi", "hi_b", "hi"),
        ("lo", "rng_hi", "lo"), ("lo_b", "lo", "lo_b")]):
    inverter(-100 + 600 * k, -1100, name, "VDDL", source, drain, logic_p, logic_n,
             "L=0.35 for leakage, 35 uA/um at ss", "minimum, 50 fF in 3 ns")

# VDDA drivers
sch.text(-200, -850, "VDDA inverters take only VDDL-level inputs, so every lvt PMOS that is off has its gate at VDDL.")
sch.text(-200, -820, "pd_b and rst are therefore driven from pd_l and rst_l_b rather than from pd and rst_b.")
analog_n = ("nfet_01v8", 1, 0.15)
for k, (name, source, drain, width, note) in enumerate([
        ("pd", "ana_en", "pd", 2, "lvt, 2.5 uA at 0.55 V, ss, 0 C"),
        ("pd_b", "pd_l", "pd_b", 2, "lvt, 50 fF in 13 ns at slow_cold"),
        ("rst_b", "fb_rst", "rst_b", 2, "lvt, 115 fF in 30 ns at slow_cold"),
        ("rst", "rst_l_b", "rst", 4, "rst drives 0.2 pF of reset switch gate")]):
    inverter(-100 + 600 * k, -700, name, "VDDA", source, drain,
             ("pfet_01v8_lvt", width, 0.35), analog_n, note, "gate swings to VDDL, minimum")

# estimated wire loads
for k, net in enumerate(["pd_l", "rst_l_b", "hi_b", "lo"]):
    sch.wire_load(-100 + 100 * k, -450, net, "2f")

sch.write(sys.argv[1])
