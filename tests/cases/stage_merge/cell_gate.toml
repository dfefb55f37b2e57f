# gate deck figures of the cells' rc netlists
switch_n_gate_ohm = 13.0
switch_p_gate_ohm = 10.0
