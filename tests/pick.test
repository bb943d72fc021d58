# Worst-case pick tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib pick.tcl]

test pick-1.1 {least picks the smaller value in either order} -body {
    list [pick::least {tt 3323 ff 2933}] [pick::least {ff 2933 tt 3323}]
} -result {{ff 2933} {ff 2933}}

test pick-1.2 {greatest picks the larger value in either order} -body {
    list [pick::greatest {tt 3323 ff 2933}] [pick::greatest {ff 2933 tt 3323}]
} -result {{tt 3323} {tt 3323}}

test pick-1.3 {least handles negative values} -body {
    pick::least {a -1e-3 b 2e-3 c -2e-3}
} -result {c -2e-3}

test pick-1.4 {an empty dict fails} -body {
    pick::least {}
} -returnCodes error -result "no values to pick from"

test pick-1.5 {a value that is no number fails with its key} -body {
    pick::greatest {tt 1 ss 3.3k ff 2}
} -returnCodes error -result "value of ss is not a number: '3.3k'"

test pick-1.6 {a value that is no number fails for least too} -body {
    pick::least {tt 1 ff 2 ss {}}
} -returnCodes error -result "value of ss is not a number: ''"

test pick-2.1 {sigma of a known set} -body {
    format %.6f [pick::sigma {1 2 3 4}]
} -result 1.290994

test pick-2.2 {sigma needs two values} -body {
    pick::sigma {1}
} -returnCodes error -match glob -result "*needs two values*"

test pick-2.3 {sigma refuses a value that is no number} -body {
    pick::sigma {1 x 3}
} -returnCodes error -result "value at index 1 is not a number: 'x'"

test pick-2.4 {sigma refuses a nan} -body {
    pick::sigma {1 2 nan}
} -returnCodes error -result "value at index 2 is not finite: 'nan'"

test pick-2.5 {sigma refuses an infinity in first place} -body {
    pick::sigma {-Inf 2 3}
} -returnCodes error -result "value at index 0 is not finite: '-Inf'"

test pick-2.6 {sigma refuses a deviation that overflows} -body {
    pick::sigma {1e308 1e308}
} -returnCodes error -result "deviation of 2 values is not finite: 'Inf'"

# Refuse nan and inf in first and in last place, where a plain comparison
# would either keep them or pass over them
set number 0
foreach sense {least greatest} {
    foreach value {nan inf -inf} {
        test pick-3.[incr number] "$sense refuses $value in first place" -body {
            pick::$sense [list ss $value tt 3323 ff 2933]
        } -returnCodes error -result "value of ss is not finite: '$value'"

        test pick-3.[incr number] "$sense refuses $value in last place" -body {
            pick::$sense [list tt 3323 ff 2933 ss $value]
        } -returnCodes error -result "value of ss is not finite: '$value'"
    }
}

test pick-3.13 {every spelling of nan and inf that Tcl reads is refused} -body {
    lmap value {NaN -nan Inf INF infinity -Infinity 1e400 -1e400} {
        catch {pick::least [list tt 1 ss $value]} message
        set message
    }
} -result {{value of ss is not finite: 'NaN'} {value of ss is not finite: '-nan'} {value of ss is not finite: 'Inf'} {value of ss is not finite: 'INF'} {value of ss is not finite: 'infinity'} {value of ss is not finite: '-Infinity'} {value of ss is not finite: '1e400'} {value of ss is not finite: '-1e400'}}

test pick-3.14 {the largest finite values are still picked} -body {
    list [pick::greatest {tt 1 ff 1.7976931348623157e308}] [pick::least {ff -1.7976931348623157e308 tt 1}]
} -result {{ff 1.7976931348623157e308} {ff -1.7976931348623157e308}}

test pick-3.15 {a value just past the largest double is refused} -body {
    lmap value {1.7976931348623159e308 -1.7976931348623159e308} {
        catch {pick::greatest [list tt 1 ss $value]} message
        set message
    }
} -result {{value of ss is not finite: '1.7976931348623159e308'} {value of ss is not finite: '-1.7976931348623159e308'}}

# Tcl 8.6 reads 010 as octal 8, which least would take for less than 9
test pick-4.1 {a leading-zero integer is refused in either place} -body {
    lmap values {{ss 010 tt 9} {tt 9 ss 010}} {
        catch {pick::least $values} message
        set message
    }
} -result {{value of ss is not a decimal number: '010'} {value of ss is not a decimal number: '010'}}

test pick-4.2 {hexadecimal and binary values are refused} -body {
    lmap value {0x10 0b101 0o17} {
        catch {pick::greatest [list tt 9 ss $value]} message
        set message
    }
} -result {{value of ss is not a decimal number: '0x10'} {value of ss is not a decimal number: '0b101'} {value of ss is not a decimal number: '0o17'}}

test pick-4.3 {decimal forms with a zero in front are still picked} -body {
    list [pick::least {tt 0.5 ff -0 ss 010.5}] [pick::greatest {tt 0.5 ff -0 ss 010.5e0}]
} -result {{ff -0} {ss 010.5e0}}

test pick-4.4 {sigma refuses a leading-zero integer} -body {
    pick::sigma {010 8}
} -returnCodes error -result "value at index 0 is not a decimal number: '010'"

cleanupTests
