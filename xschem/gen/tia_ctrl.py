import sys
from sch import Schematic

sch = Schematic()

# ports
ports = [("iopin", "VDDA"), ("iopin", "VSSA"), ("iopin", "VDDL"), ("ipin", "ana_en"),
         ("ipin", "fb_rst"), ("ipin", "rng_hi"), ("ipin", "hold")]
ports += [("opin", net) for net in
          ["pd", "en_l", "pd_l", "rst_l", "hold_l", "hi", "hi_b", "lo", "lo_b", "force_lo", "force_lo_b"]]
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
sch.text(-200, -1300, "VDDL PMOS use L=0.35 because L=0.15 leaks 30 nA/um at 1.95 V and 70 C")
for k, (name, source, drain) in enumerate([
        ("pd_l", "ana_en", "pd_l"), ("en_l", "pd_l", "en_l"), ("rst_l_b", "fb_rst", "rst_l_b"),
        ("rst_l", "rst_l_b", "rst_l"), ("hi_b", "rng_hi", "hi_b"), ("hi", "hi_b", "hi"),
        ("lo", "rng_hi", "lo"), ("lo_b", "lo", "lo_b"), ("force_lo_b", "force_lo", "force_lo_b"),
        ("hold_l_b", "hold", "hold_l_b"), ("hold_l", "hold_l_b", "hold_l")]):
    inverter(-100 + 600 * k, -1100, name, "VDDL", source, drain, logic_p, logic_n,
             "L=0.35 for leakage, 35 uA/um at ss", "minimum, 50 fF in 3 ns")

sch.text(-200, -1270, "hold_l drives the OTA output clamp from VDDL, because from VDDA OUT sat 60 mV below VSSA at slow_cold, 1 uA")

# low-range force switch: closed in the low range and in every reset
sch.text(-200, -920, "force_lo = not(rng_hi and not fb_rst), so reset puts the low-range network in parallel")
for k, source in enumerate(["rng_hi", "rst_l_b"]):
    sch.mos(-100 + 600 * k, -850, f"Mp_force_lo{k + 1}", "pfet_01v8",
            {"S": "VDDL", "G": source, "D": "force_lo", "B": "VDDL"}, 2, 0.35,
            note="NAND pull-up, L=0.35 for leakage" if k == 0 else None)
sch.mos(1100, -850, "Mn_force_lo1", "nfet_01v8", {"D": "force_lo", "G": "rng_hi", "S": "nand_mid", "B": "VSSA"},
        2, 0.15, note="series pair, twice the inverter width")
sch.mos(1700, -850, "Mn_force_lo2", "nfet_01v8", {"D": "nand_mid", "G": "rst_l_b", "S": "VSSA", "B": "VSSA"},
        2, 0.15)

# VDDA driver
sch.text(-200, -720, "The VDDA inverter takes a VDDL-level input, so its lvt PMOS is off with the gate at VDDL.")
inverter(-100, -650, "pd", "VDDA", "ana_en", "pd", ("pfet_01v8_lvt", 2, 0.35), ("nfet_01v8", 1, 0.15),
         "lvt, 2.5 uA at 0.55 V, ss, 0 C", "gate swings to VDDL, minimum")

# estimated wire loads
for k, net in enumerate(["pd_l", "rst_l_b", "hi_b", "lo", "force_lo", "hold_l_b"]):
    sch.wire_load(-100 + 100 * k, -450, net, "2f")

sch.write(sys.argv[1])
