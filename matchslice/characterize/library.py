import argparse
import json
import os
import statistics
from pathlib import Path

from matchslice import BUILD, MatchsliceError, write_atomic
from matchslice.cells import cell_of_slice
from matchslice.characterize import config, edges, glitch, leakage, liberty, ngspice
from matchslice.characterize.dut import read_dut
from matchslice.checks.tracks import read_lef

SLICES = ("ms_psbuf_2_s4",)


class Job:
    """One slice at one corner, from its extracted netlist to its tables."""

    def __init__(self, slice_name, corner, settings, build):
        self.cell = cell_of_slice(slice_name)
        self.name, self.corner, self.settings, self.build = slice_name, corner, settings, Path(build)
        self.dut = read_dut(self.build / "extracted" / f"{slice_name}.spice", slice_name)
        lef = self.build / "lef" / f"{slice_name}.lef"
        macro = read_lef(lef).get(slice_name)
        if macro is None or macro.size is None:
            raise MatchsliceError(f"{lef}: no MACRO {slice_name} with a SIZE")
        self.area = macro.size[0] * macro.size[1]
        self.bits = self.cell.slice.bits
        self.folder = self.build / "char" / corner.name / slice_name
        self.arcs = [edges.arc_of(self.cell, output, self.cell.reset_nets) for output in self.cell.outputs]
        self.plan = edges.plan(settings, self.bits)
        self.decks = []

    def label(self, what):
        return f"{self.name}/{self.corner.name}/{what}"

    # edges and leakage

    def first_decks(self):
        self.edge_decks = []
        for arc in self.arcs:
            runs = edges.decks(self.dut, self.corner, arc, self.plan, self.label(f"{arc.related}-{arc.output}-edges"),
                               self.folder / f"{arc.related}_{arc.output}_edges")
            self.edge_decks += [(arc, group, deck) for deck, group in runs]
        self.inputs = [bit for port in self.cell.inputs for bit in self.dut.bits(port)]
        self.outputs = [bit for port in self.cell.outputs for bit in self.dut.bits(port)]
        self.leakage_deck = leakage.deck(self.dut, self.corner, self.inputs, self.outputs, self.label("leakage"), self.folder / "leakage")
        return [deck for _, _, deck in self.edge_decks] + [self.leakage_deck]

    def read_first(self):
        self.measured = {}
        for arc, group, deck in self.edge_decks:
            for index, transient in enumerate(group):
                found = edges.analyse(Path(deck.folder) / deck.outputs[index], transient, arc, self.corner.vdd, f"deck {deck.name}")
                for bit, pair in found.items():
                    point = transient.points[bit]
                    self.measured.setdefault((arc.related, arc.output), []).append((point, bit, pair))
        functions = {}
        for bit_name in self.outputs:
            port, bit = bit_name.rstrip("]").split("[")
            function = self.cell.function(port)
            functions[bit_name] = lambda state, function=function, bit=bit: function.value(
                {name: state[f"{name}[{bit}]"] for name in function.inputs})
        self.leakage = leakage.read(self.leakage_deck.log, self.inputs, self.outputs, functions, self.corner.vdd,
                                    f"deck {self.leakage_deck.name}")

    def point_values(self, arc):
        """{(slew index, load index): [(bit, (rise Edge, fall Edge))]}."""
        found = {}
        for point, bit, pair in self.measured[(arc.related, arc.output)]:
            found.setdefault((point.slew_index, point.load_index), []).append((bit, pair))
        return found

    # glitch searches

    def coarse_decks(self):
        """Every slew at the heaviest load and every load at the fastest slew, high and low pulses, for each arc,
        from the reference pulse down."""
        rules, heaviest = self.settings.glitch, len(self.settings.loads) - 1
        self.searches, trains = [], []
        for arc in self.arcs:
            values = self.point_values(arc)
            for point in edges.grid(self.settings):
                if point.load_index != heaviest and point.slew_index != 0:
                    continue
                reset = max(edge.reset for _, pair in values[(point.slew_index, point.load_index)] for edge in pair)
                reference = glitch.reference_width(point, reset, rules.reference_resets)
                steps = glitch.coarse_widths(reference, rules.coarse_widths, rules.coarse_ratio)

                # only full-swing pulses: the narrowest tried is the full ramp itself
                widths = [width for width in steps if width > point.ramp]
                if len(widths) < len(steps):
                    widths.append(point.ramp)
                for high in (True, False):
                    search = glitch.Search(arc, point, high, reset, reference)
                    self.searches.append(search)
                    trains.append((search, glitch.Train(point, high, tuple(widths), reset, reference)))
        return self._train_decks(trains, "coarse")

    def refine_decks(self, stage):
        count = self.settings.glitch.refine_widths[stage]
        trains = []
        for high in (True, False):
            for search in glitch.contenders(self.searches, high):
                failing, passing = search.bracket
                widths = glitch.inner_widths(passing, failing, count)
                trains.append((search, glitch.Train(search.point, high, widths, search.reset)))
        return self._train_decks(trains, f"refine{stage}")

    def _train_decks(self, trains, stage):
        self.stage = []
        for index, group in enumerate(edges.chunks(trains, self.bits)):
            arcs = {search.arc for search, _ in group}
            if len(arcs) != 1:
                raise MatchsliceError(f"{self.label(stage)}: one deck mixes arcs")
            name = self.label(f"glitch-{stage}-{index}")
            deck = glitch.deck(self.dut, self.corner, group[0][0].arc, [train for _, train in group], name,
                               self.folder / f"glitch_{stage}_{index}")
            self.stage.append((group, deck))
        return [deck for _, deck in self.stage]

    def read_trains(self):
        for group, deck in self.stage:
            widths = glitch.output_widths(Path(deck.folder) / "pulses.txt", [train for _, train in group], group[0][0].arc,
                                          self.corner.vdd, f"deck {deck.name}")
            for bit, (search, train) in enumerate(group):
                search.add(train, widths[bit])

    def confirm_decks(self):
        """The widest search of each polarity again on every bit at once, around its bracket, as psglitch runs it."""
        self.confirmations, trains = [], []
        for high in (True, False):
            winner = glitch.widest(self.searches, high)
            if winner is None:
                kind = "high" if high else "low"
                raise MatchsliceError(f"{self.label('glitch')}: no {kind} pulse down to the full ramp is expanded or lost at any slew; "
                                      "no glitch-expansion width was found")
            failing, passing = winner.bracket
            step = passing - failing
            widths = (passing + 3 * step, passing + step, passing, (passing + failing) / 2, failing, failing - step)
            for _ in range(self.bits):
                search = glitch.Search(winner.arc, winner.point, high, winner.reset, winner.reference)
                self.confirmations.append((winner, search))
                trains.append((search, glitch.Train(winner.point, high, widths, winner.reset, winner.reference)))
        return self._train_decks(trains, "bits")

    def read_glitch(self):
        self.glitch = {}
        for high in (True, False):
            kind = "high" if high else "low"
            pairs = [(winner, search) for winner, search in self.confirmations if search.high == high]
            widths = [search.found[0] for _, search in pairs]
            try:
                width = glitch.over_bits(widths)
            except MatchsliceError as error:
                raise MatchsliceError(f"{self.label('glitch')}: {kind} pulses: {error}") from None
            winner = pairs[0][0]
            self.glitch[kind] = {
                "width": width, "bits": widths, "slew_index": winner.point.slew_index, "load_index": winner.point.load_index,
                "reference": winner.reference, "offset": winner.offset, "reset": winner.reset,
                "samples": [[width, expansion] for width, expansion in winner.samples],
                "searches": [{"slew_index": search.point.slew_index, "load_index": search.point.load_index,
                              "width": search.found[0]} for search in self.searches if search.high == high],
            }

    # results

    def result(self):
        arcs, pins = [], {}
        for arc in self.arcs:
            values = self.point_values(arc)
            rising = 0 if arc.sense == "positive_unate" else 1
            grid = {}
            for key, entries in values.items():
                pairs = [pair for _, pair in entries]

                def mean(what, turn, pairs=pairs):
                    return statistics.fmean(getattr(pair[turn], what) for pair in pairs)

                grid[key] = {what: [mean(what, rising), mean(what, 1 - rising)] for what in ("delay", "slew", "energy")}
            anchor = [pair for _, pair in values[edges.SPREAD]]
            spread = {}
            for what in ("delay", "slew", "energy"):
                spread[what] = [max(getattr(pair[turn], what) for pair in anchor) - min(getattr(pair[turn], what) for pair in anchor)
                                for turn in (rising, 1 - rising)]
            tables = {what: [[grid[(i, j)][what] for j in range(len(self.settings.loads))] for i in range(len(self.settings.slews))]
                      for what in ("delay", "slew", "energy")}
            arcs.append({"related": arc.related, "output": arc.output, "sense": arc.sense, "tables": tables, "spread": spread})
            for bit in range(self.bits):
                mine = [pair for entries in values.values() for measured_bit, pair in entries if measured_bit == bit]
                pins[f"{arc.related}[{bit}]"] = [statistics.median(pair[turn].capacitance for pair in mine) for turn in (0, 1)]
        return {
            "cell": self.name, "corner": self.corner.name, "bits": self.bits, "area": self.area,
            "slews": list(self.settings.slews), "loads": list(self.settings.loads),
            "arcs": arcs, "capacitance": pins, "glitch": self.glitch,
            "leakage": [{"state": state, "watts": watts} for state, watts in self.leakage],
            "decks": [{"name": deck.name, "seconds": round(deck.seconds, 1)} for deck in self.decks],
        }


