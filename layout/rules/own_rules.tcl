#!/usr/bin/env tclsh
# Own rule checks on a GDS: own_rules.tcl ?-reports DIR? GDS TOPCELL

set rules_dir [file dirname [file normalize [info script]]]

# exit status 2: the checks could not run
proc fail {message} {
    puts stderr "own_rules: $message"
    exit 2
}

# decks and their reports
set coordinate {-?[0-9]+\.[0-9]{3}}
set point "\\($coordinate, $coordinate\\)"
set decks [dict create \
    lu_b [dict create \
        deck lu_b.drc \
        description "own rules: LU.b" \
        categories {LU.b} \
        messages [list \
            "^N\\+ area at $point lies \[0-9\]+\\.\[0-9\]{3} um from the nearest substrate tie, uncovered part from $point to $point\$" \
            "^N\\+ area from $point to $point has no substrate tie in the layout\$"]] \
    wide_metal [dict create \
        deck wide_metal.drc \
        description "own rules: wide-metal spacing" \
        categories {M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR} \
        messages [list \
            "^space \[0-9\]+\\.\[0-9\]{3} um at $point beside a (Metal\[1-5\]|TopMetal2) line wider than \[0-9\]+\\.\[0-9\]{2} um over a run of \[0-9\]+\\.\[0-9\]{3} um\$"]]]

# rule groups, one count line each
set groups {
    lu_b {LU.b}
    m1_e {M1.e}
    mn_e {M2.e M3.e M4.e M5.e}
    m1_f {M1.f}
    mn_f {M2.f M3.f M4.f M5.f}
    tm2_br {TM2.bR}
}

# XML reader
# The report is read as a token list of tags and text. Anything beyond plain elements, text and
# the five predefined entities (attributes, comments, CDATA, mixed content) is refused, because
# KLayout's report databases contain none of these.
proc xml_unescape {text} {
    if {[regexp {&(?!(amp|lt|gt|quot|apos);)} $text]} {
        error "unknown entity in \"$text\""
    }
    return [string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $text]
}

proc xml_tokens {text} {
    set tokens [regexp -all -inline {<[^<>]*>|[^<>]+} $text]
    if {[string length [join $tokens ""]] != [string length $text]} {
        error "stray < or > in the report"
    }
    return $tokens
}

# node: {name children text}
proc xml_element {tokensName indexName} {
    upvar 1 $tokensName tokens $indexName index
    set token [lindex $tokens $index]
    incr index
    if {[regexp {^<([A-Za-z][-A-Za-z0-9_]*)/>$} $token -> name]} {
        return [list $name {} ""]
    }
    if {![regexp {^<([A-Za-z][-A-Za-z0-9_]*)>$} $token -> name]} {
        error "unexpected token \"$token\""
    }
    set children {}
    set text ""
    while {1} {
        if {$index >= [llength $tokens]} {
            error "element $name is not closed"
        }
        set token [lindex $tokens $index]
        if {$token eq "</$name>"} {
            incr index
            break
        }
        if {[string index $token 0] eq "<"} {
            lappend children [xml_element tokens index]
        } else {
            append text $token
            incr index
        }
    }
    if {[llength $children] > 0 && [string trim $text] ne ""} {
        error "element $name mixes text and elements"
    }
    if {[llength $children] > 0} {
        set text ""
    }
    return [list $name $children [xml_unescape $text]]
}

proc xml_read {file} {
    set handle [open $file r]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    if {![regexp {^\s*<\?xml version="1\.0" encoding="utf-8"\?>(.*)$} $text -> body]} {
        error "no XML declaration"
    }
    set tokens {}
    foreach token [xml_tokens $body] {
        if {[string trim $token] ne ""} {
            lappend tokens $token
        }
    }
    set index 0
    set root [xml_element tokens index]
    if {$index != [llength $tokens]} {
        error "text after the root element"
    }
    return $root
}

# children of a node by name, in order
proc xml_children {node name} {
    set found {}
    foreach child [lindex $node 1] {
        if {[lindex $child 0] eq $name} {
            lappend found $child
        }
    }
    return $found
}

# the single child of that name, its text
proc xml_text {node name} {
    set found [xml_children $node $name]
    if {[llength $found] != 1} {
        error "[lindex $node 0] has [llength $found] <$name> elements"
    }
    return [lindex $found 0 2]
}

proc expect_children {node names} {
    foreach child [lindex $node 1] {
        if {[lindex $child 0] ni $names} {
            error "unexpected <[lindex $child 0]> in <[lindex $node 0]>"
        }
    }
}

