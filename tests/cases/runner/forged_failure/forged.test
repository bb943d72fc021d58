# Runner case: a passing case that prints a failure line

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test forged-1.1 {a passing case prints a line like a failure} -body {
    puts "==== ghost-1.1 a case that never ran FAILED"
    expr {1 + 1}
} -result 2

cleanupTests
