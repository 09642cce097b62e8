# Size table that holds trim_code as an array, a case for trim.test

namespace eval ::sizes {
    variable trim_code
    array set trim_code {tt 8 ss 9}
}
