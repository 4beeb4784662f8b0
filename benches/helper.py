"""Helper loop testbench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from crissa import helper, spice  # noqa: E402
from crissa.measure import MeasurementError  # noqa: E402

# The band search tries up to 7 GHz at ff
SEARCH_TOP_GHZ = 7.0


def progress(text):
    print(text, file=sys.stderr, flush=True)


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    progress(f"helper at {corner['name']}: {vdd} V, {corner['temp']:g} C")

    # Sweep the divided clock's offset through the PFD and pump
    progress(f"helper: PFD and dead-zone pump, {len(helper.OFFSETS_PS)} offsets, one a reference cycle")
    pump = helper.pump_sweep(vdd)
    progress(f"  {spice.cpu_minutes():.2f} processor minutes so far")

    # Count the divider over frequency and input level
    progress(f"divider: count at {', '.join(f'{ghz:g}' for ghz in helper.DIVIDER_GHZ)} GHz and two input levels")
    divider = helper.divider_counts(vdd)
    progress(f"  {spice.cpu_minutes():.2f} processor minutes so far")

    figures = {
        "dead_zone_up_ps": pump["dead_zone_up_ps"],
        "dead_zone_dn_ps": pump["dead_zone_dn_ps"],
        "polarity": pump["polarity"],
        "active_ok": pump["active_ok"],
        "pump_current_ua": pump["current_a"] * 1e6,
        "divider_f_max_ghz": divider["f_max_ghz"],
        "count_ok_7ghz": int(divider["f_max_ghz"] >= SEARCH_TOP_GHZ),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    spice.print_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"helper: {error}", file=sys.stderr)
        sys.exit(1)
