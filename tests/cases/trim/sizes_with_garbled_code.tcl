# Size table with a garbled trim code, a case for trim.test

namespace eval ::sizes {
    variable trim_code 1l
}
