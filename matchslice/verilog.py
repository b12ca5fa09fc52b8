import argparse
import re
from pathlib import Path

from matchslice import BUILD, MatchsliceError, liberty, write_atomic
from matchslice.cells import cell_of_slice
from matchslice.characterize import config
from matchslice.characterize.library import SLICES

# the typical table's entry that each specify delay takes
SLEW_INDEX, LOAD_INDEX = 1, 1


def typical(corners):
    found = [corner for corner in corners if corner.process == "tt"]
    if len(found) != 1:
        raise MatchsliceError(f"{config.CORNERS}: {len(found)} typical corners; the specify delays need one")
    return found[0]


def condition(when, where):
    """A Liberty when of held pins, such as !S&A1[0], as the condition of a Verilog path."""
    terms = [term.strip() for term in when.split("&")]
    if not all(re.fullmatch(r"!?[A-Za-z_]\w*(\[\d+\])?", term) for term in terms):
        raise MatchsliceError(f"{where}: when {when!r} is not a product of pins, which is all a specify condition takes here")
    return " && ".join(terms)


def module(cell, library, library_path, settings):
    name = cell.slice.name
    group = library.one("cell", name)
    bits, spines = cell.slice.bits, cell.slice.spines
    slew, load = settings.slews[SLEW_INDEX], settings.loads[LOAD_INDEX]

    def pin(port, bit):
        return port if port in spines else f"{port}[{bit}]"

    head = [
        f"// {name}: written by python -m matchslice verilog from {cell.path.relative_to(cell.path.parents[2])} and {library_path.name}",
        f"// each specify delay is the typical cell_rise and cell_fall at the second slew ({slew * 1e9:g} ns) and second load ({load * 1e12:g} pF)",
    ]
    lines = ["`timescale 1ns/1ps", "`celldefine", f"module {name} ({', '.join(cell.slice.ports)});"]
    for port in cell.slice.ports:
        lines.append(f"  {cell.ports[port]} {port};" if port in spines else f"  {cell.ports[port]} [{bits - 1}:0] {port};")
    lines.append("")
    for port in cell.outputs:
        function = cell.function(port)
        for bit in range(bits):
            lines.append(f"  assign {port}[{bit}] = {function.verilog(lambda input_name: pin(input_name, bit))};")
    lines += ["", "  specify"]
    pins = liberty.pins(group)
    for port in cell.outputs:
        for related in cell.function(port).inputs:
            for bit in range(bits):
                output, source = f"{port}[{bit}]", pin(related, bit)
                if output not in pins:
                    raise MatchsliceError(f"{library_path}: {name} has no pin {output}")
                arcs = [arc for arc in pins[output].all("timing") if arc.attributes.get("related_pin") == source]
                if not arcs:
                    raise MatchsliceError(f"{library_path}: {name} has no timing group from {source} to {output}")
                for arc in arcs:
                    delays = []
                    for table in ("cell_rise", "cell_fall"):
                        values = arc.one(table).values()
                        if len(values) <= SLEW_INDEX or len(values[SLEW_INDEX]) <= LOAD_INDEX:
                            raise MatchsliceError(f"{library_path}: {table} of {name} {output} has no second slew and load")
                        delays.append(values[SLEW_INDEX][LOAD_INDEX])
                    when = arc.attributes.get("when")
                    prefix = f"if ({condition(when, f'{library_path}: {name} {output}')}) " if when else ""

                    # a spine reaches every bit, so its path is a full one; a parallel path would span the whole bus
                    arrow = "*>" if related in spines else "=>"
                    lines.append(f"    {prefix}({source} {arrow} {output}) = ({delays[0]:.4f}, {delays[1]:.4f});")
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    if any(line.startswith("    if (") for line in lines):
        head.append("// of the timing group whose when is the path's condition")
    return "\n".join(head + lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchslice verilog")
    parser.add_argument("slices", nargs="*", default=list(SLICES))
    parser.add_argument("--build", type=Path, default=BUILD)
    args = parser.parse_args(argv)
    settings = config.read_settings()
    corner = typical(config.read_corners())
    library_path = args.build / "lib" / f"{settings.library_name(corner)}.lib"
    library = liberty.read(library_path)
    for name in args.slices:
        path = args.build / "verilog" / f"{name}.v"
        write_atomic(path, module(cell_of_slice(name), library, library_path, settings))
        print(f"verilog: wrote {path}")
    return 0
