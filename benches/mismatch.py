import hashlib
import re
from dataclasses import dataclass, field
from pathlib import Path
from statistics import NormalDist

from benches.spice import SimulationError

# The specification's mismatch: 10 mV rms of threshold a device, whatever its size.
SIGMA = 0.010
# BSIM-CMG through OSDI takes delvtrand in volts; a positive value lowers the threshold's magnitude,
# so it makes an NMOS and a PMOS alike stronger (one-device deck, nmos_lvt and pmos_lvt at tt).
PARAMETER = "delvtrand"
WORD = re.compile(r"^[A-Za-z_]\w*$")
COMMENT = re.compile(r"\s(\$|;)")


class MismatchError(SimulationError):
    pass


@dataclass
class Draw:
    """Renamed copies of blocks with an offset on every transistor, for one seed."""

    seed: int
    text: str
    names: dict = field(default_factory=dict)      # instance label -> copy name
    offsets: dict = field(default_factory=dict)    # (instance label, device) -> volts

    def write(self, path):
        """The copies as a netlist to include, and beside it a table of the offsets drawn."""
        path = Path(path)
        path.write_text(self.text)
        rows = [f"{label} {device} {volts * 1e3:.6f}" for (label, device), volts in self.offsets.items()]
        path.with_suffix(".txt").write_text(f"# seed {self.seed}: instance device delvtrand_mv\n" + "\n".join(rows) + "\n")
        return path


def offset(seed, label, device, sigma=SIGMA):
    """One device's threshold offset in volts, drawn from the seed, the instance and the device's name.

    A hash of the three names stands for the random stream, so a draw does not move when a device is
    added elsewhere, and does not depend on the version of a random number library.
    """
    digest = hashlib.sha256(f"{int(seed)}/{label.lower()}/{device.lower()}".encode()).digest()
    share = (int.from_bytes(digest[:8], "big") + 0.5) / 2 ** 64
    return sigma * NormalDist().inv_cdf(share)


def rms_mv(offsets):
    """Root mean square of drawn offsets, in mV."""
    values = list(offsets)
    if not values:
        raise MismatchError("no offsets drawn")
    return 1e3 * (sum(value * value for value in values) / len(values)) ** 0.5


