read_db $::env(SENDAL_ODB)
read_liberty $::env(SENDAL_LIBERTY)
read_spef $::env(SENDAL_SPEF)
read_sdc $::env(SENDAL_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

puts "worst setup slack = [sta::worst_slack -max]"
puts "worst hold slack = [sta::worst_slack -min]"
