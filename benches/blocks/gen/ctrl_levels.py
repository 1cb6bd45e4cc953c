print(open(__file__.replace("ctrl_levels.py", "ctrl_levels_head.sp")).read() + """* levels, normalized to their own rail
meas tran va find v(vdda) at=1u
meas tran vl find v(vddl) at=1u""")
analog = ["pd", "pd_b", "rst", "rst_b"]
logic = ["en_l", "pd_l", "hi", "hi_b", "lo", "lo_b"]
for net in analog + logic:
    print(f"let n_{net} = v({net})/{'va' if net in analog else 'vl'}")
print("\n* distance from the ideal level, power-down at 19.9 us, enabled in the high range at 45 us")
high = {"pd": {"pd", "rst", "pd_l", "hi_b", "lo"}, "on": {"pd_b", "rst_b", "en_l", "hi", "lo_b"}}
names = []
for tag, t in (("pd", "19.9u"), ("on", "45u")):
    for net in analog + logic:
        ideal = "1" if net in high[tag] else "0"
        print(f"let e_{net}_{tag} = abs(n_{net} - {ideal})")
        print(f"meas tran lv_{net}_{tag} find e_{net}_{tag} at={t}")
        names.append(f"$&lv_{net}_{tag}")
print("compose level_errors values " + " ".join(names))
print("let level_err_pct = 100*vecmax(level_errors)")
print('echo "level_err_pct = $&level_err_pct"')
print("\n* 10-90% edges after each sequencer edge")
edges = [("pd", 20, "fall"), ("pd", 70, "rise"), ("pd_b", 20, "rise"), ("pd_b", 70, "fall"),
         ("rst", 30, "fall"), ("rst", 60, "rise"), ("rst_b", 30, "rise"), ("rst_b", 60, "fall"),
         ("en_l", 20, "rise"), ("en_l", 70, "fall"), ("pd_l", 20, "fall"), ("pd_l", 70, "rise"),
         ("hi", 40, "rise"), ("hi", 50, "fall"), ("hi_b", 40, "fall"), ("hi_b", 50, "rise"),
         ("lo", 40, "fall"), ("lo", 50, "rise"), ("lo_b", 40, "rise"), ("lo_b", 50, "fall")]
for net, t, way in edges:
    start, stop = (0.1, 0.9) if way == "rise" else (0.9, 0.1)
    print(f"meas tran t_{net}_{way} trig n_{net} val={start} {way}=1 td={t}u targ n_{net} val={stop} {way}=1 td={t}u")
for group, nets in (("vdda", analog), ("vddl", logic)):
    chosen = [f"$&t_{n}_{w}" for n, t, w in edges if n in nets]
    print(f"compose edges_{group} values " + " ".join(chosen))
    print(f"let t_edge_{group}_ns = 1e9*vecmax(edges_{group})")
    print(f'echo "t_edge_{group}_ns = $&t_edge_{group}_ns"')
for net, t, way in edges:
    print(f"let t_{net}_{way}_ns = 1e9*t_{net}_{way}")
    print(f'echo "t_{net}_{way}_ns = $&t_{net}_{way}_ns"')
print(".endc\n.end")
