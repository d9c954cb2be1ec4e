"""fatcasc size: an optuna study that sizes a block, screened by the hand equations and re-checked in ngspice."""

import copy
import csv
import dataclasses
import math
import os
import shlex
import socket
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import optuna

from . import design, figures, kit, spice, tables
from .equations import amp
from .netlist import rx_amp

# Pre-layout wiring on each signal net of a candidate, as the architecture's sizing allowance
WIRING_FF = 10.0
# A trial is pruned without simulation once an equation misses a binding row by more than this share of the
# limit. At the design point the equations meet ngspice within 0.06 dB of gain, 1.3 % of bandwidth, 0.6 % of supply
# current and 4 mV of stack (Hand equations and device tables, section "Comparisons with ngspice"). Away from it
# they may stray further, so the screen leaves 5 %, which is 1 GHz of bandwidth, 70 mV of VCE and 0.5 mA of supply
# current.
SCREEN_MARGIN = 0.05
# Least normalised margin sought before the costs count. 3 % is 42 mV on the 1.4 V rows, 0.6 GHz of bandwidth.
MARGIN_GOAL = 0.03
# Weight of each cost in [0, 1]. The three together move the score by at most 0.006, less than 1 % of margin.
COST_WEIGHT = 0.002
# C/10 must still be drawn as a MIM plate (MIM.a, 1.14 um)
C_LEAST_FF = 21.0
SKEW_SIGMAS = amp.PSRR_SIGMAS
# Benches also run on the schematic without the allowance, keeping the worse figure. Wiring on the cascode bases
# shrinks the coupled dip, so the allowance alone reads vce_edge 0.10 V low at slow_cold_high.
BARE_BENCHES = ("stress", "edge")
STALE_REASON = "left running by a process that stopped"


class SizeError(Exception):
    pass


class TrialFailed(Exception):
    pass


# BLOCKS
@dataclasses.dataclass(frozen=True)
class Block:
    name: str
    netlister: object
    space: Path
    configuration: Path
    design: Path


BLOCKS = {"rx_amp": Block("rx_amp", rx_amp, kit.ROOT / "fatcasc" / "netlist" / "rx_amp_space.toml",
                          kit.ROOT / "signoff" / "rx_amp.toml", kit.ROOT / "designs" / "rx_amp.toml")}


def block(name):
    if name not in BLOCKS:
        raise SizeError(f"no search space for '{name}' (known: {', '.join(sorted(BLOCKS))})")
    return BLOCKS[name]


# ROWS
@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    sense: str
    limit: float


def _toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SizeError(f"{what} {path} cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{what} {path} is not valid TOML ({error})") from None


def rows(configuration):
    """The binding rows of a signoff configuration and of the limits file that it includes."""
    table = _toml(configuration, "configuration")
    entries = list(table.get("spec", []))
    if "include" in table:
        entries += _toml(kit.ROOT / table["include"], "limits file").get("spec", [])
    found = []
    for entry in entries:
        if entry.get("stretch"):
            continue
        senses = [sense for sense in ("min", "max") if sense in entry]
        bench, _, name = entry.get("figure", "").partition(".")
        if len(senses) != 1 or not bench or not name:
            raise SizeError(f"row {entry.get('name')!r} of {configuration} needs one of min or max and a "
                            f"figure BENCH.NAME")
        found.append(Row(entry["name"], bench, name, senses[0], float(entry[senses[0]])))
    if not found:
        raise SizeError(f"{configuration} holds no binding row")
    return found


def benches(configuration):
    """{bench: (deck, post command or None)} of a signoff configuration."""
    found = {}
    for entry in _toml(configuration, "configuration").get("bench", []):
        found[entry["name"]] = (kit.ROOT / entry["deck"], entry.get("post"))
    return found


