# Size table with a trim code of 16, just past the largest, a case for trim.test

namespace eval ::sizes {
    variable trim_code 16
}
