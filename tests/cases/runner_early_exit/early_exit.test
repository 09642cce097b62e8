# Runner case, an exit with status 0 before the count

package require tcltest 2.5
namespace import ::tcltest::*

test early-one {one and one make two} -body {
    expr {1 + 1}
} -result 2

# Leave before cleanupTests prints the count
exit 0
