# Column 0, row 0 and the replica column of build/extracted/sq_array.spice,
# from `signoff extract signoff/squent_array.toml sq_array`, in fF. Each
# net's capacitance to vss, to vdd, and to the nets of the array that a copy
# holds. Capacitance to every other net of the array (the neighbour column,
# the other rows' wordlines, cell nodes) and couplings under 0.1 fF are in
# the vss figure.
ARRAY_GROUND = {
    "a_bl": 14.17, "a_blb": 10.01, "b_bl": 10.38, "b_blb": 14.24, "a_wl": 10.56, "b_wl": 7.79,
    "a_rbl": 14.13, "b_rbl": 9.75, "a_rwl": 10.01, "b_rwl": 4.26,
}
ARRAY_SUPPLY = {
    "a_bl": 0.38, "a_blb": 0.27, "b_bl": 0.08, "b_blb": 0.12, "a_wl": 0.32, "b_wl": 1.13,
    "a_rbl": 0.60, "b_rbl": 0.80, "a_rwl": 0.66, "b_rwl": 1.03,
}
ARRAY_COUPLING = {
    ("a_bl", "a_blb"): 8.52, ("b_bl", "b_blb"): 8.52, ("a_blb", "b_bl"): 0.18, ("a_bl", "a_wl"): 0.13,
    ("a_wl", "b_wl"): 9.43, ("a_rbl", "a_rwl"): 8.31, ("b_rbl", "b_rwl"): 7.85, ("a_rwl", "b_rwl"): 0.12,
}
# Stubs outside the array, as circuit/sq_array_wires.sp holds them
BITLINE_STUB = 1.00
WORDLINE_STUB = 0.40
