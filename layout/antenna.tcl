# Magic's antenna check of the drawn trim array (make antenna), run in an empty folder

crashbackups stop
drc off
snap internal

proc fail {message} {
    puts "ANTENNA ERROR $message"
    quit -noprompt
}

# With ANTENNA_DIVIDE set, the metal sidewall limits of a copy of the kit's
# techfile are divided by it, so that gates short of the kit's limit are listed too.
set divide 1
if {[info exists ::env(ANTENNA_DIVIDE)]} { set divide $::env(ANTENNA_DIVIDE) }
set source [open [tech filename]]
set rules [split [read $source] \n]
close $source
set changed 0
set lines {}
foreach line $rules {
    if {[regexp {^(\s*antenna\s+(m[0-9,m]+)\s+sidewall\s+)([0-9.]+)(.*)$} $line -> head layers limit tail]} {
        set limit [expr {$limit / double($divide)}]
        set line "$head$limit$tail"
        puts "ANTENNA RULE $layers sidewall $limit"
        incr changed
    }
    lappend lines $line
}
if {$changed != 2} { fail "found $changed metal sidewall rules in [tech filename], expected 2" }
if {$divide != 1} {
    set target [open antenna.tech w]
    puts $target [join $lines \n]
    close $target
    tech load antenna.tech
    puts "ANTENNA DIVIDE $divide"
}

if {![info exists ::env(GDS)] || ![file readable $::env(GDS)]} { fail "no GDS to read" }
gds readonly true
gds read $::env(GDS)
if {[lsearch [cellname list allcells] trim_array] < 0} { fail "no trim_array in $::env(GDS)" }
load trim_array
select top cell
expand
extract do local
extract no all
extract all

# transistors in the flattened extraction, so that an empty read cannot pass
proc transistors {cell} {
    set source [open $cell.ext]
    set lines [split [read $source] \n]
    close $source
    set count 0
    foreach line $lines {
        if {[string match "device *" $line] || [string match "fet *" $line]} {
            incr count
        } elseif {[string match "use *" $line]} {
            if {[string match {*\[*} [lindex $line 2]]} { fail "arrayed use in $cell.ext" }
            incr count [transistors [lindex $line 1]]
        }
    }
    return $count
}
puts "ANTENNA TRANSISTORS [transistors trim_array]"
puts "ANTENNA UM_PER_UNIT [cif scale out]"

antennacheck debug
antennacheck
puts "ANTENNA DONE"
quit -noprompt
