# Runner case, listed tests that fail other ways than their result

package require tcltest 2.5
namespace import ::tcltest::*

test ways-setup {a setup that fails} -setup {
    error "the setup of the case fails"
} -body {
    expr {1 + 1}
} -result 2

test ways-cleanup {a cleanup that fails} -body {
    expr {1 + 1}
} -cleanup {
    error "the cleanup of the case fails"
} -result 2

test ways-code {a body that breaks} -body {
    break
} -result 2

test ways-output {a body that prints the wrong line} -body {
    puts "one"
    expr {1 + 1}
} -output "two\n" -result 2

test ways-output-and-result {a body that prints the wrong line and returns the wrong value} -body {
    puts "one"
    expr {1 + 1}
} -output "two\n" -result 3

test ways-error-output {a body that writes the wrong error line} -body {
    puts stderr "one"
    expr {1 + 1}
} -errorOutput "two\n" -result 2

test ways-normal-return {a body that returns normally where an error is due} -body {
    expr {1 + 1}
} -returnCodes error -result 2

cleanupTests
