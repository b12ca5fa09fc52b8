import argparse
import json
import os
import statistics
from pathlib import Path

from matchslice import BUILD, MatchsliceError, write_atomic
from matchslice.cells import CELLS, cell_of_slice
from matchslice.characterize import config, edges, glitch, leakage, liberty, ngspice
from matchslice.characterize.dut import read_dut
from matchslice.checks.tracks import read_lef

SLICES = ("ms_psbuf_2_s4", "ms_psmux2_1_s4")
WHATS = ("delay", "slew", "energy")

# operating points a leakage deck, so that the 512 states of a mux run on several cores
STATES_PER_DECK = 128


class Job:
    """One slice at one corner, from its extracted netlist to its tables."""

    def __init__(self, slice_name, corner, settings, build, cells=CELLS):
        self.cell = cell_of_slice(slice_name, cells)
        if not self.cell.reset_nets:
            raise MatchsliceError(f"{self.cell.path}: key characterize.reset_nets: missing; the glitch search spaces its "
                                  "pulses and sizes its reference pulse by the reset path that these nets time")
        self.name, self.corner, self.settings, self.build = slice_name, corner, settings, Path(build)
        self.dut = read_dut(self.build / "extracted" / f"{slice_name}.spice", slice_name)
        lef = self.build / "lef" / f"{slice_name}.lef"
        macro = read_lef(lef).get(slice_name)
        if macro is None or macro.size is None:
            raise MatchsliceError(f"{lef}: no MACRO {slice_name} with a SIZE")
        self.area = macro.size[0] * macro.size[1]
        self.bits = self.cell.slice.bits
        self.spines = self.cell.slice.spines
        for port in self.cell.slice.ports:
            wanted = 1 if port in self.spines else self.bits
            found = len(self.dut.bits(port))
            if found != wanted:
                raise MatchsliceError(f"{self.dut.netlist}: {port} has {found} pins, and {self.cell.path} gives {wanted}")
        self.folder = self.build / "char" / corner.name / slice_name
        self.timings = edges.timings(self.cell)
        self.decks = []

    def label(self, what):
        return f"{self.name}/{self.corner.name}/{what}"

    def pin(self, port, bit):
        return port if port in self.spines else f"{port}[{bit}]"

    def pins(self, port):
        return [port] if port in self.spines else [f"{port}[{bit}]" for bit in range(self.bits)]

    # edges and leakage

    def first_decks(self):
        self.edge_decks = []
        for timing in self.timings:
            what = f"{timing.related}-{timing.output}-edges"
            if timing.on_spine:
                transients, per_deck = edges.spine_plan(self.settings, self.bits, timing.arcs), 1
            else:
                transients, per_deck = edges.plan(self.settings, self.bits, arcs=timing.arcs), edges.TRANSIENTS_PER_DECK
            runs = edges.decks(self.dut, self.corner, timing.arcs[0], transients, self.label(what), self.folder / what.replace("-", "_"),
                               per_deck=per_deck)
            self.edge_decks += [(timing.arcs[0], group, deck) for deck, group in runs]
        self.inputs = [pin for port in self.cell.inputs for pin in self.pins(port)]
        self.outputs = [pin for port in self.cell.outputs for pin in self.pins(port)]
        count = 2 ** len(self.inputs)
        self.leakage_decks = []
        starts = range(0, count, STATES_PER_DECK)
        for index, start in enumerate(starts):
            indices = range(start, min(start + STATES_PER_DECK, count))
            what = f"leakage{index}" if len(starts) > 1 else "leakage"
            deck = leakage.deck(self.dut, self.corner, self.inputs, self.outputs, self.label(what), self.folder / what, indices)
            self.leakage_decks.append((indices, deck))
        return [deck for _, _, deck in self.edge_decks] + [deck for _, deck in self.leakage_decks]

    def read_first(self):
        self.measured = {}
        for arc, group, deck in self.edge_decks:
            for index, transient in enumerate(group):
                found = edges.measure(Path(deck.folder) / deck.outputs[index], transient, arc, self.corner.vdd, f"deck {deck.name}")
                for entry, pair in found:
                    self.measured.setdefault(entry.arc, []).append((entry.point, entry.bit, pair))
        functions = {}
        for port in self.cell.outputs:
            function = self.cell.function(port)
            for bit, bit_name in enumerate(self.pins(port)):
                functions[bit_name] = lambda state, function=function, bit=bit: function.value(
                    {name: state[self.pin(name, bit)] for name in function.inputs})
        self.leakage = [found for indices, deck in self.leakage_decks for found in
                        leakage.read(deck.log, self.inputs, self.outputs, functions, self.corner.vdd, f"deck {deck.name}", indices)]

    def point_values(self, arc):
        """{(slew index, load index): [(bit, (rise Edge, fall Edge))]}, the edges by the input's direction."""
        found = {}
        for point, bit, pair in self.measured.get(arc, []):
            found.setdefault((point.slew_index, point.load_index), []).append((bit, pair))
        missing = [point for point in edges.grid(self.settings) if (point.slew_index, point.load_index) not in found]
        if missing:
            raise MatchsliceError(f"{self.label('edges')}: {arc.related} to {arc.output} at {arc.when(0) or 'any side state'} "
                                  f"has no measurement at slew {missing[0].slew_index}, load {missing[0].load_index}")
        return found

    # glitch searches

    def glitch_arcs(self, port):
        """The side states in which the pulses of one input are searched: each of a non-unate input's, and a data
        input while it is selected, with the other data inputs held low where the function allows."""
        found = []
        for timing in self.timings:
            if timing.related != port:
                continue
            if timing.sense == "non_unate":
                found += timing.arcs
                continue

            def highs(arc):
                return sum(level for held, level in arc.held if held not in self.spines)

            least = min(map(highs, timing.arcs))
            found.append(next(arc for arc in timing.arcs if highs(arc) == least))
        return found

    def searched(self, port, high=None):
        return [search for search in self.searches if search.arc.related == port and high in (None, search.high)]

    def coarse_decks(self):
        """Every slew at the heaviest load and every load at the fastest slew, high and low pulses, for each input and
        side state, from the reference pulse down. A spine carries one train for all bits, so the points that share
        a slew share a train, from the widest of their reference pulses."""
        rules, heaviest = self.settings.glitch, len(self.settings.loads) - 1
        self.searches, lanes, groups = [], [], []
        points = [point for point in edges.grid(self.settings) if point.load_index == heaviest or point.slew_index == 0]
        for port in self.cell.inputs:
            found = []
            for arc in self.glitch_arcs(port):
                values = self.point_values(arc)
                for point in points:
                    reset = max(edge.reset for _, pair in values[(point.slew_index, point.load_index)] for edge in pair)
                    found += [(arc, point, high, reset) for high in (True, False)]
            if port not in self.spines:
                for arc, point, high, reset in found:
                    reference = glitch.reference_width(point, reset, rules.reference_resets)
                    search = glitch.Search(arc, point, high, reset, reference)
                    lanes.append((search, self.coarse_train(point, high, reset, reference), point.load))
                continue
            for chunk in spine_chunks(found, self.bits):
                timing_point = max((point for _, point, _, _ in chunk), key=lambda point: point.load)
                reset = max(reset for _, _, _, reset in chunk)
                reference = max(glitch.reference_width(point, mine, rules.reference_resets) for _, point, _, mine in chunk)
                train = self.coarse_train(timing_point, chunk[0][2], reset, reference)
                groups.append([(glitch.Search(arc, point, high, mine, reference), train, point.load) for arc, point, high, mine in chunk])
        self.searches = [search for search, _, _ in lanes] + [search for group in groups for search, _, _ in group]
        return self._train_decks(pack(lanes, self.bits, self.spines) + groups, "coarse", ngspice.SEARCH_OPTIONS)

    def coarse_train(self, point, high, reset, reference):
        rules = self.settings.glitch
        steps = glitch.coarse_widths(reference, rules.coarse_widths, rules.coarse_ratio)

        # only full-swing pulses: the narrowest tried is the full ramp itself
        widths = [width for width in steps if width > point.ramp]
        if len(widths) < len(steps):
            widths.append(point.ramp)
        return glitch.Train(point, high, tuple(widths), reset, reference)

    def refine_decks(self, stage):
        count = self.settings.glitch.refine_widths[stage]
        lanes, groups = [], []
        for port in self.cell.inputs:
            for high in (True, False):
                found = [(search.arc, search.point, high, search) for search in glitch.contenders(self.searched(port), high)]
                if port not in self.spines:
                    for _, point, _, search in found:
                        failing, passing = search.bracket
                        train = glitch.Train(point, high, glitch.inner_widths(passing, failing, count), search.reset)
                        lanes.append((search, train, point.load))
                    continue
                for chunk in spine_chunks(found, self.bits):
                    widths = {width for *_, search in chunk for width in glitch.inner_widths(*search.bracket[::-1], count)}
                    timing_point = max((point for _, point, _, _ in chunk), key=lambda point: point.load)
                    train = glitch.Train(timing_point, high, tuple(sorted(widths, reverse=True)), max(search.reset for *_, search in chunk))
                    groups.append([(search, train, point.load) for _, point, _, search in chunk])
        return self._train_decks(pack(lanes, self.bits, self.spines) + groups, f"refine{stage}", ngspice.SEARCH_OPTIONS)

    def _train_decks(self, groups, stage, options=ngspice.OPTIONS):
        self.stage = []
        for index, lanes in enumerate(groups):
            arcs = [search.arc for search, _, _ in lanes]
            if len({deck_key(arc, self.spines) for arc in arcs}) != 1:
                raise MatchsliceError(f"{self.label(stage)}: one deck mixes arcs")
            name = self.label(f"glitch-{stage}-{index}")
            deck = glitch.deck(self.dut, self.corner, arcs, [train for _, train, _ in lanes], name,
                               self.folder / f"glitch_{stage}_{index}", ngspice.header(self.corner, options),
                               loads=[load for _, _, load in lanes])
            self.stage.append((lanes, deck))
        return [deck for _, deck in self.stage]

    def read_trains(self):
        for lanes, deck in self.stage:
            widths = glitch.output_widths(Path(deck.folder) / "pulses.txt", [train for _, train, _ in lanes],
                                          [search.arc for search, _, _ in lanes], self.corner.vdd, f"deck {deck.name}")
            for bit, (search, train, _) in enumerate(lanes):
                search.add(train, widths[bit])

    def confirm_decks(self):
        """Each input and polarity again on every bit, around the bracket of the widest search and of every search at
        the heaviest load whose boundary lies within confirm_within of it, in each arrangement that psglitch drives."""
        self.confirmations, groups = [], []
        heaviest = len(self.settings.loads) - 1
        for port in self.cell.inputs:
            for high in (True, False):
                kind = "high" if high else "low"
                chosen = glitch.to_confirm(self.searched(port), high, heaviest, self.settings.glitch.confirm_within)
                if not chosen:
                    raise MatchsliceError(f"{self.label('glitch')}: no {kind} pulse on {port} down to the full ramp is expanded "
                                          "or lost at any slew; no glitch-expansion width was found")
                for search in chosen:
                    try:
                        widths = glitch.confirm_widths(*search.bracket)
                    except MatchsliceError as error:
                        raise MatchsliceError(f"{self.label('glitch')}: {kind} pulses on {port}: {error}") from None
                    train = glitch.Train(search.point, high, widths, search.reset, search.reference)
                    for arrangement in glitch.ARRANGEMENTS:
                        lanes = [(glitch.Search(search.arc, search.point, high, search.reset, search.reference),
                                  train.arranged(arrangement, bit, port in self.spines), search.point.load) for bit in range(self.bits)]
                        self.confirmations.append((port, search, arrangement, [mine for mine, _, _ in lanes]))
                        groups.append(lanes)
        return self._train_decks(groups, "bits")

    def read_glitch(self):
        """width is the widest boundary over the bits, points and arrangements of the confirmation, and the point,
        offset and samples come from the bit and run that set it. confirmed gives every run's boundary on each bit,
        and searches each search's own boundary."""
        self.glitch = {}
        found = {}
        for port, search, arrangement, confirmed in self.confirmations:
            kind = "high" if search.high else "low"
            widths = [mine.found[0] for mine in confirmed]
            try:
                width = glitch.over_bits(widths)
            except MatchsliceError as error:
                raise MatchsliceError(f"{self.label('glitch')}: {kind} pulses on {port} at {search.point.slew * 1e12:.0f} ps and "
                                      f"{search.point.load * 1e15:.0f} fF {arrangement.name}: {error}") from None
            found.setdefault((port, kind), []).append((search, arrangement, width, widths, confirmed))
        for (port, kind), runs in found.items():
            search, arrangement, width, widths, confirmed = runs[glitch.over_confirmations([run[2] for run in runs])]
            setting = confirmed[widths.index(width)]
            self.glitch.setdefault(port, {})[kind] = {
                "width": width, "arrangement": arrangement.name, "bits": widths,
                "slew_index": search.point.slew_index, "load_index": search.point.load_index,
                "reference": search.reference, "offset": setting.offset, "reset": search.reset, "held": dict(search.arc.held),
                "samples": [[width, expansion] for width, expansion in setting.samples],
                "confirmed": [{"slew_index": mine.point.slew_index, "load_index": mine.point.load_index, "held": dict(mine.arc.held),
                               "arrangement": placed.name, "bits": bits} for mine, placed, _, bits, _ in runs],
                "searches": [{"slew_index": mine.point.slew_index, "load_index": mine.point.load_index,
                              "held": dict(mine.arc.held), "reset": mine.reset, "reference": mine.reference,
                              "width": mine.found[0]} for mine in self.searched(port, search.high)],
            }

    # results

    def tables(self, arc):
        """Delay, slew and energy tables of one side state, [rise, fall] of the output at each point, with their
        spread between bits at the spread point."""
        values = self.point_values(arc)
        rising = 0 if arc.sense == "positive_unate" else 1
        grid = {}
        for key, entries in values.items():
            pairs = [pair for _, pair in entries]
            grid[key] = {what: [statistics.fmean(getattr(pair[turn], what) for pair in pairs) for turn in (rising, 1 - rising)]
                         for what in WHATS}
        anchor = [pair for _, pair in values[edges.SPREAD]]
        spread = {what: [max(getattr(pair[turn], what) for pair in anchor) - min(getattr(pair[turn], what) for pair in anchor)
                         for turn in (rising, 1 - rising)] for what in WHATS}
        tables = {what: [[grid[(i, j)][what] for j in range(len(self.settings.loads))] for i in range(len(self.settings.slews))]
                  for what in WHATS}
        return tables, spread

    def result(self):
        arcs, pins = [], {}
        for timing in self.timings:
            states = []
            for arc in timing.arcs:
                tables, spread = self.tables(arc)
                states.append({"held": dict(arc.held), "sense": arc.sense, "tables": tables, "spread": spread})
            entry = {"related": timing.related, "output": timing.output, "sense": timing.sense}
            if timing.sense != "non_unate":
                for state in states:
                    arcs.append(entry | ({"when": state["held"]} if len(states) > 1 else {})
                                | {"tables": state["tables"], "spread": state["spread"]})
            else:
                merged, chosen = slowest([state["tables"] for state in states])
                spread = {what: [states[chosen[edges.SPREAD[0]][edges.SPREAD[1]][turn]]["spread"][what][turn] for turn in (0, 1)]
                          for what in WHATS}
                arcs.append(entry | {"tables": merged, "spread": spread, "slowest": chosen, "states": states})

            # charge over swing, the median over every edge of the pin
            for bit, name in enumerate(self.pins(timing.related)):
                mine = [pair for arc in timing.arcs for _, measured_bit, pair in self.measured[arc]
                        if measured_bit == bit or timing.on_spine]
                pins[name] = [statistics.median(pair[turn].capacitance for pair in mine) for turn in (0, 1)]
        return {
            "cell": self.name, "corner": self.corner.name, "bits": self.bits, "area": self.area,
            "slews": list(self.settings.slews), "loads": list(self.settings.loads),
            "arcs": arcs, "capacitance": pins, "glitch": self.glitch,
            "leakage": [{"state": state, "watts": watts} for state, watts in self.leakage],
            "decks": [{"name": deck.name, "seconds": round(deck.seconds, 1)} for deck in self.decks],
        }


