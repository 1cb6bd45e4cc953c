# Types out benches/blocks/ctrl_levels.sp: python3 benches/blocks/gen/ctrl_levels.py > benches/blocks/ctrl_levels.sp
from pathlib import Path

head = Path(__file__).with_name("ctrl_levels_head.sp").read_text()
print(head + """* levels, normalized to their own rail
meas tran va find v(vdda) at=1u
meas tran vl find v(vddl) at=1u""")

analog = ["pd", "hold_a"]
logic = ["en_l", "pd_l", "rst_l", "hold_l", "hi", "hi_b", "lo", "lo_b", "force_lo", "force_lo_b"]
for net in analog + logic:
    print(f"let n_{net} = v({net})/{'va' if net in analog else 'vl'}")

# The range lines swing to rail vn (VDDA while hold is high, VDDL after) or vp (VDDA while
# fb_rst is high), so each state names the rail of every net that sits high, and when the
# state is sampled.
states = {
    "pd": ("19.9u", {"pd": "va", "pd_l": "vl", "rst_l": "vl", "hold_l": "vl", "hi_b": "va", "lo": "va",
                     "force_lo": "va", "hold_a": "va"}),
    "rst_hi": ("29.9u", {"en_l": "vl", "rst_l": "vl", "hi": "vl", "lo_b": "va", "force_lo": "vl"}),
    "run_hi": ("39.9u", {"en_l": "vl", "hi": "vl", "lo_b": "vl", "force_lo_b": "vl"}),
    "run_lo": ("65u", {"en_l": "vl", "hi_b": "vl", "lo": "vl", "force_lo": "vl"}),
}
print("\n* distance from the ideal level: power-down, reset and run in the high range, run in the low range")
names = []
for state, (time, high) in states.items():
    for net in analog + logic:
        if net in high:
            print(f"let e_{net}_{state} = abs(v({net})/{high[net]} - 1)")
        else:
            print(f"let e_{net}_{state} = abs(n_{net})")
        print(f"meas tran lv_{net}_{state} find e_{net}_{state} at={time}")
        names.append(f"$&lv_{net}_{state}")
print("compose level_errors values " + " ".join(names))
print("let level_err_pct = 100*vecmax(level_errors)")
print('echo "level_err_pct = $&level_err_pct"')

print("""
* force_lo must not dip below its rail vn while RANGE changes in reset or while the low range releases
let r_force_lo = v(force_lo)/v(xctrl.vn)
* vn itself rises from VDDA to VDDL when hold falls at 26 us, which the ratio skips
meas tran force_lo_min1 min r_force_lo from=1u to=25.9u
meas tran force_lo_min2 min r_force_lo from=27u to=29.9u
meas tran force_lo_min3 min r_force_lo from=40.5u to=69.9u
compose force_lo_lows values $&force_lo_min1 $&force_lo_min2 $&force_lo_min3
let force_lo_dip_pct = 100*(1 - vecmin(force_lo_lows))
echo "force_lo_dip_pct = $&force_lo_dip_pct"
""")

print("* 10-90% edges after each sequencer edge")
edges = [("pd", 20, "fall", "va"), ("pd", 70, "rise", "va"),
         ("en_l", 20, "rise", "vl"), ("en_l", 70, "fall", "vl"), ("pd_l", 20, "fall", "vl"), ("pd_l", 70, "rise", "vl"),
         ("rst_l", 30, "fall", "vl"), ("rst_l", 40, "rise", "vl"), ("hold_l", 26, "fall", "vl"), ("hold_l", 70, "rise", "vl"),
         ("hold_a", 26, "fall", "va"), ("hold_a", 70, "rise", "va"),
         ("hi", 25, "rise", "va"), ("hi", 50, "fall", "vl"), ("hi_b", 25, "fall", "va"), ("hi_b", 50, "rise", "va"),
         ("lo", 25, "fall", "va"), ("lo", 50, "rise", "vl"), ("lo_b", 25, "rise", "va"), ("lo_b", 50, "fall", "va"),
         ("force_lo", 30, "fall", "vl"), ("force_lo", 40, "rise", "vl"),
         ("force_lo_b", 30, "rise", "vl"), ("force_lo_b", 40, "fall", "vl")]
for net, time, way, rail in edges:
    start, stop = (0.1, 0.9) if way == "rise" else (0.9, 0.1)
    print(f"let m_{net}_{time} = v({net})/{rail}")
    print(f"meas tran t_{net}_{way} trig m_{net}_{time} val={start} {way}=1 td={time}u "
          f"targ m_{net}_{time} val={stop} {way}=1 td={time}u")
for group, nets in (("vdda", analog), ("vddl", logic)):
    chosen = [f"$&t_{net}_{way}" for net, time, way, rail in edges if net in nets]
    print(f"compose edges_{group} values " + " ".join(chosen))
    print(f"let t_edge_{group}_ns = 1e9*vecmax(edges_{group})")
    print(f'echo "t_edge_{group}_ns = $&t_edge_{group}_ns"')
for net, time, way, rail in edges:
    print(f"let t_{net}_{way}_ns = 1e9*t_{net}_{way}")
    print(f'echo "t_{net}_{way}_ns = $&t_{net}_{way}_ns"')
print(".endc\n.end")