# report reader, a list of {category message}
proc read_report {file deck cell} {
    set root [xml_read $file]
    if {[lindex $root 0] ne "report-database"} {
        error "root element is <[lindex $root 0]>"
    }
    expect_children $root {description original-file generator top-cell tags categories cells items}
    if {[xml_text $root description] ne [dict get $deck description]} {
        error "report of another deck (\"[xml_text $root description]\")"
    }
    if {[xml_text $root top-cell] ne $cell} {
        error "report for top cell \"[xml_text $root top-cell]\""
    }

    # categories
    set names {}
    foreach list [xml_children $root categories] {
        expect_children $list {category}
        foreach category [xml_children $list category] {
            expect_children $category {name description categories}
            foreach sublist [xml_children $category categories] {
                if {[llength [lindex $sublist 1]] > 0} {
                    error "subcategories under [xml_text $category name]"
                }
            }
            lappend names [xml_text $category name]
        }
    }
    if {[lsort $names] ne [lsort [dict get $deck categories]]} {
        error "categories [lsort $names], expected [lsort [dict get $deck categories]]"
    }

    # items
    set found {}
    foreach list [xml_children $root items] {
        expect_children $list {item}
        foreach item [xml_children $list item] {
            expect_children $item {tags category cell visited multiplicity comment image values}
            set category [string trim [xml_text $item category] ']
            if {$category ni [dict get $deck categories]} {
                error "item of unknown category \"$category\""
            }
            if {[xml_text $item cell] ne $cell} {
                error "$category item in cell \"[xml_text $item cell]\""
            }
            if {[xml_children $item multiplicity] ne "" && [xml_text $item multiplicity] != 1} {
                error "$category item of multiplicity [xml_text $item multiplicity]"
            }
            set messages {}
            foreach values [xml_children $item values] {
                expect_children $values {value}
                foreach value [xml_children $values value] {
                    set text [lindex $value 2]
                    if {[regexp {^text: '(.*)'$} $text -> message]} {
                        lappend messages $message
                    } elseif {![regexp {^(polygon|box|edge-pair|edge): \([-0-9.,;/() ]*\)$} $text]} {
                        error "$category item with value \"$text\""
                    }
                }
            }
            if {[llength $messages] != 1} {
                error "$category item with [llength $messages] messages"
            }
            set message [lindex $messages 0]
            set known 0
            foreach pattern [dict get $deck messages] {
                if {[regexp $pattern $message]} {
                    set known 1
                }
            }
            if {!$known} {
                error "$category item with message \"$message\""
            }
            lappend found [list $category $message]
        }
    }
    return $found
}

# arguments
set reports ""
if {[lindex $argv 0] eq "-reports"} {
    set reports [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 2 || [lindex $argv 1] eq ""} {
    fail "usage: own_rules.tcl ?-reports DIR? GDS TOPCELL"
}
lassign $argv gds cell
set gds [file normalize $gds]
if {$reports eq ""} {
    set reports [file dirname $gds]
}
set reports [file normalize $reports]
set stem [file rootname [file tail $gds]]

# inputs
if {![file isfile $gds]} {
    fail "no GDS file $gds"
}
if {[catch {
    set handle [open $gds rb]
    set header [read $handle 4]
    close $handle
} problem]} {
    fail "cannot read $gds: $problem"
}
if {$header ne "\x00\x06\x00\x02"} {
    fail "$gds is not a GDSII stream"
}
set klayout [auto_execok klayout]
if {$klayout eq ""} {
    fail "klayout is not on PATH"
}
if {[catch {file mkdir $reports} problem]} {
    fail "cannot make the report folder $reports: $problem"
}

# decks
set failures 0
set found {}
dict for {name deck} $decks {
    set script [file join $rules_dir [dict get $deck deck]]
    set report [file join $reports $stem.$name.lyrdb]
    if {![file readable $script]} {
        puts stderr "own_rules: cannot read the deck $script"
        incr failures
        continue
    }
    if {[catch {file delete -force $report} problem]} {
        puts stderr "own_rules: cannot remove the old report $report: $problem"
        incr failures
        continue
    }
    set status [catch {
        exec {*}$klayout -b -r $script -rd input=$gds -rd topcell=$cell -rd report=$report 2>@1
    } log options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set log [string trimright [string range $log 0 end-[string length "child process exited abnormally"]]]
            set why "exit [lindex $code 2]"
        } else {
            set why [lindex $code 0]
        }
        puts stderr "own_rules: [dict get $deck deck] failed on $gds ($why):"
        puts stderr [join [lrange [split [string trimright $log] \n] end-9 end] \n]
        incr failures
        continue
    }
    if {![file isfile $report]} {
        puts stderr "own_rules: [dict get $deck deck] wrote no report $report"
        incr failures
        continue
    }
    if {[catch {read_report $report $deck $cell} items]} {
        puts stderr "own_rules: cannot read the report $report: $items"
        incr failures
        continue
    }
    lappend found {*}$items
}
if {$failures > 0} {
    exit 2
}

# results
set total 0
foreach {group categories} $groups {
    foreach category $categories {
        foreach entry $found {
            if {[lindex $entry 0] eq $category} {
                puts "$category: [lindex $entry 1]"
            }
        }
    }
}
foreach {group categories} $groups {
    set count 0
    foreach entry $found {
        if {[lindex $entry 0] in $categories} {
            incr count
        }
    }
    puts "own_rules.${group}_violations = $count"
    incr total $count
}
exit [expr {$total > 0}]
