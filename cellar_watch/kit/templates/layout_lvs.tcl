# cellar-watch: Netgen LVS of one cell (rendered by cellar_watch.layout.lvs).
# Run as: netgen -batch source <this file>; netgen exits 0 whatever the verdict.
set cw_cell {@cell@}
set cw_layout {@layout@}
set cw_schematic {@schematic@}
set cw_setup {@setup@}
set cw_report {@report@}

set cw_f1 [readnet spice $cw_layout]
set cw_f2 [readnet spice $cw_schematic]
puts stdout "CW-READ $cw_f1 $cw_f2"

# Parasitic capacitors (plain SPICE C elements from ext2spice) are not devices
# of the schematic: leave them out of the comparison.  Real capacitors of the
# kit are subcircuit devices (sky130_fd_pr__cap_*) and are still compared.
if {[catch {ignore class "$cw_f1 c"} msg]} { puts stdout "CW-NOTE circuit1 has no class c: $msg" }
if {[catch {ignore class "$cw_f2 c"} msg]} { puts stdout "CW-NOTE circuit2 has no class c: $msg" }

lvs "$cw_f1 $cw_cell" "$cw_f2 $cw_cell" $cw_setup $cw_report
puts stdout "CW-DONE"
