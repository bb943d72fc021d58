# Runner case: every case passes

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test pass-1.1 {a right result passes} -body {
    expr {2 * 3}
} -result 6

test pass-1.2 {another right result passes} -body {
    string length abc
} -result 3

cleanupTests
