"""Threshold mismatch on the cells, and the zero-charge phase under it"""

import hashlib
import math
import re
from pathlib import Path

import numpy as np

from crissa import detector
from crissa.measure import MeasurementError, crossings, series

# Threshold offset of every device in the reference buffer, the detector with its phase window, the bias
# and the ring with its stages, 30 fixed seeds
SIGMA = 15e-3
SEEDS = range(1, 31)
BLOCKS = ("sspd", "phasewin", "refbuf", "bias", "ring")

# Subcircuits that the draw expects to copy, one copy for each instance. The ring's three stages share
# one definition, and an offset written there would repeat in every stage.
REPEATED = {"ring_stage": 3}

INSTANCE = re.compile(r"^N\S*", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)
CALL = re.compile(r"^X\S*", re.I)

# Device groups of the shares runs, each a block and a pattern of whole device names in lower case.
# A stage device's name is its instance path (ring.x1.nsp). Only the bias, the isolation buffer and the
# ring reach the ring's run: the reference buffer is not in it, and the rest of the detector sits behind
# the buffer.
GROUPS = {
    "bias": ("bias", r".+"),
    "refbuf": ("refbuf", r".+"),
    "buffer": ("sspd", r"nbias\d+|nbi[pn]\d+|nbt\d+"),
    "samplers": ("sspd", r"nsh[pn]|nsd[pn]"),
    "clocks": ("sspd", r"nck\d[pn]|nsc\d[pn]|ngd\d[pn]|nf[pn]\d+|nfi[pn]"),
    "pair": ("sspd", r"ng[pn]\d+"),
    "loads": ("sspd", r"ncl[12]_\d+"),
    "sink": ("sspd", r"nsm\d+|nsd\d+|nsk\d+"),
    "source": ("sspd", r"nso\d+"),
    "steering": ("sspd", r"nx[sk]\d+"),
    "window": ("phasewin", r".+"),
    "ring": ("ring", r".+"),
    "stage": ("ring_stage", r".+"),
}
RING_GROUPS = ("bias", "buffer", "ring", "stage")


def _logical_lines(text):
    """Lines with their continuations joined, each as a list of the physical lines it came from."""
    joined = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and joined:
            joined[-1].append(line)
        else:
            joined.append([line])
    return joined


def _code(line):
    """A line without its trailing comment ($ or ;)."""
    return re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()


def _definitions(groups):
    """Each subcircuit by lower-case name: the indices of its .subckt and .ends lines and its calls.

    A call is (index of its line, instance name, subcircuit called), both names in lower case.
    """
    found, inside = {}, None
    for index, group in enumerate(groups):
        code = " ".join(_code(line).strip().lstrip("+") for line in group)
        words = code.split()
        if not words:
            continue
        if opened := SUBCKT.match(code):
            if inside is not None:
                raise MeasurementError(f"subcircuit {opened[1]} opens inside {inside}")
            inside = opened[1].lower()
            if inside in found:
                raise MeasurementError(f"subcircuit {inside} is defined twice")
            found[inside] = {"start": index, "end": None, "calls": []}
        elif ENDS.match(words[0]):
            if inside is None:
                raise MeasurementError(".ends with no subcircuit open")
            found[inside]["end"] = index
            inside = None
        elif inside is not None and CALL.match(words[0]):
            called = [word for word in words[1:] if "=" not in word]
            if len(called) < 2:
                raise MeasurementError(f"the call {words[0]} in {inside} names no subcircuit")
            found[inside]["calls"].append((index, words[0].lower(), called[-1].lower()))
    if inside is not None:
        raise MeasurementError(f"subcircuit {inside} has no .ends")
    return found


def subcircuits(text):
    """Each subcircuit's name, with the subcircuits its X lines call, from a netlist's text."""
    return {name: {call[2] for call in definition["calls"]}
            for name, definition in _definitions(_logical_lines(text)).items()}


