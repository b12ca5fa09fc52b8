import re
from dataclasses import dataclass
from pathlib import Path

from matchslice import MatchsliceError

POWER, GROUND = "VDD", "VSS"

# the kit's cells name their supplies and wells otherwise
SUPPLIES = {"VDD": "vdd", "VPWR": "vdd", "VPB": "vdd", "VSS": "vss", "VGND": "vss", "VNB": "vss"}


def node(port):
    """The deck's node for a port: A[2] becomes a_2, and a port with no bit is bit 0."""
    name = re.sub(r"\W+", "_", port.lower()).strip("_")
    return name if "[" in port else f"{name}_0"


def bit_net(bit, net):
    """An inner net of one bit, as the flat extracted netlist names it: outf of Xbit_2 is xbit_2_outf."""
    return f"xbit_{bit}_{net}"


@dataclass(frozen=True)
class Dut:
    """The extracted slice as the decks instantiate it."""

    name: str
    netlist: Path
    ports: tuple

    def instance(self):
        nodes = [SUPPLIES.get(port.upper()) or node(port) for port in self.ports]
        return f"xdut {' '.join(nodes)} {self.name}"

    def supplies(self, vdd):
        return f"vvdd vdd 0 {vdd:g}\nvvss vss 0 0"

    def include(self):
        return f'.include "{self.netlist}"'

    def bits(self, port):
        """The netlist's pins of a port, bit 0 first. Extraction may change the case of a name."""
        same = [name for name in self.ports if name.lower() == port.lower()]
        if same:
            return same[:1]
        found = sorted((int(match[1]), name) for name in self.ports
                       if (match := re.fullmatch(rf"{re.escape(port)}\[(\d+)\]", name, re.I)))
        if not found:
            raise MatchsliceError(f"{self.netlist}: {self.name} has no bits of {port}")
        if [bit for bit, _ in found] != list(range(len(found))):
            raise MatchsliceError(f"{self.netlist}: the bits of {port} are not 0 to {len(found) - 1}")
        return [name for _, name in found]


def read_dut(path, name):
    """The ports of subcircuit name in an extracted netlist, in order."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MatchsliceError(f"{path}: cannot read the extracted netlist ({error.strerror}); run make first") from None
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", joined)
    if not found:
        raise MatchsliceError(f"{path}: no .subckt {name}")
    ports = tuple(word for word in found[1].split() if "=" not in word)
    for supply in ("vdd", "vss"):
        if supply not in [SUPPLIES.get(port.upper()) for port in ports]:
            raise MatchsliceError(f"{path}: {name} has no {supply.upper()} port")
    if not re.search(r"(?im)^\.ends\b", joined[found.end():]):
        raise MatchsliceError(f"{path}: .subckt {name} has no .ends")
    return Dut(name, path.resolve(), ports)
