# cellar-watch: extract one standard cell with Magic (rendered by cellar_watch.layout.extract).
# Run as: magic -dnull -noconsole -rcfile <kit magicrc> <this file>, working directory = outdir.
# Every line the caller relies on starts with "CW-"; Magic itself exits 0 on failure.
set cw_cell {@cell@}
set cw_mag {@mag@}
set cw_outdir {@outdir@}

proc cw_fail {step msg} {
    puts stdout "CW-ERROR $step: $msg"
    quit -noprompt
}

if {[catch {load $cw_mag} msg]} { cw_fail load $msg }
if {[cellname list self] ne $cw_cell} {
    cw_fail load "top cell is '[cellname list self]', expected '$cw_cell'"
}
puts stdout "CW-LOADED $cw_cell"

# Write the .ext into the output folder, never beside the (read-only) kit layout.
if {[catch {extract path $cw_outdir} msg]} { cw_fail "extract path" $msg }
# Default extraction options.
if {[catch {extract all} msg]} { cw_fail "extract all" $msg }
puts stdout "CW-FEEDBACK [feedback count]"

# Keep every parasitic capacitance; no .option scale card (W/L in microns, for
# the models' own ".option scale=1.0u"); the top cell is a .subckt with its ports.
if {[catch {
    ext2spice cthresh 0
    ext2spice scale off
    ext2spice subcircuit top on
    ext2spice
} msg]} { cw_fail ext2spice $msg }
puts stdout "CW-DONE"
quit -noprompt
