import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

# RUN STORE
# A run's log and output files, kept under the digest of everything that decides them: the deck as ngspice
# reads it, with every included file's text in place of its path, and of the subcircuits only those that the
# deck's instances reach; and ngspice itself. A bench that runs a deck already run, by itself or by another
# bench at the same corner, takes the stored outputs. A fault that changes one cell so reruns only the decks
# that reach that cell.
# A deck that reads anything else at run time (a noise source, a file source, the controller in d_cosim) is
# never stored, nor is a run that failed.
UNSTORED = re.compile(r"(?i)\btr(noise|random)\b|\bd_cosim\b|\bfile\s*=|\bsim_args\b|^(shell|source|load)\b|^\.lib\b")
INCLUDE = re.compile(r'(?i)^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$')
WRITER = re.compile(r"(?i)^(?:wrdata|write)\s+(\S+)")
PRINTER = re.compile(r"(?i)^(?:print|echo)\b.*?>>?\s*(\S+)$")
SUBCKT = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")
ENDS = re.compile(r"(?i)^\s*\.ends\b")
MANIFEST = "manifest.json"


class StoreError(RuntimeError):
    pass


_TOOL = None


def tool():
    """ngspice's own version text, with its binary's size and time, once a process."""
    global _TOOL
    if _TOOL is None:
        binary = shutil.which("ngspice")
        if binary is None:
            raise StoreError("ngspice is not on the path")
        found = Path(binary).resolve().stat()
        version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        _TOOL = f"{version.stdout.strip()}\n{found.st_size} {found.st_mtime_ns}"
    return _TOOL


def flattened(text, folder, seen=()):
    """The deck's lines with every .include replaced by the included file's lines, in order."""
    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        path = Path(found[1])
        path = path if path.is_absolute() else Path(folder) / path
        if not path.exists():
            raise StoreError(f"included file {path} is missing")
        if path.resolve() in seen:
            raise StoreError(f"{path} includes itself")
        lines += flattened(path.read_text(errors="replace"), path.parent, (*seen, path.resolve()))
    return lines


def joined(lines):
    """Lines with SPICE continuations (+) joined to the line before, comments and blank lines dropped."""
    result = []
    for line in lines:
        stripped = re.split(r"\s\$\s|\s\$$|\s;", line)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and result:
            result[-1] += " " + stripped[1:].strip()
        else:
            result.append(stripped)
    return result


def instance_target(line):
    """The subcircuit an X line calls: its last word that is not a parameter."""
    words = line.split()
    if words and words[0].lower() == "params:":
        return None
    names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    return names[-1].lower() if names else None


def reached(text, folder):
    """The flattened deck as two parts: its lines outside any subcircuit, and the definitions of the
    subcircuits that those lines reach, by name, each in the order found."""
    top, blocks, current = [], {}, None
    for line in joined(flattened(text, folder)):
        opening = SUBCKT.match(line)
        if opening:
            if current is not None:
                raise StoreError(f"subcircuit {opening[1]} opens inside {current[0]}")
            current = (opening[1].lower(), [line])
        elif current is not None:
            current[1].append(line)
            if ENDS.match(line):
                blocks.setdefault(current[0], []).append(current[1])
                current = None
        else:
            top.append(line)
    if current is not None:
        raise StoreError(f"subcircuit {current[0]} has no .ends")
    wanted = [instance_target(line) for line in top if line[:1].lower() == "x"]
    found = {}
    while wanted:
        name = wanted.pop()
        if name is None or name in found:
            continue
        if name not in blocks:
            raise StoreError(f"no subcircuit {name} in the deck")
        found[name] = blocks[name]
        wanted += [instance_target(line) for block in blocks[name] for line in block[1:]
                   if line[:1].lower() == "x"]
    return top, found


def digest(text, folder):
    """The key of a deck run in folder, or None where the deck reads more than its files."""
    top, found = reached(text, folder)
    if any(UNSTORED.search(line) for line in top + [line for blocks in found.values() for block in blocks
                                                    for line in block]):
        return None
    hashed = hashlib.sha256()
    for part in [tool(), *top] + [line for name in sorted(found) for block in found[name] for line in block]:
        hashed.update(part.encode())
        hashed.update(b"\n")
    return hashed.hexdigest()


def outputs(text):
    """Names of the files that the deck's control lines write."""
    blocks = re.findall(r"(?ims)^\s*\.control\b(.*?)^\s*\.endc\b", text)
    control = joined([line for block in blocks for line in block.splitlines()])
    found = [WRITER.match(line) or PRINTER.match(line) for line in control]
    return sorted({match[1] for match in found if match})


class Store:
    """Runs under a folder, one folder a key. A lock on the key holds a second process that asks for the
    same run until the first has stored it."""

    def __init__(self, root):
        self.root = Path(root)

    def run(self, deck, folder, name, execute):
        """The run of deck (its text) in folder as name: the stored one if there is one, else execute() runs
        it, and its log and outputs are stored once it has exited with 0. Returns (exit code, CPU seconds,
        stored CPU seconds or None)."""
        key = digest(deck, folder)
        if key is None:
            return (*execute(), None)
        self.root.mkdir(parents=True, exist_ok=True)
        entry = self.root / key
        with open(self.root / f"{key}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            stored = self.restore(entry, folder, name)
            if stored is not None:
                return 0, 0.0, stored
            code, cpu = execute()
            if code == 0:
                self.keep(entry, deck, folder, name, cpu)
            return code, cpu, None

    def restore(self, entry, folder, name):
        """Copy a whole entry's log and outputs into folder; its CPU seconds, or None where there is none."""
        try:
            manifest = json.loads((entry / MANIFEST).read_text())
            files = manifest["files"]
            if any((entry / file).stat().st_size != size for file, size in files.items()):
                return None
        except (OSError, ValueError, KeyError, TypeError):
            return None
        for file in files:
            target = Path(folder) / (f"{name}.log" if file == "log" else file)
            shutil.copyfile(entry / file, target)
        return float(manifest["cpu_seconds"])

    def keep(self, entry, deck, folder, name, cpu):
        files = {"log": Path(folder) / f"{name}.log"}
        files |= {output: Path(folder) / output for output in outputs(deck)}
        if not all(path.is_file() for path in files.values()):
            return
        partial = entry.with_name(entry.name + f".part{os.getpid()}")
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for file, path in files.items():
            shutil.copyfile(path, partial / file)
        sizes = {file: (partial / file).stat().st_size for file in files}
        (partial / MANIFEST).write_text(json.dumps({"cpu_seconds": cpu, "files": sizes}))
        shutil.rmtree(entry, ignore_errors=True)
        partial.rename(entry)