# MARGINS
def margin(value, row):
    """Normalised margin of a figure against its row: positive when met, in units of the limit."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TrialFailed(f"{row.name} has no finite figure: {value!r}")
    if row.limit == 0:
        raise SizeError(f"row {row.name} has a limit of 0, which gives its margin no scale")
    excess = value - row.limit if row.sense == "min" else row.limit - value
    return excess / abs(row.limit)


def least_margin(values, rows_by_name):
    """(margin, row, corner) of the least margin over {(row, corner): figure}."""
    if not values:
        raise TrialFailed("no figures to judge")
    margins = {}
    for (name, corner), value in values.items():
        if name not in rows_by_name:
            raise SizeError(f"no row named {name}")
        margins[f"{name} at {corner}"] = (margin(value, rows_by_name[name]), name, corner)
    label, _ = figures.worst({label: entry[0] for label, entry in margins.items()}, "min")
    return margins[label]


# SEARCH SPACE
@dataclasses.dataclass(frozen=True)
class Variable:
    name: str
    fields: tuple
    kind: type
    low: float
    high: float
    step: float | None
    per_finger_um: float | None
    choices: tuple | None


def _bounds(fields, group, field):
    for name, kind, least, greatest in fields.get(group, []):
        if name == field:
            return kind, least, greatest
    return None


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{where} = {value!r} is not a finite number")
    return value


def load_space(path, fields):
    """The variables of a search-space file, each bound checked against the netlister's own."""
    table = _toml(path, "search space")
    known = {"name", "fields", "low", "high", "step", "choices", "width_per_finger_um"}
    found, taken = [], set()
    for index, entry in enumerate(table.get("variable", [])):
        where = f"{path}: variable {entry.get('name', index)!r}"
        unknown = sorted(set(entry) - known)
        if unknown:
            raise SizeError(f"{where} has unknown key(s) {', '.join(unknown)}")
        if not isinstance(entry.get("name"), str) or not entry["name"]:
            raise SizeError(f"{where} has no name")
        targets = entry.get("fields")
        if not isinstance(targets, list) or not targets or not all(isinstance(item, str) for item in targets):
            raise SizeError(f"{where} needs fields, a list of GROUP.FIELD")
        choices = entry.get("choices")
        if choices is not None:
            if any(side in entry for side in ("low", "high", "step")):
                raise SizeError(f"{where} has choices, so it takes no low, high or step")
            if not isinstance(choices, list) or len(choices) < 2 or len(set(choices)) != len(choices):
                raise SizeError(f"{where} needs two or more different choices")
            for choice in choices:
                _number(choice, f"{where} choice")
            low, high = min(choices), max(choices)
            choices = tuple(sorted(choices))
        else:
            low, high = (_number(entry.get(side), f"{where} {side}") for side in ("low", "high"))
            if not low < high:
                raise SizeError(f"{where} has low = {low} not below high = {high}")

        kinds = set()
        for target in targets:
            group, _, field = target.partition(".")
            bounds = _bounds(fields, group, field)
            if bounds is None:
                raise SizeError(f"{where} sets {target}, which the design point does not have")
            if target in taken:
                raise SizeError(f"{where} sets {target}, which another variable sets")
            taken.add(target)
            kind, least, greatest = bounds
            if not (least <= low and high <= greatest):
                raise SizeError(f"{where} spans {low} to {high}, outside {least} to {greatest} of {target}")
            kinds.add(kind)
        if len(kinds) != 1:
            raise SizeError(f"{where} mixes whole and real fields")
        kind = kinds.pop()

        step = entry.get("step")
        if kind is int:
            whole = [low, high] + list(choices or [])
            if step is not None or not all(isinstance(value, int) for value in whole):
                raise SizeError(f"{where} sets whole numbers, so its bounds must be whole and it takes no step")
        elif step is not None:
            _number(step, f"{where} step")
            count = (high - low) / step
            if not step > 0 or abs(count - round(count)) > 1e-6:
                raise SizeError(f"{where} step {step} does not divide {low} to {high}")

        per_finger = entry.get("width_per_finger_um")
        if per_finger is not None:
            _number(per_finger, f"{where} width_per_finger_um")
            groups = {target.partition(".")[0] for target in targets}
            if targets[0].partition(".")[2] != "ng" or len(targets) != 1:
                raise SizeError(f"{where} gives a finger width, so it must set one ng")
            width = _bounds(fields, groups.pop(), "w_um")
            if width is None or not (per_finger > 0 and width[1] <= low * per_finger and high * per_finger <= width[2]):
                raise SizeError(f"{where}: {low} to {high} fingers of {per_finger} um lie outside the width's bounds")
        if entry["name"] in {variable.name for variable in found}:
            raise SizeError(f"{where} is named twice")
        found.append(Variable(entry["name"], tuple(targets), kind, low, high, step, per_finger, choices))
    if not found:
        raise SizeError(f"{path} holds no variable")
    _coupling_floor(found, path)
    _within_tables(found, path)
    return found


