# ngspice runs: corners, model lines, one batch process per deck

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
VALUE = re.compile(r"^(\S+) = (\S+)$")


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def _toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise SpiceError(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from None


def corners(limits="signoff/valley.limits.toml"):
    """The specification's corners by name."""
    found = {}
    for entry in _toml(limits).get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{limits}: corner {entry.get('name', '?')} lacks or garbles {error}") from None
        found[corner.name] = corner
    if not found:
        raise SpiceError(f"{limits}: no [[corner]]")
    return found


def options(config="signoff/valley.toml"):
    """The [spice] options that every deck of the project and of signoff uses."""
    text = _toml(config).get("spice", {}).get("options")
    if not text:
        raise SpiceError(f"{config}: no [spice] options")
    return text


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MODELS).is_file():
        raise SpiceError(f"PDK_ROOT does not hold {MODELS}")
    return root


def section(library, name):
    """The lines of one .lib section, with its includes made absolute."""
    library = Path(library)
    try:
        text = library.read_text()
    except OSError as error:
        raise SpiceError(f"{library}: cannot read: {error.strerror}") from None
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if not inside:
            inside = keyword == ".lib" and len(words) == 2 and words[1] == name
            continue
        if keyword == ".endl":
            return lines
        if keyword in (".include", ".inc"):
            if len(words) != 2:
                raise SpiceError(f"{library}: section {name} holds '{line.strip()}', which is not read here")
            path = Path(words[1].strip("\"'"))
            lines.append(f".include {path if path.is_absolute() else library.parent / path}")
        elif keyword == ".lib":
            raise SpiceError(f"{library}: section {name} holds '{line.strip()}', which is not read here")
        else:
            lines.append(line)
    if inside:
        raise SpiceError(f"{library}: section {name} has no .endl")
    raise SpiceError(f"{library}: no section {name}")


def header(corner, spice_options):
    """Model, option and temperature lines of a deck at a corner."""
    # Give the corner's section of the combined library line by line: ngspice reads '.lib FILE SECTION'
    # in about 10 s, and the same files included one by one in under half a second.
    return [
        f"* section {corner.process} of {pdk_root()}/{MODELS}",
        *section(Path(pdk_root(), MODELS), corner.process),
        f".option {spice_options}",
        f".temp {corner.temp:g}",
    ]


def _missing(error):
    """Whether starting ngspice failed because no ngspice is on PATH."""
    return isinstance(error, FileNotFoundError) and error.filename == "ngspice"


def version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except OSError as error:
        if _missing(error):
            raise SpiceError("ngspice is not installed or not on PATH; cannot read its version") from None
        raise SpiceError(f"cannot start ngspice -v: {error.strerror}") from None
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise SpiceError("ngspice -v printed no version")
    return f"ngspice-{match.group(1)}"


def run(deck, folder, name):
    """Run one deck in batch mode in its own folder; return what it printed."""
    return run_counted(deck, folder, name)[0]


def run_counted(deck, folder, name):
    """Run one deck as run does; return what it printed and the CPU seconds that ngspice took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # write the output to files and reap ngspice with wait4, which gives this one child's CPU time
    printed = folder / f"{name}.out"
    try:
        with open(printed, "w") as stdout, open(log, "w") as stderr:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=stdout, stderr=stderr,
                                       stdin=subprocess.DEVNULL, env=environment)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except OSError as error:
        # name the missing program, since a bare "No such file or directory" reads as a missing deck
        if _missing(error):
            raise SpiceError(f"ngspice is not installed or not on PATH; cannot run {path}") from None
        raise SpiceError(f"cannot start ngspice for {path}: {error.strerror}") from None
    output = printed.read_text(errors="replace")
    errors_text = log.read_text(errors="replace")
    printed.unlink()
    log.write_text(output + errors_text)
    # an analysis that gives up prints its reason and carries on with the next command
    errors = [line for line in (output + errors_text).splitlines()
              if re.match(r"\s*(Error|ERROR)\b", line) or "no such vector" in line or "Timestep too small" in line
              or "simulation(s) aborted" in line]
    if process.returncode != 0 or errors:
        first = errors[0].strip() if errors else f"exit status {process.returncode}"
        raise SpiceError(f"ngspice failed on {path} ({first}); see {log}")
    return output, usage.ru_utime + usage.ru_stime


def delivered(levels, currents, vdd, supplies=("VPWR", "VPB")):
    """Power that the supply and input sources deliver, and the inputs' part of it."""
    # ngspice gives a source's current from its + node through it, so a delivering source reads negative
    supply = sum(-vdd * currents[pin] for pin in supplies)
    inputs = sum(-vdd * level * currents[pin] for pin, level in levels.items())
    return supply + inputs, inputs


def values(text):
    """Every 'name = number' line that a deck printed, in order."""
    found = []
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            found.append((match.group(1), match.group(2)))
    return found
