[devices]
widths_um = [0.1, 2.0]
width_um = 1.0
edge_ps = 100
max_step_ps = 1
sweep_ns = 10
