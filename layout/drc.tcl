# ============================================================================
# drc.tcl  Magic full-rule DRC of the read-out core
# ============================================================================

drc euclidean on
drc style drc(full)
load cim_core
select top cell
expand
drc check
drc catchup

set total 0
foreach {rule boxes} [drc listall why] {
    set count [llength $boxes]
    incr total $count
    puts "magic drc: $count x $rule"
    foreach box [lrange $boxes 0 4] {puts "    at [join $box { }]"}
}
puts "magic drc: $total errors"
quit -noprompt