def _within_tables(variables, path):
    """Every HBT size and resistor length of the space must lie on the tables that the screen reads."""
    for variable in variables:
        group, _, field = variable.fields[0].partition(".")
        try:
            if field == "nx":
                for nx in variable.choices or range(int(variable.low), int(variable.high) + 1):
                    tables.npn("typ", 27, nx, 1e-3 * nx, 1.0)
            elif field == "l_um" and group.startswith("r"):
                # Every width of the rppd table spans the same lengths
                for length in (variable.low, variable.high):
                    tables.rppd_ohm("typ", 27, 1.0, length)
        except tables.TableError as error:
            raise SizeError(f"{path}: variable {variable.name!r} leaves the tables: {error}") from None


def _coupling_floor(variables, path):
    for variable in variables:
        if set(variable.fields) & {"cc.w_um", "cc.l_um"}:
            if set(variable.fields) != {"cc.w_um", "cc.l_um"}:
                raise SizeError(f"{path}: variable {variable.name!r} must set cc.w_um and cc.l_um together, "
                                f"because the coupling plates are square")
            least = tables.cmim_ff("typ", variable.low, variable.low)
            if least < C_LEAST_FF:
                raise SizeError(f"{path}: variable {variable.name!r} reaches {least:.1f} fF, below the "
                                f"{C_LEAST_FF:g} fF that C/10 needs")


def suggest(trial, variable):
    if variable.choices:
        return trial.suggest_categorical(variable.name, list(variable.choices))
    if variable.kind is int:
        return trial.suggest_int(variable.name, int(variable.low), int(variable.high))
    return trial.suggest_float(variable.name, variable.low, variable.high, step=variable.step)


def point_of(base, variables, values):
    """The base design point with each variable's fields set from values."""
    point = copy.deepcopy(base)
    for variable in variables:
        value = values[variable.name]
        value = int(value) if variable.kind is int else round(float(value), 9)
        for target in variable.fields:
            group, _, field = target.partition(".")
            point[group][field] = value
        if variable.per_finger_um is not None:
            point[variable.fields[0].partition(".")[0]]["w_um"] = round(value * variable.per_finger_um, 9)
    return point


def values_of(point, variables):
    """The variables' values in a design point, or None when one lies off the space."""
    found = {}
    for variable in variables:
        group, _, field = variable.fields[0].partition(".")
        value = point[group][field]
        if not variable.low <= value <= variable.high or (variable.choices and value not in variable.choices):
            return None
        if variable.per_finger_um is not None and not math.isclose(point[group]["w_um"],
                                                                    value * variable.per_finger_um):
            return None
        found[variable.name] = value
    return found


# COSTS
def device_area_um2(point):
    """Drawn area of the resistors, capacitors and MOS of a design point. The HBTs and the spacing are left out."""
    area = 0.0
    for entries in point.values():
        if isinstance(entries, dict) and "w_um" in entries:
            area += entries["w_um"] * entries["l_um"] * entries.get("count", 1)
    return area


def coupling_ff(point):
    return tables.cmim_ff("typ", point["cc"]["w_um"], point["cc"]["l_um"])


