"""Divider testbench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from crissa import helper, spice  # noqa: E402
from crissa.measure import MeasurementError, crossings  # noqa: E402

FREQUENCIES_GHZ = [2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 7.5, 8.5, 10.0]
LEVELS = [(0.45, 0.15), (0.60, 0.15)]
NOMINAL = (0.525, 0.20)
DIV_PERIODS = 2
# A hundred steps an input cycle, from 1 ps to 5 ps. At tt and 2 GHz, 8 ps steps stalled on the
# supply node; a run that ngspice fails is repeated once with half the step.
STEPS_PER_CYCLE = 100
STEP_RANGE = (1e-12, 5e-12)

DECK = """\
* divider count at {ghz} GHz
{includes}
.param fin={ghz}g cm={cm} amp={amp}

* Match the clock input of a pfd flop
.subckt load_pfd_clock a vdd vss
Nn y a vss vss nmos_lvt nfin=3
Np y a vdd vdd pmos_lvt nfin=2
Cw_y y vss {{cwire}}
.ends load_pfd_clock

.subckt load_logic a vdd vss
Nn y a vss vss nmos_lvt nfin=2
Np y a vdd vdd pmos_lvt nfin=2
Cw_y y vss {{cwire}}
.ends load_logic

Vdd vdd_src 0 PWL(0 0 200p {{vdd}})
Rdd vdd_src vdd 0.5
Vload vload_src 0 PWL(0 0 200p {{vdd}})
Rload vload_src vload 0.5
Ven en_src 0 PWL(0 0 200p {enable})
Ren en_src en 50
Vp sp 0 SIN({{cm}} {{amp/2}} {{fin}} 0 0 0)
Vn sn 0 SIN({{cm}} {{-amp/2}} {{fin}} 0 0 0)
Rp sp vp 600
Rn sn vn 600

Xdut vdd 0 vp vn en div_clk div4_clk divider
Xl1 div_clk vload 0 load_pfd_clock
Xl2 div4_clk vload 0 load_logic
Cw_div div_clk 0 {{cwire}}
Cw_div4 div4_clk 0 {{cwire}}

.options method=trap rshunt=1e12
.control
set num_threads=1
tran 1p {stop} 0 {step} uic
linearize v(vp) v(vn) v(div_clk) v(div4_clk) i(Vdd)
set wr_singlescale
set wr_vecnames
wrdata {data} v(vp) v(vn) v(div_clk) v(div4_clk) i(Vdd)
.endc
.end
"""


def simulate(ghz, cm, amp, enable=True):
    cycle = 1e-9 / ghz
    start = 1e-9 + 16 * cycle
    stop = round(start + (DIV_PERIODS + 1.5) * 16 * cycle, 12)
    name = f"divider_{ghz:g}ghz_{cm * 1000:.0f}mv_{amp * 1000:.0f}mv" + ("" if enable else "_off")
    data = spice.folder() / f"{name}.txt"
    step = min(max(cycle / STEPS_PER_CYCLE, STEP_RANGE[0]), STEP_RANGE[1])
    decks = [DECK.format(ghz=ghz, cm=cm, amp=amp, includes=spice.includes(), step=f"{each * 1e12:.3g}p",
                         stop=f"{stop * 1e12:.0f}p", data=data, enable="{vdd}" if enable else "0")
             for each in (step, step / 2)]
    spice.run_first_passing(decks, name, f"with {step / 2 * 1e12:.3g} ps steps")
    return spice.read_wrdata(data, stop), start


def count(ghz, cm, amp, vdd):
    wave, start = simulate(ghz, cm, amp)
    time = wave["time"]
    differential = wave["v(vp)"] - wave["v(vn)"]
    inputs = helper.rising_edges(time, differential, 0.0)
    div16 = crossings(time, wave["v(div_clk)"], vdd / 2, "rise")
    div4 = crossings(time, wave["v(div4_clk)"], vdd / 2, "rise")
    ok16 = helper.counts_exactly(inputs, div16[div16 >= start], 16, DIV_PERIODS)
    ok4 = helper.counts_exactly(inputs, div4[div4 >= start], 4, 4 * DIV_PERIODS)
    print(f"{ghz:5.2f} GHz at {cm:.3f} V, {amp:.2f} Vpp: div16 {'ok' if ok16 else 'WRONG'}, "
          f"div4 {'ok' if ok4 else 'WRONG'}", file=sys.stderr, flush=True)
    return ok16 and ok4


def supply_current(cm, amp, enable):
    wave, start = simulate(4.0, cm, amp, enable)
    return -helper.mean_current(wave["time"], wave["i(Vdd)"], start)


def main():
    vdd = spice.corner()["vdd"]
    # Count every frequency at both common modes
    runs = [(ghz, cm, amp) for ghz in FREQUENCIES_GHZ for cm, amp in LEVELS]
    print(f"counting at {len(runs)} frequency and level pairs", file=sys.stderr, flush=True)
    results = [count(*run, vdd) for run in runs]
    on, off = (supply_current(*NOMINAL, enable) for enable in (True, False))

    # Report the frequency range and the supply current
    passed = [all(ok for (ghz, _, _), ok in zip(runs, results) if ghz == tested) for tested in FREQUENCIES_GHZ]
    f_max = helper.highest_passing(FREQUENCIES_GHZ, passed)
    print(f"f_max_ghz = {f_max:g}")
    print(f"count_ok_7ghz = {int(f_max >= 7.0)}")
    print(f"idd_4ghz_ma = {on * 1e3:.4f}")
    print(f"idd_off_ua = {off * 1e6:.3f}")
    spice.print_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"divider_tb: {error}", file=sys.stderr)
        sys.exit(1)
