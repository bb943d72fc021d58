# Runner case: a case skipped by an unmet constraint

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

testConstraint never 0

test skip-1.1 {a right result passes} -body {
    expr {1 + 1}
} -result 2

test skip-1.2 {a case that needs an unmet constraint} -constraints never -body {
    expr {1 + 1}
} -result 2

cleanupTests
