# The platform's global connections skip dont_touch cells, which would leave the
# edge path off the supply nets. The mark is lifted for the grid step and set
# again after it (POST_PDN_TCL).
unset_dont_touch [get_cells edges.*]