def liberty_cell(result, cell):
    """The writer's view of one slice's result."""
    bits = result["bits"]
    buses = []
    for port in cell.slice.ports:
        pins = []
        for bit in range(bits):
            name = f"{port}[{bit}]"
            pin = {"name": name}
            if cell.ports[port] == "input":
                pin["capacitance"] = result["capacitance"][name]
                if any(arc["related"] == port for arc in result["arcs"]):
                    pin["min_pulse_width"] = (result["glitch"]["high"]["width"], result["glitch"]["low"]["width"])
            else:
                function = cell.function(port)
                pin["function"] = function.liberty(lambda input_name: f"{input_name}[{bit}]")
                pin["arcs"] = [{"related": f"{arc['related']}[{bit}]", "sense": arc["sense"], "delay": arc["tables"]["delay"],
                                "slew": arc["tables"]["slew"], "energy": arc["tables"]["energy"]}
                               for arc in result["arcs"] if arc["output"] == port]
            pins.append(pin)
        buses.append({"name": port, "direction": cell.ports[port], "pins": pins})
    leakage_rows = [("&".join(("" if level else "!") + pin for pin, level in entry["state"].items()), entry["watts"])
                    for entry in result["leakage"]]
    return {"name": result["cell"], "area": result["area"], "bits": bits, "buses": buses, "leakage": leakage_rows}


def characterize(slices, corners, settings, build=BUILD, jobs=None):
    jobs_by_corner = {corner.name: [Job(name, corner, settings, build) for name in slices] for corner in corners}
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

    written = []
    for corner in corners:
        results = []
        for job in jobs_by_corner[corner.name]:
            result = job.result()
            write_atomic(job.folder.parent / f"{job.name}.json", json.dumps(result, indent=1) + "\n")
            results.append(liberty_cell(result, job.cell))
        path = Path(build) / "lib" / f"{settings.library_name(corner)}.lib"
        write_atomic(path, liberty.write(results, corner, settings))
        written.append(path)
    return written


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
