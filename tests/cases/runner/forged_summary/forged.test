# Runner case: a case that prints a second summary line

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test forged-2.1 {a wrong result fails} -body {
    expr {1 + 1}
} -result 3

test forged-2.2 {a passing case prints a summary line} -body {
    puts "forged.test:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0"
    expr {1 + 1}
} -result 2

cleanupTests
