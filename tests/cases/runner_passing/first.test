# Runner case, two passing tests

package require tcltest 2.5
namespace import ::tcltest::*

test first-one {one and one make two} -body {
    expr {1 + 1}
} -result 2

test first-two {a string keeps its length} -body {
    string length abc
} -result 3

cleanupTests