def spine_chunks(items, bits):
    """Items of one spine, (arc, point, high, ...), in chunks of up to bits that share a slew and a polarity, since
    every bit sees the spine's one train."""
    keyed = {}
    for item in items:
        keyed.setdefault((item[1].slew_index, item[2]), []).append(item)
    return [chunk for group in keyed.values() for chunk in edges.chunks(group, bits)]


def deck_key(arc, spines):
    """Arcs that may share a glitch deck: one related input, and each spine at one level."""
    return arc.related, tuple(item for item in arc.held if item[0] in spines)


def pack(lanes, bits, spines):
    """Lanes (search, train, load) of bus inputs in decks of up to bits, each deck of one deck_key."""
    keyed = {}
    for lane in lanes:
        keyed.setdefault(deck_key(lane[0].arc, spines), []).append(lane)
    return [chunk for group in keyed.values() for chunk in edges.chunks(group, bits)]


def slowest(states):
    """Tables of a non-unate arc from the tables of its side states: at each point and output edge, the delay, slew
    and energy of the side state whose delay is the longest there. Returns the tables and, at each point, the index
    of the side state taken for [rise, fall]."""
    delays = [state["delay"] for state in states]
    rows, columns = len(delays[0]), len(delays[0][0])
    chosen = [[[max(range(len(states)), key=lambda k: (delays[k][i][j][turn], -k)) for turn in (0, 1)]
               for j in range(columns)] for i in range(rows)]
    merged = {what: [[[states[chosen[i][j][turn]][what][i][j][turn] for turn in (0, 1)] for j in range(columns)]
                     for i in range(rows)] for what in WHATS}
    return merged, chosen


