set results $::env(SEQ_RESULTS)
set libraries $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $::env(SEQ_ROOT)/flow/trim_seq.sdc
set_propagated_clock [all_clocks]

# one extraction serves both corners
foreach corner {slow fast} {
    read_spef -corner $corner $results/6_final.spef
}

foreach corner {slow fast} {
    puts "slack $corner setup [sta::worst_slack -max -corner $corner]"
    puts "slack $corner hold [sta::worst_slack -min -corner $corner]"
}