# SCREEN
def screen(point, corners, rows_by_name):
    """{(row, corner): figure} from the hand equations, corner by corner, stopping at the first corner where a
    row misses by more than SCREEN_MARGIN. Returns the figures and the (margin, row, corner) that prunes, or None."""
    wiring_f = 1e-15 * WIRING_FF
    found = {}
    with amp.remembered():
        for corner in corners:
            if "ic_density" in rows_by_name:
                found["ic_density", corner.name] = amp.whole_tail_per_emitter_ma(point, corner)
                least = least_margin({("ic_density", corner.name): found["ic_density", corner.name]}, rows_by_name)
                if least[0] < -SCREEN_MARGIN:
                    return found, least
            bias = amp.operating_point(point, corner)
            held = [amp.stack(point, corner, sign * amp.HELD_V) for sign in (1, -1)]
            # Peaks of the stack without wiring, whose dip is the larger. The edge row is judged on the whole-tail
            # bound, which lies above the edge bench at every corner, and not on amp.edge_vce, which reads a few mV
            # below it at the cold corners (design review case 23).
            peak = amp.peak_vce2(point, corner)
            here = {
                "gain": amp.gain_db(point, corner, wiring_f, bias),
                "bandwidth": amp.bandwidth_ghz(point, corner, wiring_f, bias),
                "supply_current": amp.supply_current_at(point, corner),
                "ic_density": amp.ic_density_ma(point, corner)[1],
                "vce": max([peak["vce2_v"]] + [value for state in held for key, value in state.items()
                                               if key.startswith("vce_")]),
                "vce_edge": peak["vce2_whole_tail_v"],
                "psrr": amp.psrr_db(point, corner)[1],
            }
            for name, value in here.items():
                if name in rows_by_name:
                    found[name, corner.name] = value
            least = least_margin({key: found[key] for key in found if key[1] == corner.name}, rows_by_name)
            if least[0] < -SCREEN_MARGIN:
                return found, least
    return found, None


# RE-CHECK IN NGSPICE
def _cells(point, folder, netlister):
    """Schematics of a candidate with the wiring allowance (the block, its C = 0 cell and the two PSRR skews), and
    the block without it."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = {"rx_amp": netlister.subcircuit(point, wiring_ff=WIRING_FF),
             "rx_amp_c0": netlister.subcircuit(point, name="rx_amp_c0", coupling=False, wiring_ff=WIRING_FF),
             "rx_amp_bare": netlister.subcircuit(point)}
    for sign, label in ((1, "plus"), (-1, "minus")):
        parts, _ = amp.skewed_parts(point, sign, SKEW_SIGMAS)
        cells[f"rx_amp_{label}"] = netlister.subcircuit(point, wiring_ff=WIRING_FF, skew=parts)
    paths = {}
    for name, text in cells.items():
        paths[name] = folder / f"{name}.spice"
        paths[name].write_text(f"* {name}: candidate written by fatcasc size\n" + text)
    return paths


def _post(command, folder, schematic):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), STRESS_SCHEMATIC=str(schematic))
    try:
        done = subprocess.run(shlex.split(command), cwd=kit.ROOT, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise TrialFailed(f"post script {command!r} did not run: {error}") from None
    if done.returncode != 0:
        raise TrialFailed(f"post script {command!r} failed: {done.stderr.strip() or done.stdout.strip()}")
    try:
        return spice.figures(done.stdout)
    except spice.SpiceError as error:
        raise TrialFailed(f"post script {command!r}: {error}") from None


def q1p_area(body, area):
    """A bench body whose control block first sets the area factor of Q1P's VBIC transistor, as the kit's
    mismatch card does through qarea."""
    skewed = body.replace(".control\n", f".control\nalter @q.xdut.xq1p.qnpn13g2[area] = {area}\n", 1)
    if skewed == body:
        raise TrialFailed("the bench has no .control block to set Q1P's area in")
    return skewed


def recheck(point, corners, rows_list, pool, folder, configuration, netlister, decks=None):
    """{(row, corner): figure} of the block's own benches on the candidate's schematics at every corner.

    decks replaces the deck of a named bench. Any failed run, missing figure, NaN or inf raises TrialFailed.
    """
    folder = Path(folder)
    cells = _cells(point, folder / "cells", netlister)
    known = benches(configuration)
    known.update({name: (Path(deck), known.get(name, (None, None))[1]) for name, deck in (decks or {}).items()})
    needed = sorted({row.bench for row in rows_list})
    missing = [name for name in needed if name not in known]
    if missing:
        raise SizeError(f"{configuration} has no bench {', '.join(missing)}")

    runs, labels = [], []
    for corner in corners:
        for name in needed:
            try:
                body = spice.deck_body(known[name][0])
            except (OSError, spice.SpiceError) as error:
                raise TrialFailed(f"bench {name}: {error}") from None
            if name == "psrr":
                for sign, label in ((1, "plus"), (-1, "minus")):
                    _, area = amp.skewed_parts(point, sign, SKEW_SIGMAS)
                    runs.append((corner, q1p_area(body, area), [cells[f"rx_amp_{label}"]], None, None))
                    labels.append((name, corner.name, f"skew {label}"))
                continue
            used = [cells["rx_amp"], cells["rx_amp_c0"]] if name == "boost" else [cells["rx_amp"]]
            runs.append((corner, body, used, None, None))
            labels.append((name, corner.name, ""))
            if name in BARE_BENCHES:
                runs.append((corner, body, [cells["rx_amp_bare"]], None, None))
                labels.append((name, corner.name, "bare"))

    printed = {}
    top = folder / "runs"
    for (name, corner_name, label), result in zip(labels, pool.run(runs, top)):
        where = f"{name} at {corner_name}" + (f", {label}" if label else "")
        if isinstance(result, Exception):
            raise TrialFailed(f"{where}: {result}")
        values = dict(result.figures)
        post = known[name][1]
        if post:
            values.update(_post(post, result.folder, cells["rx_amp"]))
        printed.setdefault((name, corner_name), []).append((where, values))

    found = {}
    for row in rows_list:
        for corner in corners:
            readings = []
            for where, values in printed[row.bench, corner.name]:
                if row.figure not in values:
                    raise TrialFailed(f"{where} printed no {row.figure}")
                readings.append(values[row.figure])
            found[row.name, corner.name] = readings[0] if len(readings) == 1 else (
                min(readings) if row.sense == "min" else max(readings))
    return found


# SCORE
def score(least, costs):
    """The objective: the least margin while a row misses, then the margin up to MARGIN_GOAL plus the savings."""
    if least < 0:
        return least
    return min(least, MARGIN_GOAL) + COST_WEIGHT * sum(1 - min(1.0, max(0.0, cost)) for cost in costs.values())


def costs_of(point, found, rows_by_name, bottom, top):
    """Supply current at its worst corner over the row's limit, and area and C from 0 at the space's smallest
    point to 1 at its largest."""
    icc = max(value for (name, _), value in found.items() if name == "supply_current")

    def spread(measure):
        return (measure(point) - measure(bottom)) / (measure(top) - measure(bottom))

    return {"supply_current": icc / rows_by_name["supply_current"].limit, "area": spread(device_area_um2),
            "coupling": spread(coupling_ff)}


def space_ends(base, variables):
    """The space's smallest and largest points."""
    return tuple(point_of(base, variables, {variable.name: getattr(variable, side) for variable in variables})
                 for side in ("low", "high"))


