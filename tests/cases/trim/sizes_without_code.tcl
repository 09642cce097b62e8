# Size table without a trim code, a case for trim.test

namespace eval ::sizes {
    variable ce_nx 6
}
