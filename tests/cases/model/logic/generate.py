#!/usr/bin/env python3
"""Characterisation folders of the logic bench."""

# The figures below are typed in from the window bench of a sign-off run on the schematic (commit b03c869):
# the band ends at a 500 ps clock, the fine bits of the whole band at 4 GHz, and g(s) with the detector's flip
# where that run gave them. Run this script from its own folder to write tt/, ss/ and ff/.

import os

CORNERS = {
    "tt": {
        "temperature": 25,
        # band fine d_rise_ps d_fall_ps tauc_ps
        "ends": [
            (0, 0, 47.130, 46.950, 8.643),
            (0, 31, 87.960, 87.561, 14.680),
            (1, 0, 78.464, 78.192, 14.614),
            (1, 31, 120.743, 120.530, 20.534),
            (2, 0, 111.071, 110.973, 20.471),
            (2, 31, 153.683, 153.651, 26.145),
            (3, 0, 143.935, 144.032, 26.134),
            (3, 31, 186.661, 186.857, 31.325),
            (4, 0, 176.869, 177.201, 31.407),
            (4, 31, 220.212, 220.691, 36.925),
            (5, 0, 210.122, 210.740, 37.102),
            (5, 31, 253.557, 254.290, 42.650),
            (6, 0, 243.741, 244.619, 42.538),
            (6, 31, 286.074, 287.298, 48.560),
            (7, 0, 276.415, 277.732, 48.414),
            (7, 31, 318.699, 320.260, 54.502),
        ],
        "whole_band": [
            (1, 0, 78.459, 78.192, 14.421),
            (1, 1, 79.869, 79.513, 14.368),
            (1, 2, 81.128, 80.833, 14.415),
            (1, 4, 83.819, 83.521, 14.313),
            (1, 8, 89.571, 89.238, 16.235),
            (1, 16, 99.970, 100.087, 18.061),
            (1, 31, 120.997, 121.111, 19.864),
        ],
        "gs": "tt",
        "gs_code": (2, 16),
        "offset_ps": 0.493,
    },
    "ss": {
        "temperature": 125,
        "ends": [
            (0, 0, 63.483, 62.448, 11.789),
            (0, 31, 124.073, 122.453, 20.901),
            (1, 0, 110.850, 109.627, 21.048),
            (1, 31, 173.864, 172.562, 29.053),
            (2, 0, 160.419, 159.521, 29.328),
            (2, 31, 224.882, 223.740, 37.343),
            (3, 0, 210.857, 210.310, 37.660),
            (3, 31, 275.081, 274.325, 46.319),
            (4, 0, 261.652, 261.302, 46.297),
            (4, 31, 324.421, 324.309, 55.404),
            (5, 0, 311.011, 311.416, 55.346),
            (5, 31, 373.913, 373.923, 64.251),
            (6, 0, 360.482, 361.190, 64.254),
            (6, 31, 422.538, 422.341, 72.533),
            (7, 0, 409.139, 410.049, 72.721),
            (7, 31, 468.754, 467.246, 81.291),
        ],
        "whole_band": [
            (0, 0, 63.556, 62.428, 11.620),
            (0, 1, 65.409, 64.023, 11.640),
            (0, 2, 66.932, 65.818, 11.775),
            (0, 4, 70.763, 69.635, 11.605),
            (0, 8, 78.467, 77.220, 14.579),
            (0, 16, 93.716, 93.074, 17.202),
            (0, 31, 124.185, 123.136, 20.060),
        ],
        "gs": "ss",
        "gs_code": (1, 11),
        "offset_ps": -0.263,
    },
    "ff": {
        "temperature": -40,
        "ends": [
            (0, 0, 35.757, 35.784, 6.524),
            (0, 31, 63.962, 64.024, 10.587),
            (1, 0, 56.938, 57.032, 10.432),
            (1, 31, 86.133, 86.327, 14.495),
            (2, 0, 78.987, 79.197, 14.392),
            (2, 31, 108.349, 108.712, 18.392),
            (3, 0, 101.127, 101.512, 18.253),
            (3, 31, 130.607, 131.155, 22.188),
            (4, 0, 123.356, 123.926, 22.088),
            (4, 31, 152.880, 153.628, 25.951),
            (5, 0, 145.612, 146.378, 25.839),
            (5, 31, 175.194, 176.122, 29.587),
            (6, 0, 167.904, 168.863, 29.509),
            (6, 31, 197.557, 198.667, 33.308),
            (7, 0, 190.250, 191.355, 33.114),
            (7, 31, 220.316, 221.672, 36.983),
        ],
        "whole_band": [
            (3, 0, 101.269, 101.718, 17.998),
            (3, 1, 102.277, 102.796, 17.975),
            (3, 2, 103.237, 103.740, 17.982),
            (3, 4, 105.100, 105.578, 17.890),
            (3, 8, 109.359, 109.823, 19.124),
            (3, 16, 116.260, 117.044, 20.289),
            (3, 31, 130.724, 131.574, 21.780),
        ],
        # That run gave no g(s) at ff, so the tt curve is used at the ff code of equal D, and the model scales
        # it with D. The offset is then unknown and taken as zero.
        "gs": "tt",
        "gs_code": None,
        "offset_ps": 0.0,
    },
}

