# ==============================================================================
# runcache.py          shared results of identical ngspice runs
# ==============================================================================

import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

VARIABLE = "KOTEP_RUN_CACHE"
KIT_PREFIX = "sky130_"

INLINE  = re.compile(r"\s[$;]\s?")
INCLUDE = re.compile(r'^\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$', re.I)


class CacheError(RuntimeError):
    pass


def folder(environ=None):
    """The cache folder that make signoff hands the benches, or None to run every deck."""
    environ = os.environ if environ is None else environ
    value = environ.get(VARIABLE, "")
    return Path(value) if value else None


# ------------------------------------------------------------------------------
# Key
# ------------------------------------------------------------------------------
# A key holds the deck's own lines, the top level of every file that it
# includes and the subcircuits that its instances reach. Comments and line
# breaks are dropped, so two benches' copies of one cell share a key, and a
# planted fault in one cell changes only the keys of runs that reach it.
# The kit's files and any file named by .lib are keyed by their path alone,
# and a deck must read every other input through .include, since nothing
# else it opens is keyed.

def logical_lines(text):
    """Lines with continuations joined, comments dropped and spaces collapsed.

    Outside .control a '$' or ';' after a space starts a comment, as in
    ngspice; inside, '$' names a variable, so those lines are kept whole."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not control:
            line = INLINE.split(line, 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if line.startswith("+") and lines and not control:
            lines[-1] += " " + line[1:].strip()
            continue
        control = (control or low.startswith(".control")) and not low.startswith(".endc")
        lines.append(" ".join(line.split()))
    return lines


def kit_path(path):
    root = os.environ.get("PDK_ROOT")
    return bool(root) and str(path).startswith(str(Path(root)) + os.sep)


def resolve(name, here, folder):
    path = Path(name)
    if path.is_absolute():
        return path
    for base in (here, folder):
        if (base / path).is_file():
            return base / path
    return folder / path


def gather(text, here, folder, top, pool, seen, relative):
    """Split text into top-level lines and subcircuit bodies, following non-kit includes."""
    stack = []
    for line in logical_lines(text):
        match = INCLUDE.match(line)
        if match and not stack:
            path = resolve(match.group(1), here, folder)
            if kit_path(path) or not path.is_file():
                top.append(line)
                continue
            if here == folder and not Path(match.group(1)).is_absolute():
                relative.append(match.group(1))
            real = path.resolve()
            if real in seen:
                continue
            seen.add(real)
            gather(path.read_text(errors="replace"), path.parent, folder, top, pool, seen, relative)
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            stack.append([line])
        elif low.startswith(".ends") and stack:
            body = stack.pop()
            body.append(line)
            words = body[0].split()
            if len(words) < 2:
                raise CacheError(f"subcircuit without a name: {body[0]}")
            pool.setdefault(words[1].lower(), []).append("\n".join(body))
            if stack:
                stack[-1].extend(body)
        elif stack:
            stack[-1].append(line)
        else:
            top.append(line)
    if stack:
        raise CacheError(f"unclosed subcircuit {stack[-1][0]}")


def instance_cells(lines):
    """Subcircuit names of the X lines among lines."""
    names = []
    for line in lines:
        if line[:1] not in "xX":
            continue
        words = [word for word in re.sub(r"\s*=\s*", "=", line).split()[1:] if "=" not in word]
        if words:
            names.append(words[-1].lower())
    return names


def reached(top, pool):
    """Names of the subcircuits that top reaches, or None where an instance names an unknown cell."""
    found, queue = set(), instance_cells(top)
    while queue:
        name = queue.pop()
        if name in found:
            continue
        if name not in pool:
            if name.startswith(KIT_PREFIX):
                continue
            return None
        found.add(name)
        for body in pool[name]:
            queue += instance_cells(body.splitlines()[1:-1])
    return found


def run_key(folder, deck, extra=""):
    """Hex key of a deck written into folder, and the relative includes it reads from there."""
    folder = Path(folder)
    top, pool, relative = [], {}, []
    gather(deck, folder, folder, top, pool, set(), relative)
    names = reached(top, pool)
    if names is None:
        names = set(pool)
    digest = hashlib.sha256()
    for part in [extra, *top] + [body for name in sorted(names) for body in [name, *pool[name]]]:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest(), relative


# ------------------------------------------------------------------------------
# Shared run
# ------------------------------------------------------------------------------

def copy_into(source, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    spare = target.with_name(f".{target.name}.{os.getpid()}")
    shutil.copyfile(source, spare)
    os.replace(spare, target)


def shared_run(cache, folder, deck_name, deck, spiceinit, simulate, extra=""):
    """Run deck once for every folder that asks for the same key.

    simulate(work) runs ngspice on deck_name in the folder work and returns
    (log, exit code). The first caller of a key runs it in the cache; every
    caller then gets the files that run wrote, copied into its own folder,
    and the run's log and exit code with a flag that says whether it ran."""
    folder = Path(folder)
    key, relative = run_key(folder, deck, extra + spiceinit)
    entry = Path(cache) / key
    entry.mkdir(parents=True, exist_ok=True)
    work = entry / "work"
    ran = False
    with open(entry / "lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        if not (entry / "done").is_file():
            shutil.rmtree(work, ignore_errors=True)
            work.mkdir()
            (work / ".spiceinit").write_text(spiceinit)
            (work / deck_name).write_text(deck)
            inputs = {".spiceinit", deck_name}
            for name in relative:
                copy_into(folder / name, work / name)
                inputs.add(str(Path(name)))
            log, code = simulate(work)
            outputs = sorted(str(path.relative_to(work)) for path in work.rglob("*")
                             if path.is_file() and str(path.relative_to(work)) not in inputs)
            (entry / "log").write_text(log)
            (entry / "code").write_text(f"{code}\n")
            (entry / "outputs").write_text("".join(f"{name}\n" for name in outputs))
            (entry / "done").write_text("")
            ran = True
        for name in (entry / "outputs").read_text().splitlines():
            copy_into(work / name, folder / name)
        return (entry / "log").read_text(), int((entry / "code").read_text()), ran
