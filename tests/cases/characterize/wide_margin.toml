# a margin that would confirm every search with a boundary however narrow
[library]
name = "probe"

[tables]
slews_ns = [0.02, 0.06]
loads_pf = [0.002, 0.006]

[glitch]
reference_resets = 5
coarse_widths = 6
coarse_ratio = 0.75
confirm_within = 1.0
refine_widths = [3, 4]
