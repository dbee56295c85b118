"""Batch ngspice runs whose log is checked for errors."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ERROR_LINE = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such command|is not a valid .* line, ignored|unable to open|cannot open|too (few|many) parameters for subcircuit"
    r"|transient op|could not find|undefined parameter|no such vector",
    re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


CODE_CARD = re.compile(r"(?im)^(\s*\.param\s+code\s*=\s*)\S+(.*)$")
INCLUDE_CARD = re.compile(r"(?im)^(\s*\.(?:include|inc|lib)\s+)([\"']?)([^\s\"']+)\2(.*)$")


def anchored_includes(text, folders, leave_out=()):
    """text with each relative .include or .lib path made absolute, from the first folder that holds it.

    A deck run in $SIGNOFF_DIR could not resolve a path relative to its own folder. Includes
    of the files in leave_out are dropped; one that no folder holds is an error.
    """
    dropped = {Path(path).resolve() for path in leave_out}
    lines = []
    for line in text.splitlines():
        match = INCLUDE_CARD.match(line)
        if not match or Path(match[3]).is_absolute():
            lines.append(line)
            continue
        found = next((Path(folder, match[3]).resolve() for folder in folders if Path(folder, match[3]).is_file()), None)
        if found is None:
            raise ValueError(f"{line.strip()}: no such file in {', '.join(str(folder) for folder in folders)}")
        if found not in dropped:
            lines.append(f"{match[1]}{match[2]}{found}{match[2]}{match[4]}")
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def environment(name):
    """A variable that signoff sets for a command bench; a missing one is an error."""
    value = os.environ.get(name)
    if not value:
        raise ValueError(f"${name} is not set")
    return value


def gain_code(default=6):
    """The gain code of a command bench's run: $SIGNOFF_CODE where signoff sets it, else default."""
    value = os.environ.get("SIGNOFF_CODE", "").strip()
    if not value:
        return default
    try:
        number = float(value)
    except ValueError:
        raise ValueError(f"$SIGNOFF_CODE is not a number: {value!r}") from None
    if number != int(number) or not 0 <= number <= 6:
        raise ValueError(f"$SIGNOFF_CODE is not a gain code from 0 to 6: {value!r}")
    return int(number)


def with_code(text, code):
    """A deck's text with its one `.param code=` card set to code."""
    text, count = CODE_CARD.subn(rf"\g<1>{code}\g<2>", text)
    if count != 1:
        raise ValueError(f"a deck needs exactly one .param code card, has {count}")
    return text


def log_errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def run_ngspice(deck, log=None, timeout=1800):
    """Run ngspice -b on deck in the deck's folder, keep the log, and return its text.

    Raises SimulationError on a non-zero exit, a time-out or any error line.
    """
    deck = Path(deck).resolve()
    log = Path(log) if log else deck.with_suffix(".log")
    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError("ngspice is not on PATH")
    try:
        done = subprocess.run([program, "-b", str(deck)], cwd=deck.parent, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        log.write_text(output if isinstance(output, str) else output.decode(errors="replace"))
        raise SimulationError(f"ngspice ran over {timeout} s on {deck.name}; see {log}") from None
    log.write_text(done.stdout)
    found = log_errors(done.stdout)
    if found:
        raise SimulationError(f"ngspice on {deck.name}: {found[0]}" + (f" (and {len(found) - 1} more)" if len(found) > 1 else "") + f"; see {log}")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {deck.name}; see {log}")
    return done.stdout
