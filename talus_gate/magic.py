# ---------------------------------------------------------------------------
# magic.py : batch runs of Magic with the kit's rcfile
# ---------------------------------------------------------------------------

import subprocess


class MagicError(RuntimeError):
    pass


def command(kit, script):
    rcfile = kit.path("libs.tech/magic") / f"{kit.pdk}.magicrc"
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)]


def run(kit, script, folder, minutes):
    """Run a Tcl script in Magic in folder; stdout and stderr come back as one text."""
    try:
        return subprocess.run(command(kit, script), cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError as error:
        raise MagicError("magic is not installed or not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"magic ran longer than {minutes} minutes on {script}") from error
