import sys
from sch import Schematic

UNIT_W, UNIT_L = 1.41, 216
sch = Schematic()

# ports
for i, (kind, net) in enumerate([
        ("iopin", "VDDA"), ("iopin", "VSSA"), ("iopin", "IN"), ("opin", "OUT"),
        ("iopin", "ota_out"), ("ipin", "hi"), ("ipin", "hi_b"), ("ipin", "lo"),
        ("ipin", "lo_b"), ("ipin", "force_lo"), ("ipin", "force_lo_b"), ("ipin", "hold_a")]):
    sch.port(kind, -400, -1200 + 40 * i, net)

# unit resistor array: 20 units for Rf_hi, 2 for Rf_lo, a dummy at each end
sch.text(-200, -1300, "Rf array of 50 kOhm units (W=1.41 L=216), 20 in series for 1 MOhm and 2 for 100 kOhm")
sch.text(-200, -1270, "draw order D H H H H H H H H H H L L H H H H H H H H H H D for a common centroid")
sch.res(-200, -1100, "Rdum1", {"P": "VSSA", "M": "VSSA", "B": "VSSA"}, UNIT_W, UNIT_L)
hi_nets = ["IN"] + [f"rh{k}" for k in range(1, 20)] + ["FH"]
for k in range(20):
    sch.res(-100 + 100 * k, -1100, f"Rhi{k + 1}",
            {"P": hi_nets[k], "M": hi_nets[k + 1], "B": "VSSA"}, UNIT_W, UNIT_L)
lo_nets = ["IN", "rl1", "FL"]
for k in range(2):
    sch.res(1900 + 100 * k, -1100, f"Rlo{k + 1}",
            {"P": lo_nets[k], "M": lo_nets[k + 1], "B": "VSSA"}, UNIT_W, UNIT_L)
sch.res(2100, -1100, "Rdum2", {"P": "VSSA", "M": "VSSA", "B": "VSSA"}, UNIT_W, UNIT_L)

# feedback capacitors, top plate on IN
sch.text(-200, -930, "2 pF units (31.5 x 31.5) with the top plate (c0) on IN and the bottom plate on the driven force node")
for k in range(2):
    sch.mim(-100 + 100 * k, -850, f"Chi{k + 1}", {"c0": "IN", "c1": "FH"}, 31.5, 31.5,
            note="Cf_hi 4 pF for 40 kHz" if k == 0 else None)
for k in range(10):
    sch.mim(300 + 100 * k, -850, f"Clo{k + 1}", {"c0": "IN", "c1": "FL"}, 31.5, 31.5,
            note="Cf_lo 20 pF puts the feedback zero (80 kHz) below the loop crossing" if k == 0 else None)

# range switches: force (inside the loop) and sense (Kelvin, carries only sampling charge)
sch.text(-200, -700, "Range TG PMOS wells are on VDDA because every p+ diffusion stays between VSSA and VDDA")
sch.mos(-300, -600, "Mfh_n", "nfet_01v8_lvt", {"D": "ota_out", "G": "hi", "S": "FH", "B": "VSSA"},
        8, 0.15, note="force hi, 0.3 uA max awake; in sleep it takes the high range's share at VDDA")
sch.mos(300, -600, "Mfh_p", "pfet_01v8_lvt", {"S": "ota_out", "G": "hi_b", "D": "FH", "B": "VDDA"},
        1, 0.35, note="minimum, conducts at fast corners only")
sch.mos(1200, -600, "Mfl_n", "nfet_01v8_lvt", {"D": "ota_out", "G": "force_lo", "S": "FL", "B": "VSSA"},
        48, 0.15, note="force lo, also carries the photocurrent in sleep with its gate at VDDA")
sch.mos(1800, -600, "Mfl_p", "pfet_01v8_lvt", {"S": "ota_out", "G": "force_lo_b", "D": "FL", "B": "VDDA"},
        2, 0.35, note="half the NMOS width, fast corners only")
sch.mos(2700, -600, "Msh_n", "nfet_01v8_lvt", {"D": "FH", "G": "hi", "S": "OUT", "B": "VSSA"},
        1, 0.15, note="sense hi, 2 pF sampling charge only")
sch.mos(3300, -600, "Msh_p", "pfet_01v8_lvt", {"S": "FH", "G": "hi_b", "D": "OUT", "B": "VDDA"},
        1, 0.35, note="minimum")
sch.mos(4200, -600, "Msl_n", "nfet_01v8_lvt", {"D": "FL", "G": "lo", "S": "OUT", "B": "VSSA"},
        1, 0.15, note="sense lo, same as sense hi")
sch.mos(4800, -600, "Msl_p", "pfet_01v8_lvt", {"S": "FL", "G": "lo_b", "D": "OUT", "B": "VDDA"},
        1, 0.35, note="minimum")

# output clamp in sleep
sch.text(-200, -500, "In sleep the photocurrent flows from VSSA through this clamp and the force switches, all with")
sch.text(-200, -470, "their gates at VDDA, so no node below VSSA meets a gate at VDDL")
sch.mos(5400, -600, "Mhold", "nfet_01v8_lvt", {"D": "ota_out", "G": "hold_a", "S": "VSSA", "B": "VSSA"},
        96, 0.15, note="OUT within 10 mV of VSSA at 1 uA in either range, slow_cold")

# reset
sch.text(-200, -430, "No reset switch of its own: in reset force_lo closes too, so the reset loop is the low-range loop")
sch.text(-200, -400, "in parallel with the high-range one, and Cf_hi discharges through Rf_lo.")

# estimated wire loads
sch.wire_load(1800, -300, "IN", "25f")
sch.wire_load(1900, -300, "FH", "10f")
sch.wire_load(2000, -300, "FL", "10f")
sch.wire_load(2100, -300, "ota_out", "10f")
sch.wire_load(2200, -300, "OUT", "5f")

sch.write(sys.argv[1])
