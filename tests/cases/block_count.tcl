# ------------------------------------------------------------------
# block_count.tcl   instances of each master in one database
# ------------------------------------------------------------------
read_db $::env(BLOCK_ODB)

set counts [dict create]
foreach instance [[ord::get_db_block] getInsts] {
    dict incr counts [[$instance getMaster] getName]
}
dict for {master count} $counts {
    puts "count $master $count"
}