def _reach(found, names):
    """The named subcircuits and every subcircuit that they call, directly or deeper down."""
    wanted, queue = set(), [name.lower() for name in names]
    if not queue:
        raise MeasurementError("no block is named")
    while queue:
        name = queue.pop()
        if name in wanted:
            continue
        if name not in found:
            raise MeasurementError(f"the netlist has no subcircuit {name}")
        wanted.add(name)
        queue.extend(call[2] for call in found[name]["calls"])
    return wanted


def blocks(text, names):
    """The named subcircuits and every subcircuit that they call, directly or deeper down."""
    return _reach(_definitions(_logical_lines(text)), names)


def _instance_paths(found, wanted, names):
    """Instance paths of each wanted subcircuit, or [None] for one that is instantiated once.

    A path starts at the nearest subcircuit above that is instantiated once and adds each X line on
    the way down, all in lower case (ring.x1).
    """
    callers = {name: [] for name in wanted}
    for caller, definition in found.items():
        if caller in wanted:
            for _, instance, called in definition["calls"]:
                callers[called].append((caller, instance))
    paths = {}

    def resolve(name, chain):
        if name in chain:
            raise MeasurementError(f"subcircuit {name} calls itself")
        if name not in paths:
            found_paths = [f"{path or caller}.{instance}" for caller, instance in callers[name]
                           for path in resolve(caller, chain + (name,))]
            paths[name] = found_paths if len(found_paths) > 1 else [None]
        return paths[name]

    for name in sorted(wanted):
        resolve(name, ())

    # Refuse a named block that is copied, since its original may still be called from the top level
    named = sorted({name.lower() for name in names} & {name for name, found_paths in paths.items()
                                                      if found_paths != [None]})
    if named:
        raise MeasurementError(f"the named block {', '.join(named)} is instantiated more than once under the "
                               f"named blocks; name its caller alone")
    return paths


def instances(text, names):
    """How many times each subcircuit under the named blocks is instantiated there, a named block once."""
    found = _definitions(_logical_lines(text))
    wanted = _reach(found, names)
    return {name: len(paths) for name, paths in _instance_paths(found, wanted, names).items()}


def copy_name(name, path):
    """Name of the copy of a subcircuit for one instance path (ring_stage, ring.x1 gives ring_stage_ring_x1)."""
    return f"{name}_{path.replace('.', '_')}"


def _rename(group, pattern, name):
    """A .subckt or .ends line with the name after its keyword replaced."""
    renamed = re.sub(pattern, lambda match: match[1] + name, group[0], count=1, flags=re.I)
    return [renamed, *group[1:]]


def _retarget(group, old, new):
    """An X line that calls new in place of old."""
    group = list(group)
    for number in range(len(group) - 1, -1, -1):
        code = _code(group[number])
        for word in reversed(list(re.finditer(r"\S+", code))):
            text, start = word[0], word.start()
            if number > 0 and start == len(code) - len(code.lstrip()) and text.startswith("+"):
                text, start = text[1:], start + 1
            if not text or "=" in text:
                continue
            if text.lower() != old:
                raise MeasurementError(f"the call {group[0].split()[0]} names {text}, not {old}")
            line = group[number]
            group[number] = line[:start] + new + line[start + len(text):]
            return group
    raise MeasurementError(f"the call {group[0].split()[0]} names no subcircuit")


def offset(seed, block, device, sigma):
    """Threshold offset (V) of one device, drawn from N(0, sigma) by the seed and the device's block and name.

    The names are taken in lower case, as SPICE reads them, so a seed gives a device the same
    offset in every netlist that holds it, whatever the other devices and their order.
    """
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MeasurementError(f"the seed must be a whole number of 0 or more, not {seed!r}")
    if not (block and device):
        raise MeasurementError("a device needs a block and a name")
    digest = hashlib.sha256(f"{block.lower()}/{device.lower()}".encode()).digest()
    name = int.from_bytes(digest[:8], "little")
    return float(np.random.default_rng([int(seed), name]).normal(0.0, sigma))


