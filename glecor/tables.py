"""Device tables for sizing: gm/ID, current density and fT of the kit's 1.8 V and native FETs, and inverter delay.

Run as `python -m glecor.tables [folder]`. The tables are taken at tt, 27 C, with VDS at half of 1.8 V.
"""

import csv
import math
import sys
from pathlib import Path

from glecor import spice

CORE_LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
WIDTH_UM = 5.0
VDS = 0.9

# kind and lengths; the native device's model bins stop at 0.9 um for fingers under 10 um
DEVICES = {
    "nfet_01v8": ("n", CORE_LENGTHS_UM),
    "pfet_01v8": ("p", CORE_LENGTHS_UM),
    "nfet_01v8_lvt": ("n", (0.15, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0)),
    "pfet_01v8_lvt": ("p", (0.35, 0.5, 0.8, 1.0, 1.5, 2.0, 4.0)),
    "nfet_03v3_nvt": ("n", (0.5, 0.6, 0.75, 0.9)),
}
COLUMNS = ("l_um", "vgs", "id_per_um", "gm_id", "ft_ghz", "gds_id", "vdsat")

# inverter of 1 um NMOS and 2 um PMOS, driving this many copies of itself
FANOUTS = (1, 2, 4, 8, 16)
INVERTER_CORNERS = ("tt", "ss_hot")
INVERTER_COLUMNS = ("corner", "fanout", "tphl_ps", "tplh_ps", "tf_ps", "tr_ps", "cin_ff")


def sweep_deck(device, length):
    kind = DEVICES[device][0]
    model = f"sky130_fd_pr__{device}"
    internal = f"@m.xm1.m{model}"
    if kind == "n":
        bias = f"vd d 0 {VDS}\nvg g 0 0\nvs s 0 0\nvb b 0 0\nxm1 d g s b {model} w={WIDTH_UM} l={length} nf=1 " \
               f"ad={WIDTH_UM * 0.29:.4f} as={WIDTH_UM * 0.29:.4f} pd={2 * (WIDTH_UM + 0.29):.4f} ps={2 * (WIDTH_UM + 0.29):.4f}"
    else:
        bias = f"vs s 0 1.8\nvb b 0 1.8\nvd d 0 {1.8 - VDS}\nvg g 0 1.8\nxm1 d g s b {model} w={WIDTH_UM} l={length} nf=1 " \
               f"ad={WIDTH_UM * 0.29:.4f} as={WIDTH_UM * 0.29:.4f} pd={2 * (WIDTH_UM + 0.29):.4f} ps={2 * (WIDTH_UM + 0.29):.4f}"
    sweep = "dc vg -0.4 1.8 0.01" if kind == "n" else "dc vg 1.8 0 -0.01"
    return f"""* {device} sweep, l = {length}
{spice.models("tt")}{bias}
.control
save {internal}[id] {internal}[gm] {internal}[gds] {internal}[cgg] {internal}[vdsat]
{sweep}
wrdata sweep.txt {internal}[id] {internal}[gm] {internal}[gds] {internal}[cgg] {internal}[vdsat]
.endc
.end
"""


def read_columns(path, count):
    """wrdata writes a sweep value before each vector; keep the sweep once and every vector."""
    rows = spice.read_wrdata(path, 2 * count)
    return rows[:, 0], rows[:, 1::2]


def device_table(device, folder):
    kind, lengths = DEVICES[device]
    rows = []
    for length in lengths:
        work = Path(folder) / f"{device}_l{length}"
        spice.run(sweep_deck(device, length), work, "sweep")
        vg, columns = read_columns(work / "sweep.txt", 5)
        drain, gm, gds, cgg, vdsat = columns.T
        vgs = vg if kind == "n" else 1.8 - vg
        for index in range(len(vgs)):
            current = abs(drain[index])
            if current < 1e-9 * WIDTH_UM:
                continue
            rows.append((length, round(float(vgs[index]), 4), current / WIDTH_UM, abs(gm[index]) / current,
                         abs(gm[index]) / (2 * math.pi * abs(cgg[index])) / 1e9, abs(gds[index]) / current, abs(vdsat[index])))
    return rows


def inverter_deck(fanout, corner):
    inverter = ("xn{0} {2} {1} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
                "xp{0} {2} {1} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n")
    loads = "".join(inverter.format(f"l{n}", "out", f"dead{n}") for n in range(fanout))
    vdd = spice.CORNERS[corner][2]
    return f"""* inverter, fanout {fanout}, {corner}
{spice.models(corner)}vdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} 100p 20p 20p 1n 2n)
vgate mid gate 0
{inverter.format("shape", "in", "mid")}{inverter.format("dut", "gate", "out")}{loads}
.control
tran 1p 2.5n
meas tran tphl trig v(mid) val={vdd / 2:g} rise=1 targ v(out) val={vdd / 2:g} fall=1
meas tran tplh trig v(mid) val={vdd / 2:g} fall=1 targ v(out) val={vdd / 2:g} rise=1
meas tran tf trig v(out) val={0.8 * vdd:g} fall=1 targ v(out) val={0.2 * vdd:g} fall=1
meas tran tr trig v(out) val={0.2 * vdd:g} rise=1 targ v(out) val={0.8 * vdd:g} rise=1
meas tran charge integ i(vgate) from=50p to=1n
let cin = abs(charge) / {vdd:g}
echo "tphl = $&tphl"
echo "tplh = $&tplh"
echo "tf = $&tf"
echo "tr = $&tr"
echo "cin = $&cin"
.endc
.end
"""


def inverter_table(folder):
    """Delay and 20 to 80 % edges of the unit inverter against fanout, and its input capacitance, at the
    typical corner and at the slow hot one, where the template's edges are slowest."""
    rows = []
    for corner in INVERTER_CORNERS:
        for fanout in FANOUTS:
            log = spice.run(inverter_deck(fanout, corner), Path(folder) / f"inverter_{corner}_fo{fanout}", "delay")
            found = spice.figures(log, ("tphl", "tplh", "tf", "tr", "cin"))
            rows.append((corner, fanout, found["tphl"] * 1e12, found["tplh"] * 1e12, found["tf"] * 1e12,
                         found["tr"] * 1e12, found["cin"] * 1e15))
    return rows


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(header)
        for row in rows:
            out.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def main(folder="build/tables"):
    folder = Path(folder)
    for device in DEVICES:
        write(folder / f"{device}.csv", COLUMNS, device_table(device, folder / "runs"))
    write(folder / "inverter.csv", INVERTER_COLUMNS, inverter_table(folder / "runs"))
    print(f"tables written to {folder}")


if __name__ == "__main__":
    main(*sys.argv[1:])