# STUDY
def open_storage(url, default_folder):
    if url is None:
        default_folder.mkdir(parents=True, exist_ok=True)
        url = f"sqlite:///{default_folder / 'studies.db'}"
    try:
        return optuna.storages.RDBStorage(url), url
    except Exception as error:  # noqa: BLE001 (optuna raises the database driver's own errors)
        raise SizeError(f"the storage {url} cannot be opened: {type(error).__name__}: {error}") from None


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def mark_stale(study):
    """Fail the trials left RUNNING by a stopped process of this host. Another host's trials are left alone."""
    host = socket.gethostname()
    marked = []
    for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)):
        owner, pid = trial.user_attrs.get("host"), trial.user_attrs.get("pid")
        if owner is None or (owner == host and (pid is None or not _alive(pid))):
            study._storage.set_trial_user_attr(trial._trial_id, "reason", STALE_REASON)
            study._storage.set_trial_state_values(trial._trial_id, optuna.trial.TrialState.FAIL)
            marked.append(trial.number)
    return marked


def taken(study):
    """Trials that have started, which the trial count covers. An enqueued trial waits and is not counted."""
    return [trial for trial in study.get_trials(deepcopy=False) if trial.state != optuna.trial.TrialState.WAITING]


def sampler_seed(seed, finished):
    return int(np.random.SeedSequence([seed, finished]).generate_state(1)[0])


