import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import ota_bias_devices as devs

PINOFF = {
    'n': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'p': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)},
    'c': {'a': (0, -30), 'b': (0, 30)},
}
MOS_TEMPLATE = '''L={L}
W={W}
nf={nf}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
'''

def emit(pins, items, path):
    out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    labn = [0]
    def lab(x, y, net, flip=0):
        labn[0] += 1
        out.append(f'C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{labn[0]} sig_type=std_logic lab={net}}}')
    # ports in subcircuit order
    for k, (kind, name) in enumerate(pins):
        out.append(f'C {{devices/{kind}.sym}} -200 {-400 + 40*k} 0 0 {{name=p{k+1} lab={name}}}')
    x0, y = 0, -600
    col = 0
    for it in items:
        if it[0] == 'T':
            y += 260 if col else 60
            col = 0
            out.append(f'T {{{it[1]}}} {x0} {y} 0 0 0.4 0.4 {{}}')
            y += 140
            continue
        if col == 6:
            col = 0
            y += 260
        x = x0 + 60 + col * 420
        if it[0] == 'M':
            _, name, model, D, G, S, B, W, L, nf, note = it
            kind = 'n' if model.startswith('n') else 'p'
            attrs = f'name={name}\n' + MOS_TEMPLATE.format(L=L, W=W, nf=nf, model=model)
            out.append(f'C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{attrs}}}')
            nets = {'D': D, 'G': G, 'S': S, 'B': B}
            for pin, (dx, dy) in PINOFF[kind].items():
                lab(x + dx, y + dy, nets[pin], 0 if pin == 'G' else 1)
            if note:
                out.append(f'T {{{note}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}')
        elif it[0] == 'C':
            _, name, a, b, W, L, note = it
            out.append(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={W} L={L} MF=1 spiceprefix=X}}')
            lab(x, y - 30, a, 1); lab(x, y + 30, b, 1)
            if note:
                out.append(f'T {{{note}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}')
        elif it[0] == 'W':
            _, name, net, val = it
            out.append(f'C {{devices/capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={val}\nfootprint=1206\ndevice="ceramic capacitor"}}')
            lab(x, y - 30, net, 1); lab(x, y + 30, 'VSSA', 1)
        col += 1
    out.append('T {typed out by xschem/gen/ota_bias.py from xschem/gen/ota_bias_devices.py, so edit those and run it again} -200 -700 0 0 0.3 0.3 {}')
    open(path, 'w').write('\n'.join(out) + '\n')

# usage: python3 xschem/gen/ota_bias.py xschem
emit(devs.OTA_PINS, devs.OTA, sys.argv[1] + '/tia_ota.sch')
emit(devs.BIAS_PINS, devs.BIAS, sys.argv[1] + '/tia_bias.sch')