# g(s) at 312.5 ps, every third cycle and the last: s_rise g_rise s_fall g_fall
SURF = {
    "tt": [
        (-146.0640, -90.5331, -150.0514, -52.8134),
        (-130.2405, -52.9110, -132.5999, -58.9830),
        (-114.4670, -32.4879, -116.8653, -34.2404),
        (-101.5691, -16.6767, -104.0898, -16.6402),
        (-93.8208, -7.2928, -96.3389, -6.2183),
        (-86.0287, -0.2465, -88.5615, 0.6002),
        (-78.2478, 4.4271, -80.7528, 5.0789),
        (-70.5214, 7.8853, -73.0477, 8.4052),
        (-62.7048, 10.9084, -65.2338, 11.3545),
        (-54.9677, 13.6133, -57.4710, 14.0005),
        (-47.2314, 16.1905, -49.7558, 16.4622),
        (-39.3868, 18.6922, -41.9063, 18.8450),
        (-31.6238, 21.1724, -34.1478, 21.1232),
        (-23.7982, 23.5662, -26.3532, 23.3441),
        (-15.9966, 25.9375, -18.4205, 25.5266),
        (-8.2362, 28.1324, -10.8894, 27.4895),
        (4.6293, 33.3922, 2.3932, 31.7834),
        (20.7572, 46.6144, 17.9369, 43.3919),
    ],
    "ss": [
        (-138.9764, -74.9191, -143.6338, -44.8650),
        (-123.3032, -38.8241, -126.7244, -50.1366),
        (-107.5199, -18.0505, -111.2532, -26.5933),
        (-94.8200, -3.2967, -98.3596, -8.2408),
        (-87.0820, 1.9251, -90.6176, -0.7939),
        (-79.3324, 5.8482, -82.8973, 4.0512),
        (-71.5507, 9.0866, -75.0700, 7.7047),
        (-63.8082, 11.9960, -67.3329, 10.8298),
        (-56.0457, 14.6931, -59.5854, 13.6541),
        (-48.2309, 17.3358, -51.7693, 16.2709),
        (-40.4949, 19.8622, -44.0282, 18.7439),
        (-32.6268, 22.3216, -36.1736, 21.1418),
        (-24.8226, 24.7396, -28.2900, 23.4751),
        (-17.0157, 27.0792, -20.4683, 25.6857),
        (-9.2961, 29.4770, -12.5742, 27.8716),
        (-1.3583, 32.4324, -4.6332, 30.1961),
        (11.7244, 40.7959, 8.3354, 36.8868),
        (27.6020, 55.4631, 24.1510, 50.4401),
    ],
}
SURF_PERIOD_PS = 312.5
SURF_CODE = {"tt": (2, 16), "ss": (1, 11)}

# Change of D + tau_c at 0.95 vdd, mean of band 0 fine 0, band 0 fine 31 and band 1 fine 31, from the model bench
# run by hand at each corner on commit e91555f (schematic), which the window bench does not measure
LOW_SUPPLY_PCT = {"tt": 6.428, "ss": 6.327, "ff": 5.890}

