[library]
name = "probe"

[tables]
slews_ns = [0.02, 0.06]
loads_pf = [0.006, 0.002]

[glitch]
reference_resets = 5
coarse_widths = 6
coarse_ratio = 0.75
confirm_within = 0.02
refine_widths = [3, 4]