def group_of(block, device):
    """The name of the one group in GROUPS that holds a device of a block."""
    found = [name for name, (owner, pattern) in GROUPS.items()
             if owner == block.lower() and re.fullmatch(pattern, device.lower())]
    if len(found) != 1:
        where = "no group" if not found else f"the groups {', '.join(found)}"
        raise MeasurementError(f"device {device} of {block} falls in {where}")
    return found[0]


def vary(text, names, seed, sigma, only=None):
    """The netlist with delvtrand (V) drawn from N(0, sigma) on every device of the named blocks.

    Each device's value is offset()'s for the seed, its subcircuit and its name. A subcircuit that
    is instantiated more than once under the named blocks is written out again after its
    definition, once for each instance (copy_name), and each X line calls its own copy. A device
    of a copy is drawn under its subcircuit's name, with the instance path ahead of its own name
    (ring_stage, ring.x1.Nsp). The original definition stays as it was and is no longer called from
    the named blocks. With only, the name of a group in GROUPS, that group's devices get their
    offsets and the others none. Returns the new text and a list of (subcircuit, device, delvtrand).
    """
    if not (np.isfinite(sigma) and sigma > 0):
        raise MeasurementError(f"the sigma must be a positive number, not {sigma!r}")
    if only is not None and only not in GROUPS:
        raise MeasurementError(f"no device group {only!r}; the groups are {', '.join(GROUPS)}")
    groups = _logical_lines(text)
    found = _definitions(groups)
    wanted = _reach(found, names)
    paths = _instance_paths(found, wanted, names)
    for name, found_paths in paths.items():
        for path in found_paths:
            if path is not None and copy_name(name, path) in found:
                raise MeasurementError(f"the copy {copy_name(name, path)} of {name} has the name of a subcircuit "
                                       f"in the netlist")

    # Write every definition under the blocks once for each instance, and find its devices
    written, targets, seen = [], [], set()

    def write(name, path):
        definition = found[name]
        calls = {call[0]: call[1:] for call in definition["calls"]}
        prefix = "" if path is None else f"{path}."
        for index in range(definition["start"], definition["end"] + 1):
            group = groups[index]
            if path is not None and index == definition["start"]:
                group = _rename(group, r"^(\s*\.subckt\s+)\S+", copy_name(name, path))
            elif path is not None and index == definition["end"]:
                group = _rename(group, r"^(\s*\.ends\s+)\S+", copy_name(name, path))
            elif index in calls and paths[calls[index][1]] != [None]:
                instance, called = calls[index]
                group = _retarget(group, called, copy_name(called, f"{path or name}.{instance}"))
            elif INSTANCE.match(group[0].strip()):
                device = group[0].strip().split()[0]
                if "delvtrand" in " ".join(_code(line) for line in group).lower():
                    raise MeasurementError(f"device {device} in {name} already has a delvtrand")
                if (name, prefix + device.lower()) in seen:
                    raise MeasurementError(f"device {device} appears twice in {name}")
                seen.add((name, prefix + device.lower()))
                targets.append((len(written), name, prefix + device))
            written.append(group)

    starts = {definition["start"]: name for name, definition in found.items()}
    index = 0
    while index < len(groups):
        name = starts.get(index)
        if name not in wanted:
            written.append(groups[index])
            index += 1
            continue
        if paths[name] == [None]:
            write(name, None)
        else:
            written.extend(groups[index:found[name]["end"] + 1])
            for path in paths[name]:
                write(name, path)
        index = found[name]["end"] + 1
    if not targets:
        raise MeasurementError(f"no device line in {', '.join(sorted(wanted))}")

    # Keep the group's devices, after checking that every device falls in exactly one group
    if only is not None:
        targets = [target for target in targets if group_of(target[1], target[2]) == only]
        if not targets:
            raise MeasurementError(f"the group {only} holds no device of {', '.join(sorted(wanted))}")

    # Put each offset at the end of its device's last line, ahead of any comment
    assigned = []
    for index, block, device in targets:
        value = offset(seed, block, device, sigma)
        group = list(written[index])
        code = _code(group[-1])
        group[-1] = f"{code} delvtrand={value:.6e}{group[-1][len(code):]}"
        written[index] = group
        assigned.append((block, device, value))
    return "\n".join(line for group in written for line in group) + "\n", assigned


