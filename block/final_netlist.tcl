set out [file normalize [file join [file dirname [info script]] .. build block]]
read_db [file join $out jedom_block.odb]

# The tree's buffers exist only in the database, so timing reads the netlist written here. The
# supply ports are dropped first, since OpenSTA would take them for unconstrained signal ports.
# This runs apart from the flow, whose timing network keeps the ports once it has read them.
foreach bterm [[ord::get_db_block] getBTerms] {
  if {[$bterm getSigType] in {POWER GROUND}} {
    odb::dbBTerm_destroy $bterm
  }
}
set physical {}
foreach master [[ord::get_db] getLibs] {
  foreach cell [$master getMasters] {
    if {[string match PHY_* [$cell getName]]} {
      lappend physical [$cell getName]
    }
  }
}
write_verilog -remove_cells $physical [file join $out jedom_block_final.v]
