"""Figures of the second-review case decks, from the .txt files that run_cases.sh writes."""
import sys

import numpy

LSB = 1.5625e-3
VDD = 1.8
VCM = 0.9
CRITERION = 0.5 * LSB
PLAN_PEDESTAL = 35e-3
PLAN_ALPHA = 0.71


def mim(width, length):
    return 2e-15 * (width + 0.15) * (length + 0.15)


def fit(residue, delay):
    slope, intercept = numpy.polyfit(residue, delay, 1)
    error = delay - numpy.polyval([slope, intercept], residue)
    return slope, intercept / slope, abs(error).max() / (slope * LSB)


def read(folder, name):
    return [[float(field) for field in line.split()] for line in open(f"{folder}/{name}.txt")]


def ramp(rows):
    """Gain, pedestal, INL and missing edges of one 11-point ramp (rows of residue, t_P, t_N)."""
    points = numpy.array(rows)
    valid = (points[:, 1] > 0) & (points[:, 2] > 0)
    missing = int((~valid).sum())
    if valid.sum() < 3:
        return None, None, None, missing
    slope, pedestal, inl = fit(points[valid, 0], points[valid, 1] - points[valid, 2])
    return slope * 1e9, pedestal * 1e3, inl, missing


def show(value, digits):
    return "n/a" if value is None else f"{value:.{digits}f}"


folder = sys.argv[1]

# CDAC size at tt, 27 C
cdac_rows = read(folder, "cases_cdac")
cdac_fits = {}
for size in sorted({row[0] for row in cdac_rows}):
    cdac_fits[size] = ramp([row[1:] for row in cdac_rows if row[0] == size])

# C_S from the measured pedestal at 1 pF, V_PED = VDD C_PED (C_D + C_S) / (C_D C_S)
pedestal_cap = mim(2, 2)
source = 1e-12
pedestal_1p = cdac_fits[source][1] * 1e-3
node_cap = VDD * pedestal_cap * source / (pedestal_1p * source - VDD * pedestal_cap)
mim_cap = mim(12, 12) + mim(2, 2) + pedestal_cap

print("deck capacitance at S (level-shift side 2 um)")
print(f"  MIM only (C_CS + C_LS + C_PED dummy)    {mim_cap * 1e15:7.1f} fF")
print(f"  from the 1 pF pedestal at tt            {node_cap * 1e15:7.1f} fF")
print(f"  alpha at 1 pF                           {source / (source + node_cap):7.3f}")
print()
print("lift at S, VDD C_LS / C_S")
print("  side um  C_LS fF  MIM only mV  measured C_S mV")
lifts = {}
for side in (2, 2.4):
    level_shift = mim(side, side)
    lifts[side] = VDD * level_shift / (node_cap - mim(2, 2) + level_shift)
    only = VDD * level_shift / (mim_cap - mim(2, 2) + level_shift)
    print(f"  {side:7.1f}  {level_shift * 1e15:7.2f}  {only * 1e3:11.1f}  {lifts[side] * 1e3:15.1f}")
print()

# common mode at ss, -40 C
print("top-plate common mode, ss -40 C (N height: N node above VCM at +25 mV once lifted)")
print("  gap ns  side um  vcmin V  N height mV  gain ps/mV  pedestal mV  INL LSB  missing N edges")
common_rows = read(folder, "cases_common_mode")
for gap in sorted({row[0] for row in common_rows}):
    for side in sorted({row[1] for row in common_rows}):
        for common in (0.9, 0.858, 0.942):
            rows = [row for row in common_rows if row[:3] == [gap, side, common]]
            if not rows:
                continue
            gain, pedestal, inl, missing = ramp([row[3:6] for row in rows])
            top = max(rows, key=lambda row: row[3])
            height = top[6] - VCM + lifts[side]
            print(f"  {gap * 1e9:6.0f}  {side:7.1f}  {common:7.3f}  {height * 1e3:11.1f}  {show(gain, 2):>10}"
                  f"  {show(pedestal, 1):>11}  {show(inl, 3):>7}  {missing:>2} of {len(rows)}")
print()

print("CDAC capacitance, tt 27 C")
print("  C_D pF  alpha  gain ps/mV  pedestal mV  INL LSB")
for size, (gain, pedestal, inl, missing) in cdac_fits.items():
    alpha = size / (size + node_cap)
    print(f"  {size * 1e12:6.1f}  {alpha:5.3f}  {gain:10.2f}  {pedestal:11.1f}  {inl:7.3f}")
small, large = cdac_fits[1e-12], cdac_fits[2e-12]
print(f"  2 pF against 1 pF: gain {100 * (large[0] / small[0] - 1):+.1f} %, pedestal {large[1] - small[1]:+.1f} mV")

# plan design point, alpha 0.71 at 1 pF
plan_cap = source * (1 - PLAN_ALPHA) / PLAN_ALPHA
plan_alpha = 2e-12 / (2e-12 + plan_cap)
print(f"  plan point: C_S {plan_cap * 1e15:.0f} fF, alpha {PLAN_ALPHA:.2f} -> {plan_alpha:.3f}, "
      f"gain {100 * (plan_alpha / PLAN_ALPHA - 1):+.1f} %, pedestal {PLAN_PEDESTAL * 1e3:.0f} -> "
      f"{PLAN_PEDESTAL * PLAN_ALPHA / plan_alpha * 1e3:.1f} mV")
print()

# wake-up criterion against a current error e, dT/(1+e)
print(f"largest current error within {CRITERION * 1e3:.4f} mV G, V_PED {PLAN_PEDESTAL * 1e3:.0f} mV")
print("  V_res mV  V_res+V_PED mV  current high %  current low %")
for residue in (-25e-3, 0, 25e-3):
    share = CRITERION / (residue + PLAN_PEDESTAL)
    high = 1 / (1 - share) - 1
    low = 1 / (1 + share) - 1
    print(f"  {residue * 1e3:8.0f}  {(residue + PLAN_PEDESTAL) * 1e3:14.0f}  {100 * high:14.2f}  {100 * low:13.2f}")
print()

bias_rows = read(folder, "cases_bias")
gain = small[0] * 1e-9
unit = CRITERION * gain
print(f"Ibias x 1.02, tt 27 C (unit 0.78 mV G = {unit * 1e12:.2f} ps, G from the 1 pF ramp)")
print("  V_res mV  dT ps  dT x1.02 ps  change ps  change units  predicted units  plan V_PED units")
for residue in (0, 25e-3):
    nominal, scaled = ([row[2] - row[3] for row in bias_rows if row[0] == factor and row[1] == residue][0]
                       for factor in (1, 1.02))
    predicted = nominal * (1 / 1.02 - 1) / unit
    plan = (residue + PLAN_PEDESTAL) * gain * (1 / 1.02 - 1) / unit
    print(f"  {residue * 1e3:8.0f}  {nominal * 1e12:5.1f}  {scaled * 1e12:11.1f}  {(scaled - nominal) * 1e12:9.1f}"
          f"  {(scaled - nominal) / unit:12.2f}  {predicted:15.2f}  {plan:16.2f}")
