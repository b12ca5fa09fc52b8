from dataclasses import dataclass, field
from pathlib import Path

from . import MatchsliceError


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple[str, ...]
    model: str
    params: dict[str, str]
    w: float | None
    l: float | None
    file: Path
    line: int

    @property
    def device(self) -> str:
        # Xrise_input and Mrise_input both name the device rise_input
        return self.name[1:]


@dataclass
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    file: Path
    line: int
    instances: list[Instance] = field(default_factory=list)

    def instance(self, device: str) -> Instance | None:
        for instance in self.instances:
            if instance.device == device:
                return instance
        return None


def read_cdl(path: str | Path) -> dict[str, Subcircuit]:
    path = Path(path)
    subcircuits: dict[str, Subcircuit] = {}
    _read(path, subcircuits, seen=())
    return subcircuits


def _logical_lines(path: Path):
    try:
        text = path.read_text()
    except OSError as error:
        raise MatchsliceError(f"{path}: cannot read CDL ({error.strerror})") from None

    # joined cards keep the number of their first line
    card: list[str] = []
    start = 0
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not card:
                raise MatchsliceError(f"{path}:{number}: continuation line with nothing to continue")
            card.append(stripped[1:].strip())
            continue
        if card:
            yield start, " ".join(card)
        card = [stripped]
        start = number
    if card:
        yield start, " ".join(card)


def _number(path: Path, number: int, key: str, value: str) -> float:
    try:
        return float(value)
    except ValueError:
        raise MatchsliceError(f"{path}:{number}: {key}={value} is not a number") from None


def _read(path: Path, subcircuits: dict[str, Subcircuit], seen: tuple[Path, ...]) -> None:
    resolved = path.resolve()
    if resolved in seen:
        raise MatchsliceError(f"{path}: included from itself")
    seen = (*seen, resolved)

    current: Subcircuit | None = None
    for number, card in _logical_lines(path):
        tokens = card.split()
        keyword = tokens[0].lower()
        where = f"{path}:{number}"

        if keyword == ".include":
            if current is not None or len(tokens) != 2:
                raise MatchsliceError(f"{where}: garbled .include: {card}")
            included = path.parent / tokens[1].strip("'\"")
            if not included.is_file():
                raise MatchsliceError(f"{where}: included file {included} does not exist")
            _read(included, subcircuits, seen)

        elif keyword == ".subckt":
            if current is not None:
                raise MatchsliceError(f"{where}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2 or any("=" in token for token in tokens[1:]):
                raise MatchsliceError(f"{where}: garbled .subckt: {card}")
            name = tokens[1]
            if name in subcircuits:
                raise MatchsliceError(f"{where}: subcircuit {name} defined twice")
            current = Subcircuit(name=name, ports=tuple(tokens[2:]), file=path, line=number)

        elif keyword == ".ends":
            if current is None:
                raise MatchsliceError(f"{where}: .ends without .subckt")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != current.name):
                raise MatchsliceError(f"{where}: .ends does not close {current.name}")
            subcircuits[current.name] = current
            current = None

        elif keyword[0] in "xm":
            if current is None:
                raise MatchsliceError(f"{where}: instance outside a subcircuit: {card}")
            current.instances.append(_instance(path, number, tokens, current))

        else:
            raise MatchsliceError(f"{where}: garbled line: {card}")

    if current is not None:
        raise MatchsliceError(f"{path}:{current.line}: subcircuit {current.name} has no .ends")


def _instance(path: Path, number: int, tokens: list[str], subcircuit: Subcircuit) -> Instance:
    where = f"{path}:{number}"
    name = tokens[0]
    if len(name) < 2:
        raise MatchsliceError(f"{where}: instance without a name: {' '.join(tokens)}")
    if subcircuit.instance(name[1:]) is not None:
        raise MatchsliceError(f"{where}: device {name[1:]} appears twice in {subcircuit.name}")

    positional = [token for token in tokens[1:] if "=" not in token]
    assignments = [token for token in tokens[1:] if "=" in token]
    if tokens[1:len(positional) + 1] != positional:
        raise MatchsliceError(f"{where}: parameter before the model in {name}")

    params: dict[str, str] = {}
    for assignment in assignments:
        key, _, value = assignment.partition("=")
        if not key or not value:
            raise MatchsliceError(f"{where}: garbled parameter '{assignment}' in {name}")
        params[key.lower()] = value

    if name[0] in "mM" and len(positional) != 5:
        raise MatchsliceError(f"{where}: MOS {name} needs four nets and a model")
    if len(positional) < 2:
        raise MatchsliceError(f"{where}: instance {name} has no nets or no model")

    w = _number(path, number, "w", params["w"]) if "w" in params else None
    l = _number(path, number, "l", params["l"]) if "l" in params else None
    return Instance(
        name=name, nets=tuple(positional[:-1]), model=positional[-1], params=params,
        w=w, l=l, file=path, line=number,
    )
