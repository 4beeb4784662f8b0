"""Logic co-simulation: cocotb on Icarus, and d_cosim inside ngspice"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["regs.sv", "sequencer.sv", "band_search.sv", "freq_count.sv", "lock_detect.sv", "crissa_ctrl.sv"]
BENCH = ROOT / "benches" / "logic"


class CosimError(RuntimeError):
    pass


def bridge():
    """ngspice's Icarus bridge, ivlng.so in lib/ngspice under the prefix of the ngspice on PATH."""
    found = shutil.which("ngspice")
    if found is None:
        raise CosimError("ngspice is not on PATH, so its Icarus bridge cannot be found")

    # Try the prefix of the name on PATH first, then that of its target where it is a link
    program = Path(found).absolute()
    tried = []
    for prefix in (program.parent.parent, program.resolve().parent.parent):
        candidate = prefix / "lib" / "ngspice" / "ivlng.so"
        if candidate.is_file():
            return candidate
        if candidate not in tried:
            tried.append(candidate)
    raise CosimError(f"ngspice's Icarus bridge is missing beside {found}: no file {' or '.join(map(str, tried))}")


def rtl_sources():
    sources = [ROOT / "rtl" / name for name in RTL]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise CosimError(f"RTL missing: {', '.join(missing)}")
    return sources


def run_cocotb(folder, test_module, testcase, env):
    """Build the closed-loop harness in folder and run one cocotb test of test_module.

    env carries the test's settings. Raises CosimError when the build or the simulator fails
    or the test does not pass.
    """
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    # Keep the plant's linear algebra on one thread
    env = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1", **env}
    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_sources() + [BENCH / "harness.sv"], hdl_toplevel="harness",
                     build_dir=folder / "build", timescale=("1ps", "1fs"), build_args=["-g2012"],
                     always=True)
        results = runner.test(test_module=test_module, testcase=testcase, hdl_toplevel="harness",
                              build_dir=folder / "build", test_dir=folder, extra_env=dict(env),
                              seed=1)
    except SystemExit as stop:
        raise CosimError(f"{test_module}.{testcase}: the simulator stopped with {stop.code}") from None
    except subprocess.CalledProcessError as error:
        raise CosimError(f"{test_module}.{testcase}: {error}") from None
    try:
        total, failed = get_results(results)
    except RuntimeError as error:
        raise CosimError(f"{test_module}.{testcase}: {error}") from None
    if total < 1 or failed:
        raise CosimError(f"{test_module}.{testcase}: {failed} of {total} tests failed")
    return results


def case_failures(path):
    """Missed cases in a bench's result file: a list of rows with name, passed and detail."""
    try:
        rows = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CosimError(f"{path}: {error}") from None
    if not isinstance(rows, list) or not rows:
        raise CosimError(f"{path}: no cases")
    for row in rows:
        if not (isinstance(row, dict) and isinstance(row.get("name"), str) and isinstance(row.get("passed"), bool)):
            raise CosimError(f"{path}: garbled case {row!r}")
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise CosimError(f"{path}: a case appears twice")
    return [row["name"] for row in rows if not row["passed"]]


def unknown_outputs(log):
    """The unknown output count that the reset testbench printed; a log without exactly one fails."""
    found = re.findall(r"(?m)^unknown_outputs = (\d+)\s*$", log)
    if len(found) != 1:
        raise CosimError(f"the reset testbench printed {len(found)} unknown_outputs lines, not one")
    return int(found[0])


