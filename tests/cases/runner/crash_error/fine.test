# Runner case: a sound file next to a crashing one

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test fine-1.1 {a right result passes} -body {
    expr {1 + 1}
} -result 2

cleanupTests
