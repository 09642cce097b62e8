# Runner case, one failing test

package require tcltest 2.5
namespace import ::tcltest::*

test failing-one {one and one make two} -body {
    expr {1 + 1}
} -result 2

test failing-two {one and one make three} -body {
    expr {1 + 1}
} -result 3

cleanupTests
