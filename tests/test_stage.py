"""Known answers of the output stage figures"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stage  # noqa: E402


def straight(codes, rf=1000.0, bend=0.0):
    """Points of an ideal stage, with a parabolic bend of the given peak in volts."""
    points = []
    for code in codes:
        current = (2 * code - 255) * 1e-6
        vdiff = rf * current + bend * (1 - (current / 255e-6) ** 2)
        points.append([code, 0.9 + vdiff / 2, 0.9 - vdiff / 2, 0.9, 0.9, code * 1e-6, (255 - code) * 1e-6, 0.9])
    return points


def test_bow_of_a_straight_line_is_zero():
    assert stage.bow_lsb(straight(range(0, 256, 16))) == pytest.approx(0, abs=1e-9)


def test_bow_reads_a_bend_in_lsb():
    # 0.2 mV of bend at mid-scale is 0.1 LSB at 2 mV a code
    points = straight(list(range(0, 256, 8)) + [255], bend=0.2e-3)
    assert stage.bow_lsb(points) == pytest.approx(0.1, rel=0.01)


def test_bow_follows_the_currents_not_the_codes():
    # a current error in the array is not a bow of the stage
    points = straight(range(0, 256, 16))
    for point in points:
        point[5] *= 1 + 0.01 * math.sin(point[0] / 40)
        vdiff = 1000.0 * (point[5] - point[6])
        point[1], point[2] = 0.9 + vdiff / 2, 0.9 - vdiff / 2
    assert stage.bow_lsb(points) == pytest.approx(0, abs=1e-9)


def test_gain_from_the_input_swing():
    points = straight([0, 128, 255])
    for point in points:
        vin = (point[1] - point[2]) / 1000.0
        point[3], point[4] = 0.9 - vin / 2, 0.9 + vin / 2
    assert stage.dc_gain_db(points) == pytest.approx(60, abs=1e-6)


def test_cm_offset_takes_the_largest_magnitude():
    points = straight([0, 128, 255])
    points[0][7] = 0.905
    points[2][7] = 0.893
    assert stage.cm_offset_mv(points) == pytest.approx(7, abs=1e-6)


def test_margin_skips_switches_and_other_cells():
    tables = {
        0: {
            "m.xout.xota.xm4.msky1": {"vgs": 0.9, "vds": 0.25, "vdsat": 0.11, "id": 1e-4},
            "m.xout.xota.xm54.msky": {"vgs": 1.8, "vds": 0.01, "vdsat": 0.4, "id": 1e-4},
            "m.xout.xota.xm74.msky": {"vgs": 0.0, "vds": 0.3, "vdsat": 0.05, "id": 1e-12},
            "m.xcore.xunits.xm1.ms": {"vgs": 0.8, "vds": 0.1, "vdsat": 0.3, "id": 4e-6},
        },
        128: {"m.xout.xcm.xm7.msky1": {"vgs": 1.0, "vds": 0.3, "vdsat": 0.2, "id": 1.3e-4}},
    }
    margin, device = stage.margin_mv(tables, 1.8)
    assert margin == pytest.approx(100)
    assert device.startswith("m.xout.xcm.xm7")


def test_device_tables_are_read_per_code():
    lines = [
        "devices at code 0",
        "     device m.xout.xota.xm1.msky m.xout.xota.xm2.msky",
        "      model nshort nshort",
        "        vgs 0.6 0.61",
        "        vds 1.1 1.2",
        "      vdsat 0.05 0.06",
        "         id 3e-05 3.1e-05",
        "point 8 0 0 0 0 0 0 0",
    ]
    tables = stage.read_devices(lines)
    assert tables[0]["m.xout.xota.xm2.msky"]["vds"] == pytest.approx(1.2)
    assert set(tables) == {0}
