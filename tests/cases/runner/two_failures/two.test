# Runner case: two failures around a pass

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test two-1.1 {a wrong result fails} -body {
    expr {1 + 1}
} -result 3

test two-1.2 {a right result passes} -body {
    expr {1 + 1}
} -result 2

test two-1.3 {an error fails} -body {
    error "boom"
} -result 2

cleanupTests
