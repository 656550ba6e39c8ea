# a made-up gate table with round numbers, for the model's tests
[tt.sg13_hv_nmos]
fraction = [0.0, 0.5, 1.0]
area_ff_um2 = [5.0, 4.0, 2.0]
edge_ff_um = [0.4, 0.3, 0.2]

[tt.sg13_hv_pmos]
fraction = [0.0, 0.5, 1.0]
area_ff_um2 = [2.0, 3.0, 5.0]
edge_ff_um = [0.2, 0.3, 0.4]
