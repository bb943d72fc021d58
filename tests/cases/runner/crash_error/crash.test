# Runner case: an error at top level before the summary

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test crash-1.1 {a right result passes} -body {
    expr {1 + 1}
} -result 2

error "setup of the later cases failed"

cleanupTests
