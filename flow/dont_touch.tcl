# The loop simulates this netlist, so no repair may resize or remove its cells
set kept [get_cells -hierarchical *]
set_dont_touch $kept
puts "dont_touch on [llength $kept] cells"
