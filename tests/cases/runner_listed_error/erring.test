# Runner case, a listed test that errs

package require tcltest 2.5
namespace import ::tcltest::*

test erring-one {one and one make two} -body {
    expr {1 + 1}
} -result 2

# Read a variable that was never set, as a deleted line would leave it
test erring-two {one and one make three} -body {
    expr {$one + 1}
} -result 3

cleanupTests