def draw(text, seed, only=None):
    """The bench's draw: vary() on BLOCKS with SIGMA, once the copies it makes are exactly those of REPEATED."""
    counts = instances(text, BLOCKS)
    repeated = {name: count for name, count in counts.items() if count > 1}
    if repeated != REPEATED:
        expected = ", ".join(f"{name} {count} times" for name, count in REPEATED.items())
        seen = ", ".join(f"{name} {counts.get(name, 0)} times" for name in sorted(set(REPEATED) | set(repeated)))
        raise MeasurementError(f"the draw expects {expected} under {', '.join(BLOCKS)}, and the netlist has {seen}")
    return vary(text, BLOCKS, seed, SIGMA, only)


def seeded_cells(source, seed, folder):
    """Write a copy of the cells' netlist with one seed's offsets of draw() into folder, and return its path."""
    if isinstance(seed, str):
        if not seed.strip().isdigit():
            raise MeasurementError(f"the seed must be a whole number, not {seed!r}")
        seed = int(seed)
    text, _ = draw(Path(source).read_text(), seed)
    path = Path(folder) / f"cells_seed{seed}.spice"
    path.write_text(text)
    return path


def cycle_point(time, clock, ring, current, level, after, window, half_ring):
    """Sampling edge (s), ring crossing offset (s) and charge (C) of the first reference cycle after the time after.

    The edge is clock's first rise through level after the time after. The offset runs from the
    edge to ring's nearest rising zero crossing and must lie within half_ring. The charge is
    current's integral over window, a pair of times (s) relative to the edge.
    """
    time, clock, ring, current = series(time, clock, ring, current)
    edges = crossings(time, clock, level, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise MeasurementError(f"no sampling edge after {after:.4g} s")
    zeros = crossings(time, ring, 0.0, "rise")
    if zeros.size == 0:
        raise MeasurementError("the ring signal never rises through zero")
    edge = edges[0]
    offset = zeros[np.argmin(np.abs(zeros - edge))] - edge
    if abs(offset) > half_ring:
        raise MeasurementError(f"the nearest ring crossing is {offset * 1e12:.1f} ps from the sampling edge")
    charge = detector.charges(time, current, [edge + window[0], edge + window[1]])[0]
    return float(edge), float(offset), float(charge)


def next_offset(offsets, charges, slope, least):
    """Crossing offset (s) for the next run, at the zero that the runs so far point to.

    With one run the zero lies on a line of the given slope (C/s) through it, and with more it is
    zero_phase's. The offset is moved on past the zero, away from the nearest run, until it lies
    at least least (s) from every run.
    """
    offsets, charges = np.atleast_1d(np.asarray(offsets, float)), np.atleast_1d(np.asarray(charges, float))
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size == 0:
        raise MeasurementError("the next offset needs one or more pairs of offset and charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("the offsets or charges hold nan or inf")
    if not least > 0:
        raise MeasurementError(f"the least spacing must be positive, not {least!r}")
    if offsets.size == 1:
        if not (np.isfinite(slope) and slope != 0):
            raise MeasurementError(f"one run needs a finite, non-zero slope, not {slope!r}")
        zero = offsets[0] - charges[0] / slope
    else:
        zero, _ = zero_phase(offsets, charges)
    nearest = offsets[np.argmin(np.abs(offsets - zero))]
    direction = 1.0 if zero >= nearest else -1.0
    target = zero
    while np.min(np.abs(offsets - target)) < least * (1 - 1e-9):
        target += direction * least
    return float(target)


def zero_phase(offsets, charges):
    """The offset at which the charge is zero, and whether the points bracket it.

    Between two neighbouring points whose charges differ in sign the zero is interpolated. With
    no such pair it is extrapolated on the line through the two points of least charge.
    """
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise MeasurementError("a zero needs two or more pairs of offset and charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("the offsets or charges hold nan or inf")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("two cycles have the same offset")
    changes = np.nonzero(np.sign(charges[:-1]) * np.sign(charges[1:]) <= 0)[0]
    if changes.size > 1:
        raise MeasurementError("the charge changes sign more than once")
    if changes.size == 1:
        pair = [changes[0], changes[0] + 1]
        return detector.zero_of_line(offsets[pair], charges[pair]), True
    pair = sorted(np.argsort(np.abs(charges))[:2])
    return detector.zero_of_line(offsets[pair], charges[pair]), False


def _sample(values, what):
    """Mean and sample sigma of two or more finite values."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError(f"a {what} needs two or more values, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"a {what} value is nan or inf")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def spread_pct(values):
    """Three sample sigmas over the mean of a list of values, in percent."""
    mean, sigma = _sample(values, "spread")
    if not mean > 0:
        raise MeasurementError(f"the mean must be positive, not {mean!r}")
    return 300 * sigma / mean


def frequency_spread(frequencies, nominal):
    """The seeds' ring frequencies against the nominal ring's, in percent off nominal.

    Returns the sample sigma, the lowest and the highest, and the indices of the lowest and the
    highest. A ring that does not oscillate must be given as 0 Hz, so it counts as 100% slow.
    """
    if not (np.isfinite(nominal) and nominal > 0):
        raise MeasurementError(f"the nominal frequency must be a positive number, not {nominal!r}")
    values = np.asarray(frequencies, float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("a frequency spread needs one list of two or more frequencies")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError("a frequency is nan, inf or negative (give a ring that does not oscillate as 0 Hz)")
    off = 100 * (values / nominal - 1)
    low, high = int(np.argmin(off)), int(np.argmax(off))
    return float(np.std(off, ddof=1)), float(off[low]), float(off[high]), low, high


def lock_vctrl(vctrl, frequency, target, kvco):
    """Control voltage (V) at which a ring that runs at frequency (Hz) at vctrl runs at target, on the line of slope kvco (Hz/V)."""
    for name, value in (("vctrl", vctrl), ("frequency", frequency), ("target", target), ("kvco", kvco)):
        if not np.isfinite(value):
            raise MeasurementError(f"the {name} is {value!r}")
    if kvco == 0:
        raise MeasurementError("a Kvco of zero has no lock point")
    return float(vctrl + (target - frequency) / kvco)


def next_band(band, frequency, target, step):
    """The band code that brings a ring running at frequency on band nearest target, with bands step apart.

    A higher code is a slower band. The code moves by at least one and stays within 0 to 31.
    """
    for name, value in (("frequency", frequency), ("target", target), ("step", step)):
        if not (np.isfinite(value) and value > 0):
            raise MeasurementError(f"the {name} must be a positive number, not {value!r}")
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band <= 31:
        raise MeasurementError(f"the band must be a code from 0 to 31, not {band!r}")
    moves = int(round(math.log(frequency / target) / math.log(1 + step)))
    if moves == 0:
        moves = 1 if frequency > target else -1
    return int(min(31, max(0, band + moves)))


def nearest_band(frequency, band, target, step, doubt, tries):
    """The band whose frequency is nearest target, as the band search keeps it, and every band run (code: Hz).

    frequency(code) gives a band's frequency at the search's vctrl, and band is the first one run. The
    code jumps by the steps that its frequency lies from target, and a band within (1 - doubt)/2 of a
    step from target is kept without its neighbour toward target, which is run otherwise. At most tries
    more bands are run, and the nearest of those run is kept.
    """
    if not (np.isfinite(doubt) and 0 <= doubt < 1):
        raise MeasurementError(f"the doubt must lie from 0 to below 1, not {doubt!r}")
    known = {band: frequency(band)}
    current = band
    for _ in range(tries):
        found = known[current]
        stepped = next_band(current, found, target, step)
        close = abs(math.log(found / target)) < (1 - doubt) / 2 * math.log(1 + step)
        if abs(stepped - current) == 1 and close:
            break
        if stepped in known or stepped == current:
            break
        known[stepped] = frequency(stepped)
        current = stepped
    kept = min(known, key=lambda code: (abs(known[code] - target), code))
    return kept, known


def statistic(phases):
    """Mean, sample sigma and |mean| + 3 sigma (s) of the seeds' zero-charge phases."""
    mean, sigma = _sample(phases, "phase sigma")
    return mean, sigma, abs(mean) + 3 * sigma


def share(phases):
    """Mean, sample sigma and |mean| + 3 sigma (s) of the seeds that lock, and the count of those that do not (nan)."""
    phases = np.asarray(phases, float)
    if phases.ndim != 1 or np.any(np.isinf(phases)):
        raise MeasurementError("the phases must be one list of numbers, nan where a seed has no lock point")
    locked = phases[np.isfinite(phases)]
    if locked.size < 2:
        raise MeasurementError(f"only {locked.size} of {phases.size} seeds have a lock point")
    mean, sigma, static = statistic(locked)
    return mean, sigma, static, int(phases.size - locked.size)


SEED_COLUMNS = ("seed", "ring_ghz", "swing_mv", "ib_ring_ua", "ib_sspd_ua", "lock_vctrl_v", "zero_charge_ps")


def read_seeds(path):
    """Seeds, zero-charge phases (s, nan where a seed failed) and the nominal phase (s) from a mismatch run's seeds.txt."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no seed table")
    lines = path.read_text().splitlines()
    heading = [line.lstrip("# ").split() for line in lines[:2]]
    if len(heading) < 2 or heading[0][:1] != ["nominal_ps"] or len(heading[0]) != 2:
        raise MeasurementError(f"{path}: the first line does not give nominal_ps")
    try:
        nominal = float(heading[0][1]) * 1e-12
    except ValueError:
        raise MeasurementError(f"{path}: garbled nominal phase") from None
    if not np.isfinite(nominal):
        raise MeasurementError(f"{path}: the nominal phase is {nominal!r}")
    if heading[1][:len(SEED_COLUMNS)] != list(SEED_COLUMNS):
        raise MeasurementError(f"{path}: the header does not name the columns {' '.join(SEED_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: garbled row") from None
        if len(values) != len(SEED_COLUMNS):
            raise MeasurementError(f"{path}, line {number}: {len(values)} columns, {len(SEED_COLUMNS)} expected")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: no seed in the table")
    seeds, phases = np.array(rows)[:, 0], np.array(rows)[:, -1] * 1e-12
    if np.any(seeds != np.round(seeds)) or np.any(seeds < 0) or len(set(seeds)) != seeds.size:
        raise MeasurementError(f"{path}: the seeds must be distinct whole numbers")
    if np.any(np.isinf(phases)):
        raise MeasurementError(f"{path}: a phase is infinite")
    return [int(seed) for seed in seeds], phases, nominal


def worst(seeds, phases):
    """The seed whose phase has the largest magnitude, and that phase (s)."""
    seeds, phases = list(seeds), np.asarray(phases, float)
    if phases.ndim != 1 or phases.size == 0 or len(seeds) != phases.size:
        raise MeasurementError("the seeds and phases must be two lists of one equal, non-zero length")
    if not np.all(np.isfinite(phases)):
        raise MeasurementError("a phase is nan or inf")
    index = int(np.argmax(np.abs(phases)))
    return seeds[index], float(phases[index])
