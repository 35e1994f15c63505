package require tcltest 2.5

namespace eval lubnis::test::crosscheck {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root checks roots_numpy.py]
    variable cases [file join $root tests cases]

    proc check {name} {
        variable script
        variable cases
        set status [catch {exec python3 $script [file join $cases roots_$name.tsv] 2>@1} message]
        set lines [lsearch -all -inline -not [split $message \n] "child process exited abnormally"]
        list $status [lindex $lines end]
    }

    test crosscheck-1.1 {equal roots pass} -body {
        check exact
    } -result {0 {roots cross-check passed}}

    test crosscheck-1.2 {roots listed in another order pass} -body {
        check swapped
    } -result {0 {roots cross-check passed}}

    test crosscheck-1.3 {a root 0.9e-9 apart passes} -body {
        check inside
    } -result {0 {roots cross-check passed}}

    test crosscheck-1.4 {a root 1.1e-9 apart fails} -body {
        lassign [check apart] status message
        list $status [string match "*roots apart by more than the limit*line 2*1.1e-09" $message]
    } -result {1 1}

    test crosscheck-1.5 {the largest difference is found in either order} -body {
        list [lindex [check worst_first] 0] [lindex [check worst_last] 0] \
            [regexp {9e-10 \([^)]*worst_first.tsv line 2\)} [exec python3 $script [file join $cases roots_worst_first.tsv]]] \
            [regexp {9e-10 \([^)]*worst_last.tsv line 3\)} [exec python3 $script [file join $cases roots_worst_last.tsv]]]
    } -result {0 0 1 1}

    foreach {number name message} {
        1 garbled {*'-2.0.0' is not a number}
        2 nan {*'nan' is not finite}
        3 columns {*columns are not*}
        4 empty {*has no locus points}
        5 short {*13 fields, not 14}
        6 missing {*cannot read*}
    } {
        test crosscheck-2.$number "$name input fails" -body {
            lassign [check $name] status text
            list $status [string match $message $text]
        } -result {1 1}
    }

    cleanupTests
}
namespace delete lubnis::test::crosscheck
