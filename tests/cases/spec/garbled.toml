horizontal_track_pitch_um = 0.34
n_band_top_um = 1.35
nwell_edge_um 1.98
p_band_bottom_um = 2.45
