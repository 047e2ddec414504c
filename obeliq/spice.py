"""ngspice runs on the kit, inside or outside a sign-off run."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from obeliq import kit, slots

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIMITS = ROOT / "signoff/obeliq.limits.toml"
DONE = "obeliq_run_complete"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def corner_header(name, temp=None, vdd=None, cwire=None, rfactor=None, cfactor=None):
    """Header of a corner as a sign-off run writes it, for runs outside one."""
    corner = corners()[name]
    params = dict(corner.get("params", {}))
    for key, value in (("rfactor", rfactor), ("cfactor", cfactor)):
        if value is not None:
            params[key] = value
    temp = corner["temp"] if temp is None else temp
    vdd = corner["vdd"] if vdd is None else vdd
    lines = [
        f"* {name} temp={temp}",
        f".include {PDK_ROOT}/asap7/models/ngspice/{MODELS[corner['process']]}",
        ".option seed=1 method=trap",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines.append(f'.include "{ROOT}/circuits/wire.sp"')
    if cwire is not None:
        lines.append(f".param cwire={cwire}")
    return "\n".join(lines) + "\n"


def header():
    """The corner's header: sign-off's own, or one built from OBELIQ_CORNER."""
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return corner_header(
        os.environ.get("OBELIQ_CORNER", "tt"),
        temp=_number(os.environ.get("OBELIQ_TEMP")),
        vdd=_number(os.environ.get("OBELIQ_VDD")),
        cwire=os.environ.get("OBELIQ_CWIRE"),
        rfactor=_number(os.environ.get("OBELIQ_RFACTOR")),
        cfactor=_number(os.environ.get("OBELIQ_CFACTOR")),
    )


def corner_value(key):
    """A corner setting (temp, vdd, rfactor, cfactor) of the current run."""
    signoff = os.environ.get(f"SIGNOFF_{key.upper()}")
    if signoff:
        return float(signoff)
    own = os.environ.get(f"OBELIQ_{key.upper()}")
    if own:
        return float(own)
    corner = corners()[os.environ.get("OBELIQ_CORNER", "tt")]
    return float(corner[key] if key in corner else corner["params"][key])


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("OBELIQ_CORNER", "tt")


def _number(text):
    return None if text in (None, "") else float(text)


# a noiseless transient leaves a symmetric latch balanced, so every bench raises one load of div2's master latch
# by 1% in its copy of the blocks, in place of the mismatch that silicon has
DIVIDER_OFFSET = 1.01
DIVIDER_LOAD = re.compile(r"^(Rap\s+vdd\s+ap\s+)\{([^}\n]*)\}", re.M | re.I)


def with_divider_offset(text):
    """Netlist text with the load Rap of every div2 definition raised by DIVIDER_OFFSET."""
    def raise_load(line):
        return f"{line.group(1)}{{({line.group(2)})*{DIVIDER_OFFSET}}}"

    def offset(block):
        raised, count = DIVIDER_LOAD.subn(raise_load, block.group(0))
        if count != 1:
            raise ValueError(f"div2 holds {count} lines of its load Rap, not one")
        return raised

    return re.sub(r"^\.subckt\s+div2\s.*?^\.ends[^\n]*\n", offset, text, flags=re.M | re.S | re.I)


def block_source(names):
    """The text of the named blocks, or of the sign-off cell netlist inside a sign-off run, with div2's offset."""
    if "SIGNOFF_NETLIST" in os.environ:
        return with_divider_offset(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    return with_divider_offset("".join((ROOT / f"circuits/{name}.sp").read_text() for name in names))


def netlist(folder, extra=""):
    """Include lines for every block and the kit cells they use.

    Inside a sign-off run the blocks come from the tool's cell netlist, which
    already holds the kit cells that the blocks instantiate; kit cells that only
    the top level or the bench uses (named in `extra`) are added from the kit.
    """
    Path(folder).mkdir(parents=True, exist_ok=True)
    blocks = Path(folder) / "blocks.sp"
    if "SIGNOFF_NETLIST" in os.environ:
        source = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        present = set(re.findall(r"^\.subckt\s+(\S+)", source, re.M | re.I))
        text = extra
    else:
        skip = {"wire.sp", "obeliq.sp"}
        files = sorted(path for path in (ROOT / "circuits").glob("*.sp") if path.name not in skip)
        source = "".join(path.read_text() for path in files)
        present = set()
        text = source + extra
    blocks.write_text(with_divider_offset(source))
    lines = [f'.include "{blocks}"']
    missing = [name for name in kit.used(text) if name not in present]
    if missing:
        cells = Path(folder) / "kitcells.sp"
        cells.write_text(kit.cells(missing))
        lines.append(f'.include "{cells}"')
    return "\n".join(lines) + "\n"


def top_text():
    return (ROOT / "circuits/obeliq.sp").read_text()


def top():
    return f'.include "{ROOT}/circuits/obeliq.sp"\n'


def run(deck, folder, name="run", timeout=None):
    """Run a deck in batch mode and return the 'name = value' figures that it printed.

    The deck's control block must echo DONE after its last analysis, because the
    kit's models can abort a transient with exit code 0.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ngbehavior=hsa\n"
        f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n"
    )
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with slots.held(), open(log, "w") as out:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
            timeout=timeout,
        )
    text = log.read_text(errors="replace")
    check_log(text, log, result.returncode)
    return figures(text)


def entry(name, main):
    """Run a bench's main and turn a failed simulation or a bad input into exit status 1."""
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


GEAR = ".option method=gear\n"


def stopped_on_step(text):
    """Whether a log is of a transient that stopped on its time step; ngspice exits 0 or 1 after one."""
    return "timestep too small" in text.lower()


def run_in_turn(folder, name, settings, run, label, stops=None, say=print):
    """run(setting) for each of settings in turn, returning the first that ends without a SimulationError.

    The log of a stopped run, folder/name.log, is kept as folder/name_LABEL.log,
    with LABEL from label(setting). With stops, only a run whose log text it
    accepts moves on to the next setting, and any other failure is raised.
    """
    failure = None
    for setting in settings:
        try:
            return run(setting)
        except SimulationError as error:
            log = Path(folder) / f"{name}.log"
            if stops is not None and not stops(log.read_text(errors="replace") if log.exists() else ""):
                raise
            kept = log.with_name(f"{name}_{label(setting)}.log")
            if log.exists():
                log.replace(kept)
            say(f"{name}: {error} (kept as {kept.name}); the next setting follows")
            failure = error
    if failure is None:
        raise ValueError(f"{name}: no setting to run")
    raise failure


def check_log(text, where="log", returncode=0):
    if returncode != 0:
        raise SimulationError(f"ngspice exited {returncode}, see {where}")
    for pattern in (r"timestep too small", r"^\s*Error", r"aborted",
                    r"could not find a valid modelname", r"unknown subckt"):
        hit = re.search(pattern, text, re.I | re.M)
        if hit:
            line = text[text.rfind("\n", 0, hit.start()) + 1:text.find("\n", hit.end())]
            raise SimulationError(f"ngspice: {line.strip()} ({where})")
    if DONE not in text:
        raise SimulationError(f"the run did not reach its end, see {where}")


def figures(text):
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return values


def wrdata(path):
    """Columns of an ngspice wrdata file as (time, [signals]).

    ngspice can write the final time point more than once, so a row whose
    time does not advance is dropped, and the first of equal times kept.
    """
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2:
        raise SimulationError(f"{path} holds no waveform")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"{path} runs backwards in time")
    data = data[np.concatenate(([True], np.diff(data[:, 0]) > 0))]
    time = data[:, 0]
    return time, [data[:, index] for index in range(1, data.shape[1], 2)]


