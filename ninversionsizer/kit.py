"""Where the process kit and its tools are found."""

import os
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent
LIMITS = "signoff/mixer.limits.toml"
CONFIG = "signoff/mixer.toml"

# The kit's corner libraries name these sections res_typ and cap_typ
TYPICAL = "typ"

LOG_TAIL = 20


class KitError(RuntimeError):
    pass


class KlayoutError(RuntimeError):
    pass


def pdk_root():
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise KitError("PDK_ROOT is not set")
    path = Path(value)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT {path} is not a folder")
    return path


def kit_dir(name=KIT):
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit {name} is missing: {path} is not a folder")
    return path


def environment(name=KIT):
    kit = kit_dir(name)
    ngspice = kit / "libs.tech" / "ngspice"
    klayout_path = kit / "libs.tech" / "klayout"
    for needed in (ngspice / "osdi" / "psp103.osdi",
                   klayout_path / "python" / "sg13g2_pycell_lib"):
        if not needed.exists():
            raise KitError(f"kit {name} is incomplete: {needed} is missing")

    # The machine's PDK names another kit, and the kit's .spiceinit expands $PDK.
    env = dict(os.environ)
    env.update(PDK=name, PDK_ROOT=str(kit.parent), SPICE_USERINIT_DIR=str(ngspice),
               KLAYOUT_PATH=str(klayout_path), OMP_NUM_THREADS="1")
    return env


def corners(limits_path=LIMITS, required=True, kind="limits file"):
    path = ROOT / limits_path
    try:
        with path.open("rb") as handle:
            limits = tomllib.load(handle)
    except FileNotFoundError as error:
        raise KitError(f"{kind} {path} is missing") from error
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{kind} {path} is garbled: {error}") from error

    entries = limits.get("corner", [] if not required else None)
    if not isinstance(entries, list) or (required and not entries):
        raise KitError(f"{kind} {path} has no [[corner]]")
    try:
        return [{"name": entry["name"], "process": entry["process"],
                 "vdd": entry["vdd"], "temp": entry["temp"],
                 "res": entry.get("res", TYPICAL), "cap": entry.get("cap", TYPICAL),
                 "params": dict(entry.get("params", {}))}
                for entry in entries]
    except (KeyError, TypeError) as error:
        raise KitError(f"limits file {path} has a corner without {error}") from error


def all_corners(limits_path=LIMITS, config_path=CONFIG):
    """Corners of the specification, then those that the sign-off configuration adds."""
    return corners(limits_path) + corners(config_path, required=False, kind="configuration")


def klayout(script, variables, env):
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    if shutil.which("klayout", path=env.get("PATH")) is None:
        raise KlayoutError("klayout is not on PATH")

    # The kit's PCell library writes its modules to fixed names in the temporary folder and
    # deletes them after loading, so two KLayout runs that start together break each other.
    with tempfile.TemporaryDirectory(prefix="klayout-", dir=env.get("TMPDIR")) as scratch:
        result = subprocess.run(command, env={**env, "TMPDIR": scratch}, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-LOG_TAIL:])
        raise KlayoutError(f"klayout {script} exited with {result.returncode}\n{tail}")
    return result.stdout


def revision(paths, root=ROOT):
    """Short hash of HEAD, marked when any of the paths differs from it or holds new files."""
    def git(*arguments):
        # no optional locks, because the tree may belong to another job
        command = ["git", "--no-optional-locks", "-C", str(root), *arguments]
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError:
            raise KitError("git is not on PATH") from None
        if result.returncode != 0:
            raise KitError(f"git {' '.join(arguments)} in {root} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    return f"{head} + uncommitted changes" if git("status", "--porcelain", "--", *paths) else head


def write_atomically(path, text):
    """Writes a report whole or not at all, through a partial file renamed into place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def cores():
    """Cores this process may run on, which taskset can narrow below os.cpu_count()."""
    return len(os.sched_getaffinity(0))