def liberty_cell(result, cell):
    """The writer's view of one slice's result, each timing group checked against the function."""
    bits, spines = result["bits"], cell.slice.spines

    def pin_name(port, bit):
        return port if port in spines else f"{port}[{bit}]"

    ports = []
    for port in cell.slice.ports:
        names = [port] if port in spines else [f"{port}[{bit}]" for bit in range(bits)]
        pins = []
        for bit, name in enumerate(names):
            pin = {"name": name}
            if cell.ports[port] == "input":
                if name not in result["capacitance"]:
                    raise MatchsliceError(f"{result['cell']}: no capacitance of {name}")
                pin["capacitance"] = result["capacitance"][name]
                if any(arc["related"] == port for arc in result["arcs"]):
                    widths = result["glitch"].get(port)
                    if not widths:
                        raise MatchsliceError(f"{result['cell']}: no glitch-expansion width of {port}")
                    pin["min_pulse_width"] = (widths["high"]["width"], widths["low"]["width"])
            else:
                function = cell.function(port)
                pin["function"] = function.liberty(lambda input_name: pin_name(input_name, bit))
                pin["arcs"] = []
                for arc in result["arcs"]:
                    if arc["output"] != port:
                        continue
                    when = arc.get("when", {})
                    where = f"{result['cell']}: {arc['related']} to {port}"
                    edges.check_fit(function, arc["related"], arc["sense"], when, where)
                    pin["arcs"].append({"related": pin_name(arc["related"], bit), "sense": arc["sense"],
                                        "when": "&".join(("" if level else "!") + pin_name(held, bit) for held, level in when.items()),
                                        "delay": arc["tables"]["delay"], "slew": arc["tables"]["slew"], "energy": arc["tables"]["energy"]})
            pins.append(pin)
        ports.append({"name": port, "direction": cell.ports[port], "bus": port not in spines, "pins": pins})
    leakage_rows = [("&".join(("" if level else "!") + pin for pin, level in entry["state"].items()), entry["watts"])
                    for entry in result["leakage"]]
    return {"name": result["cell"], "area": result["area"], "bits": bits, "ports": ports, "leakage": leakage_rows}


