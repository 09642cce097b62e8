# Size table that stops with a Tcl error, a case for trim.test

namespace eval ::sizes {
    variable ce_nx 6
    varable trim_code 8
}
