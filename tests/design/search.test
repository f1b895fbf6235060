# Pairing and ordering search against the brute-force enumeration

source [file join [file dirname [file normalize [info script]]] common.tcl]
namespace import ::tcltest::*
check::use_design
source [file join [file dirname [file normalize [info script]]] bruteforce.tcl]

set table9 [check::path tests cases lowpass9_table1.txt]

# Search results keyed like the brute force
proc search_totals {results} {
    set totals {}
    foreach result $results {
        set key [join [lmap pair [dict get $result pairing] {
            lassign $pair stage zero
            list $stage [expr {$zero eq "nyquist" ? "-" : $zero}]
        }] " "]
        dict set totals $key [dict get $result total]
    }
    return $totals
}

proc brute_input {poles zeros} {
    list [lmap pole $poles {
        list [dict get $pole name] [dict get $pole radius] [dict get $pole angle]
    }] [lmap zero $zeros {
        list [dict get $zero name] 1.0 [dict get $zero angle]
    }]
}

# Keys that differ, or totals apart by more than 1e-6
proc compare {search brute} {
    set misses {}
    if {[lsort [dict keys $search]] ne [lsort [dict keys $brute]]} {
        lappend misses "assignments differ"
    }
    dict for {key total} $search {
        if {![dict exists $brute $key]} continue
        set other [dict get $brute $key]
        if {abs($total - $other) > 1e-6*$other} {
            lappend misses [list $key $total $other]
        }
    }
    return $misses
}

proc write_case {lines} {
    set channel [file tempfile path]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set proto [prototype::design $check::spec]
lassign [prototype::table $proto] poles zeros
set results [cascade::search $poles $zeros]

test search-1.1 {twelve assignments on the fifth-order prototype} -body {
    llength $results
} -result 12

test search-1.2 {search and brute force agree on all twelve totals} -body {
    set brute [brute::totals {*}[brute_input $poles $zeros]]
    list [dict size $brute] [compare [search_totals $results] $brute]
} -result {12 {}}

test search-1.3 {search and brute force agree on all 2880 totals of the 9th-order table} -body {
    lassign [cascade::read_table $table9] poles9 zeros9
    set search [search_totals [cascade::search $poles9 $zeros9]]
    set brute [brute::totals {*}[brute::read_table $table9]]
    list [dict size $search] [compare $search $brute]
} -result {2880 {}}

test search-2.1 {the minimum is the smallest of the twelve} -body {
    set low [dict get [cascade::cheapest $results] total]
    set totals [lmap result $results {dict get $result total}]
    expr {$low == [tcl::mathfunc::min {*}$totals]}
} -result 1

test search-2.2 {built rule puts hq last with the 48 kHz zeros, at the lowest such cost} -body {
    set built [cascade::built_rule $poles $zeros $results]
    set rivals [lmap result $results {
        if {[lindex [dict get $result order] end] ne "hq"} continue
        if {[cascade::zero_of $result hq] ne "z48"} continue
        dict get $result total
    }]
    list [lindex [dict get $built order] end] [cascade::zero_of $built hq] [llength $rivals] \
            [expr {[dict get $built total] == [tcl::mathfunc::min {*}$rivals]}]
} -result {hq z48 2 1}

test search-2.3 {Section IV rule puts hq last and the 48 kHz zeros before it} -body {
    set preceding [cascade::preceding_zero_rule $poles $zeros $results]
    list [lindex [dict get $preceding order] end] [cascade::zero_of $preceding lq]
} -result {hq z48}

test search-2.4 {cheapest picks the lower total in either order} -body {
    set a {total 3.0 order a}
    set b {total 2.0 order b}
    list [dict get [cascade::cheapest [list $a $b]] order] \
            [dict get [cascade::cheapest [list $b $a]] order]
} -result {b b}

test search-2.5 {the highest-Q pair and its nearest zeros are found in either order} -body {
    set reversed [lreverse $poles]
    list [cascade::highest_q $poles] [cascade::highest_q $reversed] \
            [cascade::nearest_zero $poles $zeros hq] \
            [cascade::nearest_zero $poles [lreverse $zeros] hq]
} -result {hq hq z48 z48}

test search-2.6 {a rule that nothing meets fails} -body {
    cascade::built_rule $poles $zeros {}
} -returnCodes error -result {no assignment meets the rule}

test search-3.1 {a missing table fails in the search reader} -body {
    cascade::read_table [check::path tests cases no_such_table.txt]
} -returnCodes error -match glob -result {pole-zero table "*no_such_table.txt" cannot be read}

test search-3.2 {a garbled radius fails in the search reader} -body {
    set path [write_case {"zero N1 1 180.0" "pole D1 0.7b0 0.0"}]
    cascade::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*:2: radius and angle must be numbers, got "0.7b0" and "0.0"}

test search-3.3 {a short line fails in the search reader} -body {
    set path [write_case {"zero N1 1 180.0" "pole D1 0.760"}]
    cascade::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*:2: expected "pole|zero NAME RADIUS ANGLE_DEG", got "pole D1 0.760"}

test search-3.4 {a zero pair missing from the table fails in the search reader} -body {
    set path [write_case {"zero N1 1 180.0" "pole D1 0.76 0.0" "pole D2 0.8 21.0"}]
    cascade::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*: 1 complex pole pairs but 0 zero pairs}

test search-3.5 {a missing table fails in the brute force} -body {
    brute::read_table [check::path tests cases no_such_table.txt]
} -returnCodes error -match glob -result {brute force: table "*no_such_table.txt" does not exist}

test search-3.6 {a garbled pole table fails in the brute force} -body {
    set path [write_case {"zero N1 1 180.0" "pole D1 0.760 0,0"}]
    brute::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {brute force: * line 2: angle "0,0" is not a number}

test search-3.7 {a table without its zeros fails in the brute force} -body {
    set path [write_case {"pole D1 0.760 0.0"}]
    brute::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {brute force: * holds 1 poles and 0 zeros}

test search-3.8 {an unknown entry fails in the brute force} -body {
    set path [write_case {"zero N1 1 180.0" "pol D1 0.760 0.0"}]
    brute::read_table $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {brute force: * line 2: "pol" is neither pole nor zero}

cleanupTests
