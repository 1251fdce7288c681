"""noise_contrib post: the comparator noise of each slice by contributor.

Reads from the run folder of benches/noise_contrib.sp: noise_kK.txt (ngspice's
integrated noise summary of slice K = 0..3, one "name = value" a line, each
device's output noise in V rms), run.log (the gains ncgainK_vv it echoed) and
cells.spice (the netlists signoff simulated). Each device of an extracted
slice is put in a class by the nets it connects (CLASSES below); devices
outside the slices by their instance path (ladder, bias) or as the
bench deck's own resistors (its 50 ohm sources).
Contributions add as powers; each class is referred to the input by the
slice's gain at 1 MHz.

Prints, for the slice with the largest total: nc_slice (its k), nc_total_mv
and nc_<class>_mv for every class, largest first; and ncK_total_mv for every
slice. A device that no class takes, a missing file or gain, or classes that
do not add up to ngspice's own total fail the run: a breakdown that leaves
part of the noise out is not one.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.adcwave import MeasureError, run_dir  # noqa: E402

SLICES = (0, 1, 2, 3)
# Device-summary suffixes that are parts of a device already counted whole.
PART = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs))$|(_(1overf|thermal))$")
VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+\d.eE]+)\s*$")


def read_summary(text):
    """{name: V rms} of one noise summary; the total and each whole device."""
    vals = {}
    for line in text.splitlines():
        m = VALUE.match(line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    if "onoise_total" not in vals:
        raise MeasureError("noise summary without onoise_total")
    devs = {}
    for name, v in vals.items():
        if not name.startswith("onoise_total") or name == "onoise_total" or PART.search(name):
            continue
        # onoise_total.m.xs3.x12.msky130_fd_pr__nfet_01v8 / onoise_total_r.xs3.x9.x0.rbody
        path = re.sub(r"^onoise_total[._]", "", name)
        devs[path] = devs.get(path, 0.0) + v * v
    return vals["onoise_total"], devs


def slice_devices(cells_text):
    """{subckt name: {instance name (lower case): (model, nets)}} of the
    extracted slices in cells.spice (flat subcircuits, nets by name)."""
    subs, cur = {}, None
    for line in cells_text.splitlines():
        parts = line.split()
        if not parts or parts[0].startswith("*"):
            continue
        if parts[0].lower() == ".subckt":
            cur = parts[1].lower() if parts[1].lower().startswith("slice") else None
            if cur:
                subs[cur] = {}
        elif parts[0].lower() == ".ends":
            cur = None
        elif cur and parts[0][0] in "Xx":
            model = next((p for p in parts[1:] if p.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise MeasureError(f"cells.spice: {cur} is not extracted ({parts[0]} is a subcircuit, "
                                   "not a kit device): run on the extracted slices")
            nets = [p.lower() for p in parts[1:parts.index(model)]]
            subs[cur][parts[0].lower()] = (model, nets)
    if not subs:
        raise MeasureError("cells.spice holds no extracted slice (run on the extracted slices)")
    return subs


def classify(model, nets):
    """The class of one extracted slice device by its model and nets."""
    if model.startswith("sky130_fd_pr__res_high_po"):
        a, b = nets[0], nets[1]
        pair = {a, b}
        if any(n.startswith("xpre_s") and n != "xpre_s2t" for n in pair) and pair & {"xpre_ta", "xpre_tb"}:
            return "rs"
        if "vdd" in pair and pair & {"xpre_x", "xpre_xb"}:
            return "rx"
        if "vdd" in pair and pair & {"op", "on"}:
            return "rl"
        if pair & {"op", "on"} and pair & {"xpre_x", "xpre_xb"}:
            return "rf"
        raise MeasureError(f"unclassified resistor between {a} and {b}")
    if model.startswith("sky130_fd_pr__cap_mim"):
        return "latch_rest"
    # the extraction may write a MOS's drain and source either way round
    g, ds = nets[1], {nets[0], nets[2]}
    if g in ("inp", "inn"):
        return "input_pair"
    if g in ("rp", "rn"):
        return "ref_pair"
    if g == "vbn":
        if ds & {"xpre_ta", "xpre_tb"}:
            return "tail1"
        if "xpre_s2t" in ds:
            return "tail2"
    if g in ("xpre_x", "xpre_xb") and ds & {"op", "on"}:
        return "stage2"
    return "latch_rest"


def breakdown(devs, inst_slice, subs):
    """Noise power (V^2, at the output) by class for slice instance
    `inst_slice` (e.g. xs3), from the device summary."""
    out = {}
    for path, p in devs.items():
        # m.xs3.x12.msky130_fd_pr__nfet_01v8 (a MOS in a subcircuit),
        # r.xs3.x9.x0.rbody (a resistor's body or head in one), rp3 (a
        # resistor of the bench deck itself)
        parts = path.split(".")
        if len(parts) == 1:
            if not re.fullmatch(r"r\w+", parts[0]):
                raise MeasureError(f"{path}: not a device path")
            out["bench_sources"] = out.get("bench_sources", 0.0) + p
            continue
        if parts[0] not in ("m", "r"):
            raise MeasureError(f"{path}: not a device path")
        top = parts[1]
        if top == inst_slice:
            dev = parts[2] if len(parts) > 2 else ""
            if dev not in subs:
                raise MeasureError(f"{path}: {dev} is not in the slice's netlist")
            cls = classify(*subs[dev])
        elif top.startswith("xs"):
            cls = "other_slices"
        elif top == "xlad":
            cls = "ladder"
        elif top in ("xbias", "xmib", "xmpr"):
            cls = "bias"
        else:
            raise MeasureError(f"{path}: no class for this device")
        out[cls] = out.get(cls, 0.0) + p
    return out


def gains(log_text):
    g = {}
    for k in SLICES:
        m = re.search(rf"^ncgain{k}_vv = ([-+\d.eE]+)", log_text, re.M)
        if not m:
            raise MeasureError(f"run.log: no ncgain{k}_vv")
        g[k] = float(m.group(1))
        if not g[k] > 0:
            raise MeasureError(f"run.log: ncgain{k}_vv = {g[k]}")
    return g


def figures(folder):
    def read(name):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            raise MeasureError(f"no file {path}")
        with open(path) as f:
            return f.read()
    cells = slice_devices(read("cells.spice"))
    g = gains(read("run.log"))
    netlist = read("run.sp")
    per = {}
    for k in SLICES:
        m = re.search(rf"^xs{k}[ \t].*$", netlist, re.M | re.I)
        cell = m.group(0).split()[-1].lower() if m else None
        if cell not in cells:
            raise MeasureError(f"run.sp: slice xs{k} is not an extracted slice of cells.spice")
        total, devs = read_summary(read(f"noise_k{k}.txt"))
        cls = breakdown(devs, f"xs{k}", cells[cell])
        summed = math.sqrt(sum(cls.values()))
        if abs(summed - total) > 0.01 * total:
            raise MeasureError(f"slice {k}: the classes add to {summed:.4g} V, ngspice's total is {total:.4g} V")
        per[k] = (total / g[k], {c: math.sqrt(p) / g[k] for c, p in cls.items()})
    worst = max(SLICES, key=lambda k: per[k][0])
    rows = [("nc_slice", worst), ("nc_total_mv", per[worst][0] * 1e3)]
    for c, v in sorted(per[worst][1].items(), key=lambda cv: -cv[1]):
        rows.append((f"nc_{c}_mv", v * 1e3))
    rows += [(f"nc{k}_total_mv", per[k][0] * 1e3) for k in SLICES]
    return rows


def main():
    try:
        for name, value in figures(run_dir()):
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    except MeasureError as e:
        print(f"noise_contrib: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
