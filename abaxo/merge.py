import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)$")
REQUIRED = ("w", "l", "ad", "as", "pd", "ps")
ALLOWED = set(REQUIRED) | {"nf"}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class MergeError(Exception):
    pass


class Group:
    def __init__(self, name, nets, model, length):
        self.name = name
        self.nets = nets
        self.model = model
        self.length = length
        self.width = self.fingers = 0
        self.junctions = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}

    def add(self, drain, values):
        self.width += values["w"]
        self.fingers += values["nf"]

        # a finger written the other way round brings its drain's junction to the group's source
        flipped = drain != self.nets[0]
        self.junctions["ad"] += values["as" if flipped else "ad"]
        self.junctions["as"] += values["ad" if flipped else "as"]
        self.junctions["pd"] += values["ps" if flipped else "pd"]
        self.junctions["ps"] += values["pd" if flipped else "ps"]

    def line(self):
        # one finger repeated by m: the kit scales its body resistors and corner shifts by the instance's own
        # size, so a summed instance reads up to 0.2 dB off the fingers; mult scales the mismatch by the area
        finger = self.width / self.fingers
        sizes = [f"w={formatted(finger)}", f"l={formatted(self.length)}", "nf=1"]
        sizes += [f"{key}={formatted(value / self.fingers)}" for key, value in self.junctions.items()]
        sizes += [f"m={self.fingers}", f"mult={self.fingers}"]
        return " ".join([self.name, *self.nets, self.model, *sizes])


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    scale = match.group(2)
    return float(match.group(1)) * (SCALES[scale.lower()] if scale else 1.0)


def formatted(value):
    return f"{value:.10g}"


def parse_mos(words, where):
    values = {}
    for word in words[6:]:
        match = PARAMETER.match(word)
        if not match:
            raise MergeError(f"{where}: cannot read '{word}' as name=value")
        key, text = match.group(1).lower(), match.group(2)
        if key not in ALLOWED:
            raise MergeError(f"{where}: parameter '{key}' cannot be merged")
        try:
            values[key] = spice_number(text)
        except ValueError:
            raise MergeError(f"{where}: {key}={text} is not a plain number") from None
    missing = [key for key in REQUIRED if key not in values]
    if missing:
        raise MergeError(f"{where}: no {', '.join(missing)} on {words[0]}")
    fingers = values.get("nf", 1.0)
    if fingers != int(fingers) or fingers < 1 or values["w"] <= 0:
        raise MergeError(f"{where}: {words[0]} has w={values['w']:g} and nf={fingers:g}")
    values["nf"] = int(fingers)
    return values


def logical_lines(text, source):
    """Lines with their '+' continuations joined, each with its first line number and its own text."""
    lines = []
    for index, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"{source}:{index}: continuation before any element")
            lines[-1][1] += " " + line[1:]
            lines[-1][2].append(line)
        else:
            lines.append([index, line, [line]])
    return lines


def merge(text, source="netlist"):
    """Magic's netlist with the MOS fingers of each subcircuit merged, and a count of fingers and instances."""
    if not text.strip():
        raise MergeError(f"{source}: empty netlist")

    output, groups = [], None
    fingers = instances = subcircuits = 0
    for index, line, original in logical_lines(text, source):
        where = f"{source}:{index}"
        words = line.split()
        head = words[0].lower() if words else ""
        model = next((word for word in words[1:] if MOS_MODEL.match(word)), None)

        # subcircuit bounds
        if head == ".subckt":
            if groups is not None:
                raise MergeError(f"{where}: .subckt inside another subcircuit")
            groups = {}
            subcircuits += 1
        elif head == ".ends":
            if groups is None:
                raise MergeError(f"{where}: .ends outside a subcircuit")
            groups = None

        # MOS fingers
        elif head.startswith("x") and model:
            if words[5:6] != [model]:
                raise MergeError(f"{where}: a MOS needs four nets before its model: {line.strip()}")
            if groups is None:
                raise MergeError(f"{where}: MOS {words[0]} outside a subcircuit")
            values = parse_mos(words, where)
            drain, gate, source_net, body = words[1:5]
            key = (words[5], values["l"], round(values["w"] / values["nf"], 6), gate, body,
                   tuple(sorted((drain, source_net))))
            group = groups.get(key)
            if group is None:
                group = groups[key] = Group(words[0], [drain, gate, source_net, body], words[5], values["l"])
                output.append(group)
                instances += 1
            group.add(drain, values)
            fingers += 1
            continue

        # comments, blank lines and every other element pass through
        elif head and not head.startswith(("*", ".", "c", "r", "x")):
            raise MergeError(f"{where}: cannot parse '{line.strip()}'")
        elif head.startswith(("c", "r", "x")) and len(words) < 3:
            raise MergeError(f"{where}: cannot parse '{line.strip()}'")
        output.extend(original)

    if subcircuits == 0:
        raise MergeError(f"{source}: no subcircuit")
    if groups is not None:
        raise MergeError(f"{source}: subcircuit without .ends")
    merged = "\n".join(item.line() if isinstance(item, Group) else item for item in output) + "\n"
    return merged, fingers, instances


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 2:
        print("usage: python3 -m abaxo.merge MAGIC_NETLIST MERGED_NETLIST", file=sys.stderr)
        return 2
    source, target = Path(arguments[0]), Path(arguments[1])

    # an old merged netlist is removed first, so a failed merge leaves none for a bench to read
    target.unlink(missing_ok=True)
    try:
        text = source.read_text()
    except OSError as error:
        print(f"abaxo.merge: cannot read {source} ({error.strerror})", file=sys.stderr)
        return 1
    try:
        merged, fingers, instances = merge(text, str(source))
    except MergeError as error:
        print(f"abaxo.merge: {error}", file=sys.stderr)
        return 1

    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {target.name}: MOS fingers of {source} merged by abaxo.merge\n" + merged)
    print(f"abaxo.merge: {fingers} MOS fingers in {instances} instances, wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
