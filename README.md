# matchslice

matchslice is a Python retargeter for SKY130 register and datapath slices. It reads a cell drawn with PDKMaster and c4m-flexcell on c4m-pdk-sky130, keeps its devices, nets and gate column order, sizes the devices from a hand-written CDL and redraws the cell on a pitch-matched slice. A slice is a column of bits at one bit pitch, with pins on the slice tracks, taps at both ends of every bit row and no row site or areaid.standardc.

The library holds the pseudo-static logic of Energy-Performance Tunable Digital Circuits and, later, single-edge, dual-edge and multi-bit flip-flops. Two slices are built, each with its LEF, Liberty at tt and ss, and Verilog. ms_psbuf_2_s4 holds four pseudo-static buffers. ms_psmux2_1_s4 holds four pseudo-static 2:1 muxes whose select S runs on one met2 spine through every bit.

## Set-up

On a fresh machine with the tools below, from the repository's root:

| purpose | command |
|---|---|
| main job: build the central slices and their views under build/ | `make` |
| tests: unit tests, the build, characterisation, the sign-off run and the comparison tests | `make test` |

Both create the Python 3.11 virtual environment `.venv` themselves and install the package with its pinned dependencies (PDKMaster 0.12.1, c4m-flexcell 0.4.7, c4m-pdk-sky130 0.2.7 and the klayout 0.30.8 Python module, which the metal cover check reads GDS with). PDKMaster loads on this machine and builds the sources, so no fallback to plain gdstk is used.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, originality, logic, Liberty and the benches of the specification. Only a last line of SIGNOFF PASS is signed off. |
| Magic and netgen | layout writing, GDS and LEF, and the extraction that `signoff` runs |
| ngspice | sizing benches, characterisation and the benches |
| the sky130A kit under `$PDK_ROOT` | device models, Magic technology and the kit cells that the library is compared with |

`signoff run signoff/central.toml` judges the central slices. Items that are not met yet are listed in signoff/pending, with the reason for each, and CI prints that list.

## Flow

| step | command | writes |
|---|---|---|
| source | `python -m matchslice source --folder cells --folder tests/cases/stock` | build/source/NAME.gds, .spice and .json for every source, in one run |
| source match | `signoff extract signoff/sources.toml` | build/extracted/NAME_src.spice |
| retarget | `python -m matchslice retarget NAME`, with `--folder tests/cases/stock` for a stock cell | build/mag/LEAF.mag, ms_tap.mag, SLICE.mag and ARRAY.mag |
| stream and abstract | Magic with scripts/mag2gds.tcl and scripts/lef.tcl | build/gds/SLICE.gds, build/lef/SLICE.lef |
| slice match | `signoff extract signoff/central.toml` | build/extracted/SLICE.spice and ARRAY.spice, with wire resistance and capacitance |
| kit cells | `signoff extract signoff/kit.toml` | build/extracted/sky130_fd_sc_hd__buf_2.spice and sky130_fd_sc_hd__mux2_1.spice, extracted the same way for the comparisons |
| characterise | `python -m matchslice characterize` | build/lib/matchslice__tt_025C_1v80.lib, build/lib/matchslice__ss_100C_1v60.lib and build/char/ |
| model | `python -m matchslice verilog` | build/verilog/SLICE.v, with specify delays from the typical library |
| pin check | `make check-tracks` | nothing; fails on a pin off its track or one without a via2 site of its own on a met3 track |
| cover check | `make check-cover` | nothing; fails where any drawn metal of a slice's GDS lies outside its LEF's PIN and OBS rectangles |
| stock slices | `make stock-signoff` | build/gds and build/lef of the six stock slices, then `signoff run signoff/stock.toml --only drc,lvs,lef,original` |

ARRAY is a test structure of four slices abutted side by side and stacked, such as ms_psbuf_2_s4_2x2, which `signoff run` holds to DRC, LVS and logic so that abutment is checked on every run. ms_psmux2_1_s4_2x2 gives each slice its own S port, so its LVS shows that stacked spines stay apart. Every step writes under build/. The committed views in lef/, lib/ and verilog/ are refreshed only by `make views`, and `signoff run` compares each with the one just built.

tests/faults holds the planted faults, each a patch to the retargeter whose first lines say that it is a deliberate test bug. `signoff run` applies each to a copy of the project, remakes only that slice's layout with the [[fault]] entry's build command, and requires the item that the entry names to fail. psmux_swap_select swaps the select nets of the mux's two transmission gates, and lvs of ms_psmux2_1_s4 must fail.

`signoff` simulates the Liberty tables again but not min_pulse_width on a combinational input. The psglitch bench reads those values back from the Liberty files and holds them at every slew of the heaviest load whose glitch search found a boundary, and the psorder and kitcompare benches measure the orderings of the pseudo-static cells and the comparison with the kit's buf_2 and mux2_1. `make built` runs the comparison tests that check the benches with a second method after `signoff run`.

The stock slices inv_x1_s4, nand2_x1_s4, mux2_x1_s4, xor2_x0_s4, and21nor_x0_s4 and dff_x1_s4 are tests of the retargeter, not library cells. Their sources are c4m-flexcell 0.4.7's own cells from the kit's StdCellFactory, each with a hand-written CDL at nfet W 0.42 um, pfet W 0.63 um and L 0.15 um and a cell record in tests/cases/stock/NAME/. They cover an input that drives one gate column, series devices that share diffusion, crossed gate pairs, four pins on neighbouring tracks and a clock spine. CI runs their DRC, LVS, LEF and originality checks after the central run, and nothing else is made of them.

`.venv/bin/python benches/sizing/run.py` and `.venv/bin/python benches/sizing/mux.py` run the schematic sizing studies of the buffer and the mux. Device sizing gives their figures.

`.venv/bin/python benches/parasitics/run.py`, run by hand after `make`, extracts the slice a second time without wire resistance and compares its delay with the characterised netlist's. The datasheet gives its figures.

`.venv/bin/python benches/columns/run.py --before COMMIT`, run by hand after `make` and `signoff run signoff/central.toml`, builds the slice of an earlier commit in a worktree under build/study/columns, signs off its drc, lvs and pex there, and compares area, wiring, input capacitance, delay and energy of both slices with buf_2. The datasheet gives its figures against commit e5e9cdc, the last slice drawn before the compact column model.

## Documents

| document | contents |
|---|---|
| doc/slice_spec.rst | the slice template with each rule and its drawn margin |
| doc/sizing.rst | device sizes of each cell and the simulations that set them |
| doc/design_review.rst | findings of the architecture review and of the first slice's review, and the test, run or pending row that covers each |
| doc/datasheet.rst | ports, area and characterisation of ms_psbuf_2_s4 and ms_psmux2_1_s4, their glitch-expansion widths, the buffer's delay with and without wire resistance, and their comparison with sky130_fd_sc_hd__buf_2 and mux2_1 |
| doc/ci_budget.rst | measured time of every CI stage |
