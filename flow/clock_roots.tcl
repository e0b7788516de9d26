# No clock tree. Each clock net keeps the kit buffer that the RTL gives it, within
# the fanout limit, and also feeds the share and reset gates. A tree would delay
# the flip-flops against those gates and move the phase timing away from the
# netlist that the loop simulates, so the tree builder skips every clock's root.
set roots {}
foreach clock [all_clocks] {
    foreach source [get_property $clock sources] {
        # A port's pin gives no net of its own; its net carries the port's name
        set net [get_nets -of_objects $source]
        if {$net eq "NULL"} {
            set net [get_nets [get_full_name $source]]
        }
        lappend roots $net
    }
}
set_cts_config -skip_nets $roots
puts "Clock roots left without a tree: [lsort [lmap net $roots {get_full_name $net}]]"