def open_study(storage, name, seed, block_name):
    """The study, created or resumed, with stale trials failed and the sampler reseeded.

    Returns the study, whether it was resumed and the trials that were failed as stale."""
    try:
        study = optuna.create_study(storage=storage, study_name=name, direction="maximize", load_if_exists=True)
    except Exception as error:  # noqa: BLE001 (optuna raises the database driver's own errors)
        raise SizeError(f"the study {name} cannot be opened: {type(error).__name__}: {error}") from None
    attributes = study.user_attrs
    if "seed" not in attributes:
        study.set_user_attr("seed", seed)
        study.set_user_attr("block", block_name)
    elif attributes["seed"] != seed or attributes.get("block") != block_name:
        raise SizeError(f"the study {name} sizes {attributes.get('block')} with seed {attributes['seed']}, "
                        f"not {block_name} with seed {seed}")
    finished_before = len(taken(study))
    marked = mark_stale(study) if finished_before else []
    running = len(study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)))
    finished = finished_before - running
    reseeded = sampler_seed(seed, finished)
    study.sampler = optuna.samplers.TPESampler(seed=reseeded)
    if finished_before:
        resumes = list(attributes.get("resumes", []))
        resumes.append({"at_trial": finished, "sampler_seed": reseeded, "marked_failed": marked})
        study.set_user_attr("resumes", resumes)
    return study, bool(finished_before), marked


def _line(trial_number, state, detail, study, trials):
    counts = {state_name: 0 for state_name in ("PRUNED", "FAIL", "COMPLETE")}
    best = None
    for trial in study.get_trials(deepcopy=False):
        if trial.state.name in counts:
            counts[trial.state.name] += 1
        if trial.state.name == "COMPLETE" and (best is None or trial.user_attrs["margin"] > best):
            best = trial.user_attrs["margin"]
    shown = "none" if best is None else f"{best:+.4f}"
    done = sum(counts.values())
    return (f"trial {trial_number} {state}: {detail} | {done}/{trials} done, {counts['PRUNED']} pruned, "
            f"{counts['FAIL']} failed, {counts['COMPLETE']} complete, best margin {shown}")


def evaluate(trial, base, variables, corners, rows_list, pool, folder, configuration, netlister, decks=None):
    """Judge one trial: screen, then re-check. Returns (state, detail) and tells nothing."""
    rows_by_name = {row.name: row for row in rows_list}
    values = {variable.name: suggest(trial, variable) for variable in variables}
    point = point_of(base, variables, values)
    design.check(point, netlister.FIELDS, base["cell"], f"trial {trial.number}")

    try:
        screened, pruned = screen(point, corners, rows_by_name)
    except (ValueError, tables.TableError) as error:
        raise TrialFailed(f"equations: {error}") from None
    trial.set_user_attr("screen", {f"{name}@{corner}": value for (name, corner), value in screened.items()})
    if pruned is not None:
        least, name, corner = pruned
        trial.set_user_attr("margin", least)
        trial.set_user_attr("worst", f"{name} at {corner}")
        return "pruned", f"screen: {name} at {corner}, margin {least:+.4f}"

    found = recheck(point, corners, rows_list, pool, folder, configuration, netlister, decks)
    least, name, corner = least_margin(found, rows_by_name)
    costs = costs_of(point, found, rows_by_name, *space_ends(base, variables))
    trial.set_user_attr("figures", {f"{row}@{where}": value for (row, where), value in found.items()})
    trial.set_user_attr("margin", least)
    trial.set_user_attr("worst", f"{name} at {corner}")
    trial.set_user_attr("costs", costs)
    return score(least, costs), f"margin {least:+.4f} ({name} at {corner})"


