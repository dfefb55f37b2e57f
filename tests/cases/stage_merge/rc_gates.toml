# gate figures of the full rc stage, as the route command gives them
gate_xpa_ohm      = 12.0
route_xpa_ohm     = 2.0
cell_gate_xpa_ohm = 10.0
gate_xna_ohm      = 13.5
route_xna_ohm     = 0.5
cell_gate_xna_ohm = 13.0
gate_xpb_ohm      = 11.0
route_xpb_ohm     = 1.0
cell_gate_xpb_ohm = 10.0
gate_xnb_ohm      = 13.25
route_xnb_ohm     = 0.25
cell_gate_xnb_ohm = 13.0