# NETLIST TEXT
def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MismatchError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text, twice=None):
    """Body lines of every subcircuit, by lower-case name, between its .subckt and .ends lines.

    The kit's cell netlists may define a child twice; its names go into twice when given, else it fails.
    """
    found, current, name = {}, None, None
    for number, line in enumerate(logical_lines(text), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise MismatchError(f"line {number}: .subckt inside subcircuit {name}")
            if len(words) < 2:
                raise MismatchError(f"line {number}: .subckt without a name")
            name, current = words[1].lower(), [line]
        elif keyword == ".ends":
            if current is None:
                raise MismatchError(f"line {number}: .ends outside a subcircuit")
            if len(words) > 1 and words[1].lower() != name:
                raise MismatchError(f"line {number}: .ends {words[1]} closes subcircuit {name}")
            if name in found:
                if twice is None:
                    raise MismatchError(f"subcircuit {name} is defined twice")
                twice.add(name)
            found[name] = current + [line]
            current = None
        elif current is not None:
            current.append(line)
    if current is not None:
        raise MismatchError(f"subcircuit {name} has no .ends")
    return found


def split_comment(line):
    """A line's statement and its inline comment, if any."""
    found = COMMENT.search(line)
    return (line[:found.start()].rstrip(), line[found.start():]) if found else (line.rstrip(), "")


def transistor(line, block):
    """The device name of an instance line of a transistor, checked for the fields it needs."""
    statement, _ = split_comment(line)
    words = statement.split()
    # Name, drain, gate, source, body and model, then the instance parameters.
    if len(words) < 6 or any("=" in word for word in words[:6]):
        raise MismatchError(f"{block}: transistor line without four nodes and a model: {line.strip()}")
    if any(word.lower().startswith(PARAMETER + "=") for word in words):
        raise MismatchError(f"{block}: {words[0]} already carries {PARAMETER}")
    return words[0]


def copy_block(lines, block, copy, seed, label, sigma):
    """One renamed copy of a subcircuit with an offset on each transistor, and the offsets."""
    header = lines[0].split()
    out = [" ".join([header[0], copy, *header[2:]])]
    offsets, devices = {}, set()
    for line in lines[1:-1]:
        if line.lstrip()[:1] in ("N", "n"):
            device = transistor(line, block)
            if device.lower() in devices:
                raise MismatchError(f"{block}: device {device} appears twice")
            devices.add(device.lower())
            volts = offset(seed, label, device, sigma)
            offsets[(label, device)] = volts
            statement, comment = split_comment(line)
            out.append(f"{statement} {PARAMETER}={volts:.6e}{' ' + comment.strip() if comment else ''}")
        else:
            out.append(line)
    out.append(f".ends {copy}")
    if not offsets:
        raise MismatchError(f"{block}: no transistor line to draw an offset for")
    return out, offsets


def draw(netlist, instances, seed, sigma=SIGMA):
    """Per-instance copies of blocks from the leaf netlist, each transistor with its own offset.

    instances lists (label, block) pairs, one for each instance of a block in the deck: delvtrand written
    inside one shared subcircuit would give every instance of it the same offset. Each copy is named
    BLOCK_LABEL_sSEED. Subcircuits that a block instantiates are not copied and get no offset.
    """
    if not netlist.strip():
        raise MismatchError("the netlist is empty")
    twice = set()
    found = subcircuits(netlist, twice)
    result = Draw(int(seed), "")
    lines = [f"* Mismatch copies, seed {int(seed)}, {sigma * 1e3:g} mV rms of {PARAMETER} a transistor"]
    for label, block in instances:
        if not WORD.match(label):
            raise MismatchError(f"instance label {label!r} is not a plain word")
        if label.lower() in {known.lower() for known in result.names}:
            raise MismatchError(f"instance label {label} is given twice")
        if block.lower() not in found:
            raise MismatchError(f"no subcircuit {block} in the netlist")
        if block.lower() in twice:
            raise MismatchError(f"subcircuit {block} is defined twice in the netlist")
        copy = f"{block}_{label}_s{int(seed)}"
        body, offsets = copy_block(found[block.lower()], block, copy, seed, label, sigma)
        lines += body
        result.names[label] = copy
        result.offsets.update(offsets)
    result.text = "\n".join(lines) + "\n"
    return result


def renamed_parent(text, parent, copy, instances):
    """A parent subcircuit renamed to copy, with the named instances pointed at other subcircuits.

    instances maps an instance name (an X line) to the subcircuit it must call; each must be found.
    """
    found = subcircuits(text)
    if parent.lower() not in found:
        raise MismatchError(f"no subcircuit {parent} in the parent's text")
    lines = found[parent.lower()]
    wanted = {name.lower(): target for name, target in instances.items()}
    header = lines[0].split()
    out, done = [" ".join([header[0], copy, *header[2:]])], set()
    for line in lines[1:-1]:
        statement, comment = split_comment(line)
        words = statement.split()
        if words and words[0].lower() in wanted:
            # The subcircuit's name is the last word that is not a parameter.
            position = max(index for index, word in enumerate(words) if "=" not in word)
            if position < 2:
                raise MismatchError(f"{parent}: instance line without a subcircuit: {line.strip()}")
            words[position] = wanted[words[0].lower()]
            done.add(words[0].lower())
            line = " ".join(words) + (" " + comment.strip() if comment else "")
        out.append(line)
    if missing := sorted(set(wanted) - done):
        raise MismatchError(f"{parent}: no instance {', '.join(missing)}")
    out.append(f".ends {copy}")
    return "\n".join(out) + "\n"


def calls(text, parent, blocks):
    """(instance name, block) of every X line of a parent that calls one of blocks."""
    found = subcircuits(text)
    if parent.lower() not in found:
        raise MismatchError(f"no subcircuit {parent} in the parent's text")
    wanted = {block.lower(): block for block in blocks}
    result = []
    for line in found[parent.lower()][1:-1]:
        words = split_comment(line)[0].split()
        if words and words[0][:1] in ("X", "x"):
            called = [word for word in words[1:] if "=" not in word][-1:]
            if called and called[0].lower() in wanted:
                result.append((words[0], wanted[called[0].lower()]))
    return result


def mismatched_parent(netlist, text, parent, blocks, seed, sigma=SIGMA):
    """Copies of every instance of blocks inside a parent, and the parent renamed to PARENT_sSEED to call them.

    The offsets are labelled by the parent's instance names, so one deck holds one copy of the parent a seed.
    """
    found = calls(text, parent, blocks)
    if missing := sorted({block.lower() for block in blocks} - {block.lower() for _, block in found}):
        raise MismatchError(f"{parent} calls no {', '.join(missing)}")
    result = draw(netlist, found, seed, sigma)
    copy = f"{parent}_s{int(seed)}"
    result.text += renamed_parent(text, parent, copy, {label: result.names[label] for label, _ in found})
    result.names[parent] = copy
    return result
