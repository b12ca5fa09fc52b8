from pdkmaster.technology import geometry as _geo
from c4m.flexcell import activecolumnscell as _acc

from matchslice import rules

NAME = "ms_psbuf_2_src"

# met1 track of each signal net, track 0 at the lowest poly contact the n band
# allows.  the li1 that flexcell routes with cannot cross the nine signal nets of
# this column order, so every net runs on met1 in the middle band, gates reach it
# through a poly contact and mcon, diffusion through a met2 strap.  nets that
# share a track have no column in common, and the tracks keep a gate's mcon pad
# and a neighbouring diffusion's via pad of another net off adjacent tracks
TRACK_PITCH = 0.34
TRACKS = {
    "intf": 0,
    "intr": 2, "res": 2,
    "weak": 3,
    "outf": 4, "xbar": 4,
    "outr": 5, "A": 5,
    "X": 6,
}

# poly contacts that stand at another track's height, with li1 to their own
# track, so that neighbouring gates' poly contacts stay 0.54 um apart
PAD_TRACKS = {("g2", "outf"): 5, ("g8", "intr"): 5}
PINS = ("A", "X")
STAGE_NETS = ("X", "intr", "intf", "outr", "outf", "res", "xbar", "weak", "rise_mid", "fall_mid")


class PseudoStaticBuffer(_acc.ActiveColumnsCell):
    # the net that drives the output stage, and what stands left of it
    INPUT = "A"
    INPUT_NETS = ("A",)
    TRACKS = TRACKS
    PAD_TRACKS = PAD_TRACKS
    PINS = PINS

    # gate pads that reach their track over a met2 jumper, by the level of the pad
    JUMPERS: dict = {}

    # the p side of the first supply column, which an input column to its left may share
    FIRST_P_SUPPLY = None

    def __init__(self, *, name, fab):
        super().__init__(name=name, fab=fab)
        self._route()

    def input_columns(self, diffusion, gate, spacer):
        pass

    def build_generator(self) -> _acc.ConstraintsT:
        circuit = self.circuit

        self.signal = {
            name: circuit.new_net(name=name, external=name in self.PINS)
            for name in (*self.INPUT_NETS, *STAGE_NETS)
        }
        net = self.signal
        columns: list[_acc.ActiveColumnT] = []
        self.gates: dict[str, _acc.ActiveColumnT] = {}

        def diffusion(name, n, p):
            elements = []
            if n == "VSS":
                elements.append(self.vss_sd(name=f"{name}_n"))
            elif n is not None:
                elements.append(self.signal_nsd(
                    name=f"{name}_n", net=net[n], with_contact=not n.endswith("_mid"),
                ))
            if p == "VDD":
                elements.append(self.vdd_sd(name=f"{name}_p"))
            elif p is not None:
                elements.append(self.signal_psd(
                    name=f"{name}_p", net=net[p], with_contact=not p.endswith("_mid"),
                ))
            columns.append(self.activecolumn(name=name, connect=False, elements=elements))

        def gate(name, n, p):
            elements = []
            if n is not None:
                elements.append(self.nmos(name=n[0], net=net[n[1]], w_size="min"))
            if p is not None:
                elements.append(self.pmos(name=p[0], net=net[p[1]], w_size="min"))
            connect = n is not None and p is not None and n[1] == p[1]
            column = self.activecolumn(name=name, connect=connect, elements=elements)
            columns.append(column)
            self.gates[name] = column

        def spacer(name):
            columns.append(self.activecolumn(name=name, connect=False, elements=()))

        # columns left to right: the fall path, the rise path, the output stage and the reset chain
        data = self.INPUT
        self.input_columns(diffusion, gate, spacer)
        diffusion("s0", "VSS", self.FIRST_P_SUPPLY)
        gate("g1", ("fall_keeper", "intr"), None)
        diffusion("s1", "intf", "intf")
        gate("g2", ("fall_reset", "outf"), ("fall_enable", "outf"))
        diffusion("s2", "VSS", "fall_mid")
        gate("g3", ("weak_input_n", data), ("fall_input", data))
        diffusion("s3", "weak", "VDD")
        spacer("gap3")
        diffusion("s3b", "VSS", "weak")
        gate("g4", ("rise_input", data), ("weak_input_p", data))
        diffusion("s4", "rise_mid", "VDD")
        gate("g5", ("rise_enable", "outr"), ("rise_reset", "outr"))
        diffusion("s5", "intr", "intr")
        gate("g6", None, ("rise_keeper", "intf"))
        diffusion("s6", "VSS", "VDD")
        gate("g7", ("weak_down", "weak"), ("weak_up", "weak"))
        diffusion("s7", "X", "X")
        gate("g8", ("pull_down", "intf"), ("pull_up", "intr"))
        diffusion("s8", "VSS", "VDD")
        gate("g9", ("outf_n", "res"), ("outf_p", "res"))
        diffusion("s9", "outf", "outf")
        spacer("gap9")
        diffusion("s9b", "outr", "outr")
        gate("g10", ("outr_n", "res"), ("outr_p", "res"))
        diffusion("s10", "VSS", "VDD")
        gate("g11", ("res_n", "xbar"), ("res_p", "xbar"))
        diffusion("s11", "res", "res")
        spacer("gap11")
        diffusion("s11b", "xbar", "xbar")
        gate("g12", ("xbar_n", "X"), ("xbar_p", "X"))
        diffusion("s12", "VSS", "VDD")
        self.columns = columns

        # the input joins its two columns in poly on the middle row, over the break between them
        a_row = self.polyrow(name="a_row", elements=(self.gates["g3"]._nmos, self.gates["g4"]._nmos))
        return self.constraints(
            activecolumns=columns, polyrows=a_row.multipolyrow, m1rows=(), m1columns=(),
        )

    def _route(self):
        canvas = self.canvas
        layouter = self.layouter
        poly = canvas._poly
        li = canvas._metal1
        licon = canvas._contact
        mcon = canvas._via1
        metal1 = canvas._metal2
        via = canvas._via2
        metal2 = canvas._metal3
        half_l = 0.5*canvas.l
        half_licon = 0.5*licon.width

        # poly contact window
        n_top = self.ac_canvas._nact_bottom + canvas._nmos_min_w
        p_bottom = self.ac_canvas._pact_top - canvas._pmos_min_w
        lowest = n_top + rules.POLY_LICON_SPACING_DIFFUSION.value_um + half_licon
        highest = p_bottom - rules.POLY_LICON_SPACING_P_DIFFUSION.value_um - half_licon

        def track(net_name):
            return lowest + self.TRACKS[net_name]*TRACK_PITCH

        reach: dict[str, list[float]] = {name: [] for name in self.TRACKS}

        def gate_pad(net_name, x, y, jumped=False):
            net = self.signal[net_name]
            y_track = track(net_name)
            # a narrow poly pad clears the neighbouring gates, a flat li1 pad the diffusion contacts
            layouter.add_wire(
                net=net, wire=licon, x=x, y=y, bottom=poly,
                bottom_enclosure="tall", top_enclosure="wide",
            )
            if abs(y_track - y) > 1e-6 and jumped:
                layouter.add_wire(net=net, wire=mcon, x=x, y=y, top_enclosure="tall")
                for level in (y, y_track):
                    layouter.add_wire(
                        net=net, wire=via, x=x, y=level,
                        bottom_enclosure="tall", top_enclosure="tall",
                    )
                layouter.add_wire(net=net, wire=metal2, shape=_geo.Rect(
                    left=x - 0.5*metal2.min_width, bottom=y, right=x + 0.5*metal2.min_width, top=y_track,
                ))
                reach[net_name].append(x)
                return
            if abs(y_track - y) > 1e-6:
                layouter.add_wire(net=net, wire=li, shape=_geo.Rect(
                    left=x - 0.5*li.min_width, bottom=min(y, y_track) - half_licon,
                    right=x + 0.5*li.min_width, top=max(y, y_track) + half_licon,
                ))
            layouter.add_wire(net=net, wire=mcon, x=x, y=y_track, top_enclosure="wide")
            reach[net_name].append(x)

        # gate contacts, each at its track where the window allows
        for name, column in self.gates.items():
            if name in ("g3", "g4"):
                continue
            nmos, pmos = column._nmos, column._pmos
            x = column._x
            for mos in (nmos, pmos):
                if mos is None:
                    continue
                if column.connect and mos is pmos:
                    continue
                jumped = (name, mos.net.name) in self.JUMPERS
                level = self.JUMPERS.get((name, mos.net.name), self.PAD_TRACKS.get((name, mos.net.name), self.TRACKS[mos.net.name]))
                y = min(lowest + level*TRACK_PITCH, highest)
                if not column.connect:
                    bounds = mos._placed.bounds(mask=poly.mask)
                    if mos is nmos:
                        bottom, top = bounds.top - half_l, y
                    else:
                        bottom, top = y, bounds.bottom + half_l
                    layouter.add_wire(net=mos.net, wire=poly, shape=_geo.Rect(
                        left=x - half_l, bottom=bottom, right=x + half_l, top=top,
                    ))
                gate_pad(mos.net.name, x, y, jumped)

        # the input is contacted on its poly row, between its two columns
        gate_pad(self.INPUT, 0.5*(self.gates["g3"]._x + self.gates["g4"]._x), self.ac_canvas._midrow_height)

        # diffusion contacts, strapped on met2 to the track
        for column in self.columns:
            contacts = [
                sd for sd in (column._nsd, column._psd)
                if sd is not None and sd.net.name in self.TRACKS
            ]
            if not contacts:
                continue
            net = contacts[0].net
            assert all(sd.net == net for sd in contacts), column.name
            x = column._x
            ys = [track(net.name)]
            for sd in contacts:
                bounds = sd._placed.bounds(mask=li.mask)
                y = bounds.center.y
                layouter.add_wire(net=net, wire=mcon, x=x, y=y, top_enclosure="tall")
                layouter.add_wire(
                    net=net, wire=via, x=x, y=y,
                    bottom_enclosure="tall", top_enclosure="tall",
                )
                ys.append(y)
            layouter.add_wire(
                net=net, wire=via, x=x, y=track(net.name),
                bottom_enclosure="wide", top_enclosure="tall",
            )
            width = metal2.min_width
            layouter.add_wire(net=net, wire=metal2, shape=_geo.Rect(
                left=x - 0.5*width, bottom=min(ys), right=x + 0.5*width, top=max(ys),
            ))
            reach[net.name].append(x)

        # met1 tracks; a net that reaches one pad runs past it far enough for met1.6
        width = metal1.min_width
        for net_name, xs in reach.items():
            net = self.signal[net_name]
            y = track(net_name)
            stub = 0.3 if min(xs) == max(xs) else 0.0
            shape = _geo.Rect(
                left=min(xs) - stub, bottom=y - 0.5*width, right=max(xs) + stub, top=y + 0.5*width,
            )
            if net_name in self.PINS:
                layouter.add_wire(net=net, wire=metal1, pin=metal1.pin, shape=shape)
            else:
                layouter.add_wire(net=net, wire=metal1, shape=shape)


def build(fab):
    return PseudoStaticBuffer(name=NAME, fab=fab)
