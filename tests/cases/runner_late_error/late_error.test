# Runner case, an error after one passing test

package require tcltest 2.5
namespace import ::tcltest::*

test late-one {one and one make two} -body {
    expr {1 + 1}
} -result 2

# Stop the file between two tests
error "case stops after its first test"

test late-two {never reached} -body {
    expr {2 + 2}
} -result 4

cleanupTests