# threshold spread of a one-fin device; a device of n fins draws sigma / sqrt(n)
SIGMA_ONE_FIN = 0.020


def subcircuit(text, name):
    """One subcircuit's definition from a netlist, continuation lines joined."""
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends[^\n]*\n", text, re.M | re.S | re.I)
    if not found:
        raise ValueError(f"subcircuit {name} not found")
    return re.sub(r"\n\+", " ", found.group(0))


def mismatched(block, name, rng, scale=1.0, nested=False):
    """A copy of a subcircuit under a new name with a threshold draw on every device, and its device count.

    Its own subcircuit instances are refused unless nested, because their
    devices would share one draw; a nested caller copies them itself.
    """
    lines = block.splitlines()
    lines[0] = re.sub(r"^(\.subckt\s+)\S+", rf"\g<1>{name}", lines[0], flags=re.I)
    devices = 0
    for index, line in enumerate(lines[1:], 1):
        if line[:1].lower() == "x" and not nested:
            raise ValueError(f"{name}: an instance inside the block can't be flattened: {line}")
        if line[:1].lower() != "n":
            continue
        device = line.split("$")[0].rstrip()
        fins = re.search(r"\bnfin=(\d+)", device, re.I)
        if not fins:
            raise ValueError(f"{name}: no nfin on {line}")
        if re.search(r"\bdelvtrand=", device, re.I):
            raise ValueError(f"{name}: delvtrand already set on {line}")
        shift = rng.normal(0.0, SIGMA_ONE_FIN / np.sqrt(int(fins.group(1))))
        lines[index] = f"{device} delvtrand={scale * shift:.6f}"
        devices += 1
    if devices == 0:
        raise ValueError(f"{name}: no devices")
    return "\n".join(lines) + "\n", devices
