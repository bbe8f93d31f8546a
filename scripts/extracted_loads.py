# Column 0, row 0 and the replica column of build/extracted/sq_array.spice,
# from `signoff extract signoff/squent_array.toml sq_array`, in fF. Each
# net's capacitance to vss, to vdd, and to the nets of the array that a copy
# holds. Capacitance to every other net of the array (the neighbour column,
# the other rows' wordlines, cell nodes) and couplings under 0.1 fF are in
# the vss figure.
ARRAY_GROUND = {
    "a_bl": 25.59, "a_blb": 29.00, "b_bl": 25.67, "b_blb": 33.32, "a_wl": 9.63, "b_wl": 8.74,
    "a_rbl": 23.68, "b_rbl": 25.90, "a_rwl": 26.24, "b_rwl": 25.78,
}
ARRAY_SUPPLY = {
    "a_bl": 0.35, "a_blb": 0.09, "b_bl": 0.08, "b_blb": 0.04, "a_wl": 0.79, "b_wl": 2.09,
    "a_rbl": 1.63, "b_rbl": 0.28, "a_rwl": 0.81, "b_rwl": 1.23,
}
ARRAY_COUPLING = {
    ("a_bl", "a_blb"): 0.65, ("a_bl", "b_blb"): 0.24, ("a_blb", "b_bl"): 0.41, ("a_blb", "b_blb"): 0.32,
    ("b_bl", "b_blb"): 0.79, ("a_wl", "b_wl"): 8.66, ("a_rbl", "a_rwl"): 0.64, ("b_rbl", "b_rwl"): 0.39,
    ("a_rwl", "b_rwl"): 0.62,
}
# Stubs outside the array, as circuit/sq_array_wires.sp holds them
BITLINE_STUB = 1.00
WORDLINE_STUB = 0.40
