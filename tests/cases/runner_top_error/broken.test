# Runner case, an error at the top level

package require tcltest 2.5
namespace import ::tcltest::*

# Call a command that doesn't exist, before any test
no_such_command_of_the_case

test broken-one {never reached} -body {
    expr {1 + 1}
} -result 2

cleanupTests
