# Cells on the root clock net of the routed design

read_db $::env(ODB)

set net [[ord::get_db_block] findNet clk]
if {$net eq "NULL"} {
  error "no net clk in $::env(ODB)"
}
foreach iterm [$net getITerms] {
  set inst [$iterm getInst]
  puts "clock_root: [$inst getName] [[$inst getMaster] getName] [[$iterm getMTerm] getName]"
}