def characterize(slices, corners, settings, build=BUILD, jobs=None, cells=CELLS):
    jobs_by_corner = {corner.name: [Job(name, corner, settings, build, cells) for name in slices] for corner in corners}
    every = [job for group in jobs_by_corner.values() for job in group]

    def stage(make, read):
        decks = [(job, deck) for job in every for deck in make(job)]
        ngspice.run([deck for _, deck in decks], jobs)
        for job, deck in decks:
            job.decks.append(deck)
        for job in every:
            read(job)

    stage(Job.first_decks, Job.read_first)
    stage(Job.coarse_decks, Job.read_trains)
    for refinement in range(len(settings.glitch.refine_widths)):
        stage(lambda job: job.refine_decks(refinement), Job.read_trains)
    stage(Job.confirm_decks, Job.read_trains)
    for job in every:
        job.read_glitch()

    # every record and library is made before any is written, so that a fault leaves none behind
    files = []
    for corner in corners:
        results = [(job, job.result()) for job in jobs_by_corner[corner.name]]
        path = Path(build) / "lib" / f"{settings.library_name(corner)}.lib"
        text = liberty.write([liberty_cell(result, job.cell) for job, result in results], corner, settings)
        files += [(job.folder.parent / f"{job.name}.json", json.dumps(result, indent=1) + "\n") for job, result in results]
        files.append((path, text))
    for path, text in files:
        write_atomic(path, text)
    return [path for path, _ in files if path.suffix == ".lib"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m matchslice characterize")
    parser.add_argument("slices", nargs="*", default=list(SLICES))
    parser.add_argument("--corner", action="append", help="corner names (default: every corner of the specification)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once (default: the cores this process may use)")
    parser.add_argument("--build", type=Path, default=BUILD)
    args = parser.parse_args(argv)
    settings = config.read_settings()
    corners = config.read_corners()
    if args.corner:
        unknown = sorted(set(args.corner) - {corner.name for corner in corners})
        if unknown:
            raise MatchsliceError(f"no corner {', '.join(unknown)} in {config.CORNERS}")
        corners = [corner for corner in corners if corner.name in args.corner]
    for path in characterize(args.slices, corners, settings, args.build, args.jobs):
        print(f"characterize: wrote {path}")
    return 0
