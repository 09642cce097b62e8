# Size table with a trim code of 11, a case for trim.test

namespace eval ::sizes {
    variable ce_nx 6
    variable trim_code 11
}
