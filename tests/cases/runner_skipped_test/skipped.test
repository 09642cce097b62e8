# Runner case, one skipped test

package require tcltest 2.5
namespace import ::tcltest::*

test skipped-one {one and one make two} -body {
    expr {1 + 1}
} -result 2

# Skip through tcltest's own knownBug constraint, which is off by default
test skipped-two {never run} -constraints knownBug -body {
    expr {1 + 1}
} -result 2

cleanupTests
