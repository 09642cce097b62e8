# Runner case, one passing test

package require tcltest 2.5
namespace import ::tcltest::*

test second-one {a list keeps its order} -body {
    lindex {a b c} 1
} -result b

cleanupTests
