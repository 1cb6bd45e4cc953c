# usage: python3 xschem/gen/ota_bias.py xschem
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ota_bias_devices as devices  # noqa: E402
from sch import Schematic  # noqa: E402

SCRIPT = "xschem/gen/ota_bias.py from xschem/gen/ota_bias_devices.py"
COLUMNS = 6


def emit(pins, items, path):
    sch = Schematic()
    for k, (kind, net) in enumerate(pins):
        sch.port(kind, -200, -400 + 40 * k, net)

    # devices six to a row, each group under its heading
    y, column = -600, 0
    for item in items:
        if item[0] == "T":
            y += 260 if column else 60
            column = 0
            sch.text(0, y, item[1])
            y += 140
            continue
        if column == COLUMNS:
            column = 0
            y += 260
        x = 60 + column * 420
        if item[0] == "M":
            _, name, model, drain, gate, source, body, width, length, fingers, note = item
            sch.mos(x, y, name, model, {"D": drain, "G": gate, "S": source, "B": body},
                    width, length, nf=fingers, note=note or None)
        elif item[0] == "C":
            _, name, top, bottom, width, length, note = item
            sch.mim(x, y, name, {"c0": top, "c1": bottom}, width, length, note=note or None)
        elif item[0] == "W":
            _, name, net, value = item
            sch.wire_load(x, y, net, value)
        column += 1
    sch.write(path, SCRIPT)


emit(devices.OTA_PINS, devices.OTA, sys.argv[1] + "/tia_ota.sch")
emit(devices.BIAS_PINS, devices.BIAS, sys.argv[1] + "/tia_bias.sch")
