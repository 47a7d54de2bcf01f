# Keep the cross-domain gates

# Set dont_touch on the cells of the kept gate modules, so that repair can neither resize, merge,
# clone nor remove the gates of hold, park and lock.
set kept [get_cells {u_pending_gate/* u_lock_gate/* u_hold_gate/* u_park_gate/*}]
if { [llength $kept] != 4 } {
  error "expected 4 kept gate cells, found [llength $kept]"
}
set_dont_touch $kept
