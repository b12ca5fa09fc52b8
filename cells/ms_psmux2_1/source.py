from matchslice.source import load_source

buffer = load_source("ms_psbuf_2")

NAME = "ms_psmux2_1_src"

# the selector stands left of the buffer's stage, whose nets start at s0 or
# later, so its nets take the same met1 tracks there; data replaces A on track 5
TRACKS = {name: track for name, track in buffer.TRACKS.items() if name != "A"}
TRACKS.update({"data": 5, "A0": 6, "A1": 6, "S": 4, "sbar": 2})


class PseudoStaticMux(buffer.PseudoStaticBuffer):
    INPUT = "data"
    INPUT_NETS = ("A0", "A1", "S", "sbar", "data")
    TRACKS = TRACKS
    PINS = ("A0", "A1", "S", "X")
    FIRST_P_SUPPLY = "VDD"

    # the crossed pair puts sbar below S in pass0 and S below sbar in pass1,
    # so pass1's S pad stands at the bottom of the window and jumps to its track on met2
    JUMPERS = {("pass1", "S"): 0}

    def input_columns(self, diffusion, gate, spacer):
        diffusion("a0", "A0", "A0")
        gate("pass0", ("pass0_n", "sbar"), ("pass0_p", "S"))
        diffusion("join", "data", "data")
        gate("pass1", ("pass1_n", "S"), ("pass1_p", "sbar"))
        diffusion("a1", "A1", "A1")
        spacer("gap_select")
        diffusion("select_out", "sbar", "sbar")
        gate("select", ("select_n", "S"), ("select_p", "S"))


def build(fab):
    return PseudoStaticMux(name=NAME, fab=fab)
