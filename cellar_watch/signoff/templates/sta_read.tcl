# cellar-watch G1 (part 1): OpenSTA reads every Liberty.
# Any "Warning NNNN:" or "Error:" line in the log fails the run.
set sta_preset_clear_arcs_enabled 1
foreach lib_file [list @liberty_files@] {
  read_liberty $lib_file
}
puts "CW-OK"