# Buffer and hop delays are not in the window bench, and no logic check depends on them
FAR_RISE_PS = 27.0
FAR_FALL_PS = 29.5

CELL_UNITS = 24
HEADER = "# Generated by tests/cases/model/logic/generate.py, do not edit\n"


def mean_delay(row):
    return (row[2] + row[3]) / 2


def ends_of(corner):
    return {(row[0], row[1]): row for row in corner["ends"]}


def approximate_delay(corner, band, fine):
    ends = ends_of(corner)
    low, high = mean_delay(ends[(band, 0)]), mean_delay(ends[(band, 31)])
    return low + (high - low) * fine / 31


def band_zero_bits(corner):
    """Fine bits of band 0, from the whole band scaled to band 0's own span."""
    whole = {row[1]: row for row in corner["whole_band"]}
    ends = ends_of(corner)
    low, high = ends[(0, 0)], ends[(0, 31)]
    rows = []
    for fine in (1, 2, 4, 8, 16):
        row = [0, fine]
        for column in (2, 3, 4):
            span_whole = whole[31][column] - whole[0][column]
            span_zero = high[column] - low[column]
            share = (whole[fine][column] - whole[0][column]) / span_whole
            row.append(low[column] + share * span_zero)
        rows.append(tuple(row))
    return rows


def surf_code(name, corner):
    """The gs code, or for a borrowed curve the code whose D is nearest the source corner's gs D."""
    if corner["gs_code"]:
        return corner["gs_code"]
    source = CORNERS[corner["gs"]]
    target = approximate_delay(source, *SURF_CODE[corner["gs"]])
    codes = [(band, fine) for band in range(8) for fine in range(32)]
    return min(codes, key=lambda code: abs(approximate_delay(corner, *code) - target))


def write(name, corner):
    os.makedirs(name, exist_ok=True)
    temperature = corner["temperature"]
    band, fine = surf_code(name, corner)
    step = (mean_delay(ends_of(corner)[(0, 31)]) - mean_delay(ends_of(corner)[(0, 0)])) / 31

    # Stage figures
    with open(os.path.join(name, "stage.txt"), "w") as out:
        out.write(HEADER)
        out.write("# hop_excursion_ps is the one-step budget (band 0 mean step), not a measured figure\n")
        if corner["gs"] != name:
            out.write("# g(s) is the %s curve at the code of equal D\n" % corner["gs"])
        out.write("corner = %s\n" % name)
        out.write("cell_units = %d\n" % CELL_UNITS)
        out.write("temps = %d\n" % temperature)
        out.write("offset_ps = %.3f\n" % corner["offset_ps"])
        out.write("hop_excursion_ps = %.3f\n" % step)
        out.write("gs_band = %d\n" % band)
        out.write("gs_fine = %d\n" % fine)
        out.write("gs_temp = %d\n" % temperature)
        out.write("period_ps = %g\n" % SURF_PERIOD_PS)
        out.write("far_rise_ps = %.1f\n" % FAR_RISE_PS)
        out.write("far_fall_ps = %.1f\n" % FAR_FALL_PS)
        out.write("low_supply_pct = %.3f\n" % LOW_SUPPLY_PCT[name])

    # Line table, band ends and band 0's fine bits
    rows = sorted(corner["ends"] + band_zero_bits(corner), key=lambda row: (row[0], row[1]))
    with open(os.path.join(name, "line_%d.dat" % temperature), "w") as out:
        out.write(HEADER)
        out.write("# band fine d_rise_ps d_fall_ps tauc_ps\n")
        for row in rows:
            out.write("%d %d %.3f %.3f %.3f\n" % row)

    # g(s)
    with open(os.path.join(name, "gs_%d.dat" % temperature), "w") as out:
        out.write(HEADER)
        out.write("# cycle s_rise g_rise s_fall g_fall\n")
        for cycle, row in enumerate(SURF[corner["gs"]], 1):
            out.write("%d %.4f %.4f %.4f %.4f\n" % ((cycle,) + row))


def main():
    os.chdir(os.path.dirname(os.path.abspath(__file__)))
    for name, corner in CORNERS.items():
        print("generate: writing %s" % name)
        write(name, corner)


if __name__ == "__main__":
    main()
