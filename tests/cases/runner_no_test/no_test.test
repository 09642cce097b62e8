# Runner case, a file with no test

package require tcltest 2.5
namespace import ::tcltest::*

cleanupTests