def size(block_name, trials, seed, storage=None, study_name=None, jobs=None, corner_names=None, output=None,
         base=None, decks=None, say=print):
    """Run or resume a study until it holds trials trials. Returns the study."""
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        raise SizeError(f"the trial count must be a positive whole number, not {trials!r}")
    entry = block(block_name)
    variables = load_space(entry.space, entry.netlister.FIELDS)
    rows_list = rows(entry.configuration)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    every = kit.corners(block_name)
    if corner_names:
        every_name = [corner.name for corner in every]
        unknown = [name for name in corner_names if name not in every_name]
        if unknown:
            raise SizeError(f"{block_name} has no corner {', '.join(unknown)}")
        corners = [corner for corner in every if corner.name in corner_names]
    else:
        corners = every
    base_point = entry.netlister.read(base or entry.design)
    name = study_name or block_name
    output = Path(output or kit.ROOT / "build" / "size")
    store, url = open_storage(storage, output)
    study, resumed, marked = open_study(store, name, seed, block_name)
    if resumed:
        say(f"resumed study {name} at trial {len(taken(study))} of {trials}"
            + (f", trials {', '.join(map(str, marked))} failed as {STALE_REASON}" if marked else ""))
    elif values_of(base_point, variables) is not None:
        study.enqueue_trial(values_of(base_point, variables))

    with spice.Pool(jobs) as pool:
        say(f"study {name} in {url}: {trials} trials, seed {seed}, {pool.size} ngspice workers, corners "
            f"{', '.join(corner.name for corner in corners)}")
        while len(taken(study)) < trials:
            trial = study.ask()
            trial.set_user_attr("host", socket.gethostname())
            trial.set_user_attr("pid", os.getpid())
            folder = output / name / f"trial_{trial.number}"
            try:
                outcome, detail = evaluate(trial, base_point, variables, corners, rows_list, pool, folder,
                                           entry.configuration, entry.netlister, decks)
            except (TrialFailed, spice.SpiceError, design.DesignError) as error:
                trial.set_user_attr("reason", str(error))
                study.tell(trial, state=optuna.trial.TrialState.FAIL)
                say(_line(trial.number, "failed", str(error), study, trials))
                continue
            if outcome == "pruned":
                study.tell(trial, state=optuna.trial.TrialState.PRUNED)
                say(_line(trial.number, "pruned", detail, study, trials))
            else:
                study.tell(trial, outcome)
                say(_line(trial.number, "complete", f"{detail}, score {outcome:.4f}", study, trials))
    return study


# RESULTS
def best_trial(study):
    complete = [trial for trial in study.get_trials(deepcopy=False)
                if trial.state == optuna.trial.TrialState.COMPLETE]
    if not complete:
        raise SizeError(f"the study {study.study_name} has no completed trial")
    return max(complete, key=lambda trial: (trial.value, -trial.number))


def _shown(value):
    return round(value, 9) if isinstance(value, float) else value


def write_results(study, block_name, output, base=None, write=False, say=print):
    """build/size/BLOCK.toml from the best trial and BLOCK_trials.csv of every trial. write also replaces the
    committed design point, once the best trial meets every binding row."""
    entry = block(block_name)
    variables = load_space(entry.space, entry.netlister.FIELDS)
    base_point = entry.netlister.read(base or entry.design)
    output = Path(output or kit.ROOT / "build" / "size")
    output.mkdir(parents=True, exist_ok=True)

    table = output / f"{block_name}_trials.csv"
    names = [variable.name for variable in variables]
    with open(table, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["trial", "state", "score", "margin", "worst", "reason", *names])
        for trial in study.get_trials(deepcopy=False):
            attributes = trial.user_attrs
            writer.writerow([trial.number, trial.state.name, "" if trial.value is None else f"{trial.value:.6f}",
                             "" if "margin" not in attributes else f"{attributes['margin']:.6f}",
                             attributes.get("worst", ""), attributes.get("reason", ""),
                             *[_shown(trial.params.get(name, "")) for name in names]])
    say(f"wrote {table}")

    best = best_trial(study)
    point = point_of(base_point, variables, best.params)
    design.check(point, entry.netlister.FIELDS, block_name, f"trial {best.number}")
    margin_value = best.user_attrs["margin"]
    header = (f"# generated by fatcasc size {block_name} from trial {best.number} of study {study.study_name}, "
              f"least margin {margin_value:+.4f} ({best.user_attrs['worst']})\n")
    result = output / f"{block_name}.toml"
    result.write_text(header + design.dumps(point))
    say(f"wrote {result}")
    if write:
        if margin_value < 0:
            raise SizeError(f"trial {best.number} misses {best.user_attrs['worst']} (margin {margin_value:+.4f}), "
                            f"so {entry.design} is left as it is")
        entry.design.write_text(header + design.dumps(point))
        say(f"wrote {entry.design}")
    return result
