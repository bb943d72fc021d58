# Worst-case pick tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib pick.tcl]

test pick-1.1 {least picks the smaller value in either order} -body {
    list [pick::least {tt 3323 ff 2933}] [pick::least {ff 2933 tt 3323}]
} -result {{ff 2933} {ff 2933}}

test pick-1.2 {greatest picks the larger value in either order} -body {
    list [pick::greatest {tt 3323 ff 2933}] [pick::greatest {ff 2933 tt 3323}]
} -result {{tt 3323} {tt 3323}}

test pick-1.3 {least handles negative values} -body {
    pick::least {a -1e-3 b 2e-3 c -2e-3}
} -result {c -2e-3}

test pick-1.4 {an empty dict fails} -body {
    pick::least {}
} -returnCodes error -result "no values to pick from"

test pick-1.5 {a value that is no number fails} -body {
    pick::greatest {tt 1 ss nan? }
} -returnCodes error -match glob -result "value of ss is not a number*"

test pick-2.1 {sigma of a known set} -body {
    format %.6f [pick::sigma {1 2 3 4}]
} -result 1.290994

test pick-2.2 {sigma needs two values} -body {
    pick::sigma {1}
} -returnCodes error -match glob -result "*needs two values*"

test pick-2.3 {sigma refuses a value that is no number} -body {
    pick::sigma {1 x 3}
} -returnCodes error -match glob -result "not a number*"

cleanupTests
