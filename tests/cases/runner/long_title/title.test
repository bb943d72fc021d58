# Runner case: a failure whose title spans two lines

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test title-1.1 {a title that goes on
over a second line} -body {
    expr {1 + 1}
} -result 3

test title-1.2 {a right result passes} -body {
    expr {1 + 1}
} -result 2

cleanupTests
