# Runner case: a non-zero exit after the summary

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test after-1.1 {a right result passes} -body {
    expr {1 + 1}
} -result 2

cleanupTests
exit 3
