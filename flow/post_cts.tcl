# Timing repair after the clock tree

# Repair setup first, then hold even where setup fails elsewhere
# The stock repair inserts no hold buffer on dec while any setup path fails, and dec needs
# one because the tree delays the capturing clock by more than dec's 0.2 ns hold.
repair_timing_helper -setup
repair_timing_helper -hold -allow_setup_violations

# Size the hold buffers for setup, keeping every one of them
# dec's window at the slow corner is only about 120 ps wide, and the hold repair's buf_1
# cells leave its setup a few ps short.
repair_timing_helper -setup -skip_buffer_removal
repair_timing_helper -hold -allow_setup_violations

# Collect the buffers and delay cells between the dec port and its registers
proc dec_buffers {} {
  set buffers {}
  set nets [list [[[ord::get_db_block] findBTerm dec] getNet]]
  while { [llength $nets] > 0 } {
    set nets [lassign $nets net]
    foreach iterm [$net getITerms] {
      set inst [$iterm getInst]
      set master [[$inst getMaster] getName]
      if { ![$iterm isInputSignal] || !([string match "sg13g2_buf*" $master] || [string match "sg13g2_dlygate*" $master]) } {
        continue
      }
      lappend buffers [$inst getName]
      foreach pin [$inst getITerms] {
        if { [$pin isOutputSignal] } {
          lappend nets [$pin getNet]
        }
      }
    }
  }
  return $buffers
}

# Keep the hold buffers on dec, which the setup repair after global routing would remove
set buffers [dec_buffers]
puts "post_cts.tcl: keeping [llength $buffers] buffers on dec: $buffers"
set_dont_touch [get_cells $buffers]

detailed_placement
check_placement -verbose
