# VCO tuning figures

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fnpll.tuning import (  # noqa: E402
    TuningError,
    choose_band,
    frequency_span,
    gain_at,
    least_overlap,
    power_at,
    read_pushing,
    read_table,
    supply_pushing,
)

F_POWER = 800e6

# Read the table left by the deck
folder = Path(os.environ.get("SIGNOFF_DIR", "."))
path = folder / "tuning.csv"
table = read_table(path)
points = sum(len(curve["vctrl"]) for curve in table.values())
print(f"read {points} points in {len(table)} bands from {path}")

# Report range and overlap
low, high = frequency_span(table)
overlap, band = least_overlap(table)
print(f"least overlap between bands {band} and {band + 1}")
print(f"fmin_mhz = {low / 1e6:.2f}")
print(f"fmax_mhz = {high / 1e6:.2f}")
print(f"overlap_pct = {overlap:.2f}")

# Find the operating point at 800 MHz
band_800, vctrl_800 = choose_band(table, F_POWER)
print(f"band_800 = {band_800}")
print(f"vctrl_800_v = {vctrl_800:.3f}")
print(f"kvco_800_mhz_v = {gain_at(table, F_POWER) / 1e6:.1f}")
print(f"vco_power_mw = {power_at(table, F_POWER) * 1e3:.3f}")

# Report supply pushing at the same point
band, vctrl, vdd, freq = read_pushing(folder / "pushing.csv")
print(f"read {len(vdd)} supplies in band {band} at {vctrl:.3f} V")
if band != band_800 or abs(vctrl - vctrl_800) > 1e-3:
    raise TuningError(f"pushing run at band {band}, {vctrl:.3f} V, not at the 800 MHz point")
print(f"pushing_mhz_v = {supply_pushing(vdd, freq) / 1e6:.1f}")
