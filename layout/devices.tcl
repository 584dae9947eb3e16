# one kit generator call a line of $env(DEVICE_LIST): cell device key value ...
set out $env(DEVICE_DIR)
set list [open $env(DEVICE_LIST)]
while {[gets $list line] >= 0} {
    if {[llength $line] == 0} continue
    set cell [lindex $line 0]
    set device [lindex $line 1]
    load $cell
    set parameters [dict merge [sky130::${device}_defaults] [lrange $line 2 end]]
    sky130::${device}_draw $parameters
    gds write $out/$cell.gds
}
close $list
quit -noprompt
