# Types out benches/blocks/ctrl_levels.sp: python3 benches/blocks/gen/ctrl_levels.py > benches/blocks/ctrl_levels.sp
from pathlib import Path

head = Path(__file__).with_name("ctrl_levels_head.sp").read_text()
print(head + """* levels, normalized to their own rail
meas tran va find v(vdda) at=1u
meas tran vl find v(vddl) at=1u""")

analog = ["pd"]
logic = ["en_l", "pd_l", "rst_l", "hold_l", "hi", "hi_b", "lo", "lo_b", "force_lo", "force_lo_b"]
for net in analog + logic:
    print(f"let n_{net} = v({net})/{'va' if net in analog else 'vl'}")

# nets that sit high in each state, and when the state is sampled
states = {
    "pd": ("19.9u", {"pd", "pd_l", "rst_l", "hold_l", "hi_b", "lo", "force_lo"}),
    "rst_hi": ("29.9u", {"en_l", "rst_l", "hi", "lo_b", "force_lo"}),
    "run_hi": ("39.9u", {"en_l", "hi", "lo_b", "force_lo_b"}),
    "run_lo": ("65u", {"en_l", "hi_b", "lo", "force_lo"}),
}
print("\n* distance from the ideal level: power-down, reset and run in the high range, run in the low range")
names = []
for state, (time, high) in states.items():
    for net in analog + logic:
        ideal = "1" if net in high else "0"
        print(f"let e_{net}_{state} = abs(n_{net} - {ideal})")
        print(f"meas tran lv_{net}_{state} find e_{net}_{state} at={time}")
        names.append(f"$&lv_{net}_{state}")
print("compose level_errors values " + " ".join(names))
print("let level_err_pct = 100*vecmax(level_errors)")
print('echo "level_err_pct = $&level_err_pct"')

print("""
* force_lo must not dip while RANGE changes in reset or while the low range releases
meas tran force_lo_min1 min n_force_lo from=1u to=29.9u
meas tran force_lo_min2 min n_force_lo from=40.5u to=69.9u
compose force_lo_lows values $&force_lo_min1 $&force_lo_min2
let force_lo_dip_pct = 100*(1 - vecmin(force_lo_lows))
echo "force_lo_dip_pct = $&force_lo_dip_pct"
""")

print("* 10-90% edges after each sequencer edge")
edges = [("pd", 20, "fall"), ("pd", 70, "rise"),
         ("en_l", 20, "rise"), ("en_l", 70, "fall"), ("pd_l", 20, "fall"), ("pd_l", 70, "rise"),
         ("rst_l", 30, "fall"), ("rst_l", 40, "rise"), ("hold_l", 26, "fall"), ("hold_l", 70, "rise"),
         ("hi", 25, "rise"), ("hi", 50, "fall"), ("hi_b", 25, "fall"), ("hi_b", 50, "rise"),
         ("lo", 25, "fall"), ("lo", 50, "rise"), ("lo_b", 25, "rise"), ("lo_b", 50, "fall"),
         ("force_lo", 30, "fall"), ("force_lo", 40, "rise"),
         ("force_lo_b", 30, "rise"), ("force_lo_b", 40, "fall")]
for net, time, way in edges:
    start, stop = (0.1, 0.9) if way == "rise" else (0.9, 0.1)
    print(f"meas tran t_{net}_{way} trig n_{net} val={start} {way}=1 td={time}u "
          f"targ n_{net} val={stop} {way}=1 td={time}u")
for group, nets in (("vdda", analog), ("vddl", logic)):
    chosen = [f"$&t_{net}_{way}" for net, time, way in edges if net in nets]
    print(f"compose edges_{group} values " + " ".join(chosen))
    print(f"let t_edge_{group}_ns = 1e9*vecmax(edges_{group})")
    print(f'echo "t_edge_{group}_ns = $&t_edge_{group}_ns"')
for net, time, way in edges:
    print(f"let t_{net}_{way}_ns = 1e9*t_{net}_{way}")
    print(f'echo "t_{net}_{way}_ns = $&t_{net}_{way}_ns"')
print(".endc\n.end")
