# Column 0, row 0 and the replica column of build/extracted/sq_array.spice,
# from `signoff extract signoff/squent_array.toml sq_array`, in fF. Each
# net's capacitance to vss, to vdd, and to the nets of the array that a copy
# holds. Capacitance to every other net of the array (the neighbour column,
# the other rows' wordlines, cell nodes) and couplings under 0.1 fF are in
# the vss figure.
ARRAY_GROUND = {
    "a_bl": 27.77, "a_blb": 30.77, "b_bl": 26.95, "b_blb": 35.72, "a_wl": 8.90, "b_wl": 8.48,
    "a_rbl": 25.83, "b_rbl": 27.16, "a_rwl": 28.87, "b_rwl": 28.34,
}
ARRAY_SUPPLY = {
    "a_bl": 0.36, "a_blb": 0.09, "b_bl": 0.08, "b_blb": 0.04, "a_wl": 0.77, "b_wl": 2.06,
    "a_rbl": 1.64, "b_rbl": 0.30, "a_rwl": 0.75, "b_rwl": 1.18,
}
ARRAY_COUPLING = {
    ("a_bl", "a_blb"): 0.65, ("a_bl", "b_blb"): 0.24, ("a_blb", "b_bl"): 0.41, ("a_blb", "b_blb"): 0.29,
    ("b_bl", "b_blb"): 0.81, ("a_wl", "b_wl"): 8.65, ("a_rbl", "a_rwl"): 0.56, ("b_rbl", "b_rwl"): 0.38,
    ("a_rwl", "b_rwl"): 0.66,
}
# Stubs outside the array, as circuit/sq_array_wires.sp holds them
BITLINE_STUB = 1.00
WORDLINE_STUB = 0.40
