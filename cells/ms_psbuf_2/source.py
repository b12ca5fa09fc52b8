from pdkmaster.technology import geometry as _geo
from c4m.flexcell import activecolumnscell as _acc

from matchslice import rules

NAME = "ms_psbuf_2_src"

# met1 track of each signal net, track 0 at the lowest poly contact the n band
# allows.  the li1 that flexcell routes with cannot cross the nine signal nets of
# this column order, so every net runs on met1 in the middle band, gates reach it
# through a poly contact and mcon, diffusion through a met2 strap.  the order keeps
# a gate's mcon pad and a neighbouring diffusion's via pad of another net off
# adjacent tracks, and the poly contacts of neighbouring gates 0.54 um apart.
# intf is contacted under the intr poly row, so it takes track 0
TRACK_PITCH = 0.34
TRACKS = {
    "intf": 0, "xbar": 0,
    "A": 1,
    "X": 2, "res": 2,
    "intr": 3,
    "weak": 4,
    "outf": 5,
    "outr": 6,
}
PINS = ("A", "X")


class PseudoStaticBuffer(_acc.ActiveColumnsCell):
    def __init__(self, *, name, fab):
        super().__init__(name=name, fab=fab)
        self._route()

    def build_generator(self) -> _acc.ConstraintsT:
        circuit = self.circuit

        self.signal = {
            name: circuit.new_net(name=name, external=name in ("A", "X"))
            for name in (
                "A", "X", "intr", "intf", "outr", "outf", "res", "xbar", "weak",
                "rise_mid", "fall_mid",
            )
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

        # columns left to right
        diffusion("s0", "weak", "VDD")
        gate("g1", ("weak_input_n", "A"), ("fall_input", "A"))
        diffusion("s1", "VSS", "fall_mid")
        gate("g2", ("fall_reset", "outf"), ("fall_enable", "outf"))
        diffusion("s2", "intf", "intf")
        gate("g3", ("fall_keeper", "intr"), None)
        diffusion("s3", "VSS", "VDD")
        gate("g4", ("pull_down", "intf"), ("pull_up", "intr"))
        diffusion("s4", "X", "X")
        gate("g5", ("weak_down", "weak"), ("weak_up", "weak"))
        diffusion("s5", "VSS", "VDD")
        gate("g6", None, ("rise_keeper", "intf"))
        diffusion("s6", "intr", "intr")
        gate("g7", ("rise_enable", "outr"), ("rise_reset", "outr"))
        diffusion("s7", "rise_mid", "VDD")
        gate("g8", ("rise_input", "A"), ("weak_input_p", "A"))
        diffusion("s8", "VSS", "weak")
        spacer("gap8")
        diffusion("s8b", "VSS", "VDD")
        gate("g9", ("xbar_n", "X"), ("xbar_p", "X"))
        diffusion("s9", "xbar", "xbar")
        spacer("gap9")
        diffusion("s9b", "res", "res")
        gate("g10", ("res_n", "xbar"), ("res_p", "xbar"))
        diffusion("s10", "VSS", "VDD")
        gate("g11", ("outr_n", "res"), ("outr_p", "res"))
        diffusion("s11", "outr", "outr")
        spacer("gap11")
        diffusion("s11b", "outf", "outf")
        gate("g12", ("outf_n", "res"), ("outf_p", "res"))
        diffusion("s12", "VSS", "VDD")
        self.columns = columns

        # intr joins fall_keeper and pull_up in poly on the middle row
        intr_row = self.polyrow(
            name="intr_row",
            elements=(self.gates["g3"]._nmos, self.gates["g4"]._pmos),
        )
        return self.constraints(
            activecolumns=columns, polyrows=intr_row.multipolyrow, m1rows=(), m1columns=(),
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
            return lowest + TRACKS[net_name]*TRACK_PITCH

        reach: dict[str, list[float]] = {name: [] for name in TRACKS}

        def gate_pad(net_name, x, y):
            net = self.signal[net_name]
            y_track = track(net_name)
            # a narrow poly pad clears the neighbouring gates, a flat li1 pad the diffusion contacts
            layouter.add_wire(
                net=net, wire=licon, x=x, y=y, bottom=poly,
                bottom_enclosure="tall", top_enclosure="wide",
            )
            if abs(y_track - y) > 1e-6:
                layouter.add_wire(net=net, wire=li, shape=_geo.Rect(
                    left=x - 0.5*li.min_width, bottom=min(y, y_track) - half_licon,
                    right=x + 0.5*li.min_width, top=max(y, y_track) + half_licon,
                ))
            layouter.add_wire(net=net, wire=mcon, x=x, y=y_track, top_enclosure="wide")
            reach[net_name].append(x)

        # gate contacts, each at its track where the window allows
        for column in self.gates.values():
            nmos, pmos = column._nmos, column._pmos
            x = column._x
            for mos in (nmos, pmos):
                if mos is None or mos.name in ("fall_keeper", "pull_up"):
                    continue
                if column.connect and mos is pmos:
                    continue
                y = min(track(mos.net.name), highest)
                if not column.connect:
                    bounds = mos._placed.bounds(mask=poly.mask)
                    if mos is nmos:
                        bottom, top = bounds.top - half_l, y
                    else:
                        bottom, top = y, bounds.bottom + half_l
                    layouter.add_wire(net=mos.net, wire=poly, shape=_geo.Rect(
                        left=x - half_l, bottom=bottom, right=x + half_l, top=top,
                    ))
                gate_pad(mos.net.name, x, y)

        # intr joins fall_keeper and pull_up on the poly row, contacted between them
        keeper = self.gates["g3"]._x
        pull_up = self.gates["g4"]._x
        gate_pad("intr", 0.5*(keeper + pull_up), self.ac_canvas._midrow_height)

        # diffusion contacts, strapped on met2 to the track
        for column in self.columns:
            contacts = [
                sd for sd in (column._nsd, column._psd)
                if sd is not None and sd.net.name in TRACKS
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

        # met1 tracks
        width = metal1.min_width
        for net_name, xs in reach.items():
            net = self.signal[net_name]
            y = track(net_name)
            shape = _geo.Rect(
                left=min(xs), bottom=y - 0.5*width, right=max(xs), top=y + 0.5*width,
            )
            if net_name in PINS:
                layouter.add_wire(net=net, wire=metal1, pin=metal1.pin, shape=shape)
            else:
                layouter.add_wire(net=net, wire=metal1, shape=shape)


def build(fab):
    return PseudoStaticBuffer(name=NAME, fab=fab)
