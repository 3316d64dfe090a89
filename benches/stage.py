"""Output stage figures from the operating points of benches/stage.sp"""

import math
import os
import sys

CELLS = (".xout.xota.", ".xout.xcm.")


def read_points(lines):
    """Return code, outputs, inputs, array currents and vcm of each point."""
    points = []
    for line in lines:
        words = line.split()
        if words[:1] == ["point"] and len(words) == 9:
            points.append([float(word) for word in words[1:]])
    return points


def read_devices(lines):
    """Return {code: {device: {parameter: value}}} from the show tables."""
    tables = {}
    code = None
    names = []
    for line in lines:
        words = line.split()
        if words[:3] == ["devices", "at", "code"]:
            code = int(float(words[3]))
            tables[code] = {}
            names = []
        elif code is None or not words:
            continue
        elif words[0] == "device":
            names = words[1:]
        elif words[0] in ("vgs", "vds", "vdsat", "id") and len(words) == len(names) + 1:
            for name, value in zip(names, words[1:]):
                tables[code].setdefault(name, {})[words[0]] = float(value)
        elif words[0] == "point":
            code = None
    return tables


def bow_lsb(points):
    """Endpoint-fit INL of the differential output against the array's differential current."""
    vdiff = [p[1] - p[2] for p in points]
    idiff = [p[5] - p[6] for p in points]
    slope = (vdiff[-1] - vdiff[0]) / (idiff[-1] - idiff[0])
    lsb = abs(vdiff[-1] - vdiff[0]) / (points[-1][0] - points[0][0])
    return max(abs(v - vdiff[0] - slope * (i - idiff[0])) for v, i in zip(vdiff, idiff)) / lsb


def dc_gain_db(points):
    """Differential output swing over the OTA's differential input swing, code 0 to 255."""
    vout = [p[1] - p[2] for p in points]
    vin = [p[4] - p[3] for p in points]
    return 20 * math.log10(abs((vout[-1] - vout[0]) / (vin[-1] - vin[0])))


def cm_offset_mv(points):
    """Output common mode less vcm, the largest of codes 0, 128 and 255."""
    offsets = [((p[1] + p[2]) / 2 - p[7]) * 1e3 for p in points if p[0] in (0, 128, 255)]
    return max(offsets, key=abs)


def margin_mv(tables, vdd):
    """Smallest vds - vdsat of the analog devices of ota and cm_source.

    A device with its gate at a rail (a switch or an off pull-up) is left out,
    because it is meant to run in triode or off.
    """
    worst = (math.inf, "")
    for code, devices in tables.items():
        for name, values in devices.items():
            if not any(cell in "." + name + "." for cell in CELLS):
                continue
            vgs = abs(values["vgs"])
            if vgs < 0.05 or vgs > vdd - 0.05:
                continue
            margin = (abs(values["vds"]) - values["vdsat"]) * 1e3
            if margin < worst[0]:
                worst = (margin, f"{name} at code {code}")
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    with open(os.path.join(folder, "run.log")) as log:
        lines = log.read().splitlines()
    points = read_points(lines)
    tables = read_devices(lines)
    codes = [p[0] for p in points]
    if codes[:1] != [0] or codes[-1:] != [255] or set((0, 128, 255)) - set(tables):
        print(f"error: the run has points {codes} and device tables {sorted(tables)}")
        sys.exit(1)
    loop = [float(line.split()[1]) for line in lines if line.startswith("cmloop ")]
    if len(loop) != 1:
        print("error: no common-mode loop gain in the run")
        sys.exit(1)
    margin, device = margin_mv(tables, vdd)
    print(f"smallest margin on {device}")
    print(f"bow_lsb = {bow_lsb(points):.4f}")
    print(f"dc_gain_db = {dc_gain_db(points):.2f}")
    print(f"cm_offset_mv = {cm_offset_mv(points):.2f}")
    print(f"cm_loop_db = {20 * math.log10(loop[0]):.2f}")
    print(f"margin_mv = {margin:.1f}")


if __name__ == "__main__":
    main()