def lock_logic(folder, band, vdd, nodes, name="crissa_lock", delay=10e-12, relative_to=None):
    """Compile the lock logic for ngspice's d_cosim into folder and return its netlist lines.

    nodes maps ref_clk, div4_clk, phase_ok (analog inputs) and sspd_en, helper_en, locked
    (analog outputs) to the deck's node names. The logic starts with band written over the bus
    with its override and bypass bits, so the sampling pump is on and the helper off. relative_to
    is the folder that ngspice runs the deck in, if the compiled logic is to be named from there.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    library = bridge()
    # Refuse a bridge path with capitals, because ngspice lowers the case of the model line.
    if library.as_posix() != library.as_posix().lower():
        raise CosimError(f"ngspice would lower the case of the bridge's path {library}")
    if not 0 <= int(band) < 32:
        raise CosimError(f"band {band} is not a band code")
    wanted = ("ref_clk", "div4_clk", "phase_ok", "sspd_en", "helper_en", "locked")
    if set(nodes) != set(wanted):
        raise CosimError(f"nodes must name exactly {', '.join(wanted)}")
    compiled = subprocess.run(["iverilog", "-g2012", f"-P{name}.BAND={int(band)}", "-s", name,
                               "-o", str(folder / name)]
                              + [str(path) for path in rtl_sources() + [BENCH / "lock_top.sv"]],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise CosimError(f"iverilog: {compiled.stdout}{compiled.stderr}")

    # Name the compiled logic relative to the deck's folder where one is given, because ngspice
    # lowers the case of the model line, quoted strings included, and an absolute path may hold capitals.
    compiled_path = folder / name
    if relative_to is not None:
        compiled_path = Path(os.path.relpath(compiled_path, Path(relative_to).resolve()))

    inputs, outputs = wanted[:3], wanted[3:]
    half = vdd / 2
    lines = [
        f"* Lock logic in Icarus, band {int(band)}",
        # One threshold for both levels: between two thresholds the bridge gives x, and Icarus takes 0 to x
        # and x to 1 as two rising edges, which counted slow div4_clk edges twice in the loop at ss and ff.
        f".model {name}_in adc_bridge(in_low={half:.6g} in_high={half:.6g} "
        f"rise_delay={delay:.3g} fall_delay={delay:.3g})",
        f".model {name}_out dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={half:.4g} "
        f"t_rise=20p t_fall=20p)",
        f".model {name}_model d_cosim simulation=\"{library.with_suffix('')}\" sim_args=[\"{compiled_path}\"] "
        f"delay={delay:.3g}",
    ]
    for pin in inputs:
        lines.append(f"a{name}_{pin} [{nodes[pin]}] [{name}_{pin}] {name}_in")
    lines.append(f"a{name} [{' '.join(f'{name}_{pin}' for pin in inputs)}] "
                 f"[{' '.join(f'{name}_{pin}' for pin in outputs)}] {name}_model")
    for pin in outputs:
        lines.append(f"a{name}_{pin} [{name}_{pin}] [{nodes[pin]}] {name}_out")
    return lines


CONTROL_INPUTS = ("ref_clk", "div4_clk", "active", "phase_ok")
CONTROL_OUTPUTS = ("band4", "band3", "band2", "band1", "band0", "vctrl_preset", "helper_en", "sspd_en", "pd", "locked")


def control_logic(folder, vdd, nodes, band=None, name="crissa_acquire", delay=10e-12, relative_to=None):
    """Compile the whole control logic for ngspice's d_cosim into folder and return its netlist lines.

    nodes maps the inputs ref_clk, div4_clk, active, phase_ok and the outputs band4 to band0,
    vctrl_preset, helper_en, sspd_en, pd and locked to the deck's node names. With band given the
    logic writes it over the bus with its override bit after the reset, so the helper starts on it;
    with band None it writes nothing and runs the band search from its reset.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    library = bridge()
    if library.as_posix() != library.as_posix().lower():
        raise CosimError(f"ngspice would lower the case of the bridge's path {library}")
    if band is not None and not 0 <= int(band) < 32:
        raise CosimError(f"band {band} is not a band code")
    if set(nodes) != set(CONTROL_INPUTS + CONTROL_OUTPUTS):
        raise CosimError(f"nodes must name exactly {', '.join(CONTROL_INPUTS + CONTROL_OUTPUTS)}")
    settings = [f"-P{name}.BAND={int(band) if band is not None else 16}",
                f"-P{name}.WRITE_BAND={int(band is not None)}"]
    compiled = subprocess.run(["iverilog", "-g2012", *settings, "-s", name, "-o", str(folder / name)]
                              + [str(path) for path in rtl_sources() + [BENCH / "acquire_top.sv"]],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise CosimError(f"iverilog: {compiled.stdout}{compiled.stderr}")
    compiled_path = folder / name
    if relative_to is not None:
        compiled_path = Path(os.path.relpath(compiled_path, Path(relative_to).resolve()))

    half = vdd / 2
    what = f"band {int(band)} written" if band is not None else "band search from reset"
    lines = [
        f"* Control logic in Icarus, {what}",
        f".model {name}_in adc_bridge(in_low={half:.6g} in_high={half:.6g} "
        f"rise_delay={delay:.3g} fall_delay={delay:.3g})",
        f".model {name}_out dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={half:.4g} "
        f"t_rise=20p t_fall=20p)",
        f".model {name}_model d_cosim simulation=\"{library.with_suffix('')}\" sim_args=[\"{compiled_path}\"] "
        f"delay={delay:.3g}",
    ]
    for pin in CONTROL_INPUTS:
        lines.append(f"a{name}_{pin} [{nodes[pin]}] [{name}_{pin}] {name}_in")
    lines.append(f"a{name} [{' '.join(f'{name}_{pin}' for pin in CONTROL_INPUTS)}] "
                 f"[{' '.join(f'{name}_{pin}' for pin in CONTROL_OUTPUTS)}] {name}_model")
    for pin in CONTROL_OUTPUTS:
        lines.append(f"a{name}_{pin} [{name}_{pin}] [{nodes[pin]}] {name}_out")
    return lines
