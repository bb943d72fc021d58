# Runner case: an exit before the summary

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

test exit-1.1 {a right result passes} -body {
    expr {1 + 1}
} -result 2

exit 1
