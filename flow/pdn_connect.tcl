# global_connect skips dont_touch cells, so the supplies are connected with it lifted
unset_dont_touch [get_cells -hierarchical *]
